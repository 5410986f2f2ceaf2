# ==============================================================================
# core.tcl: PAIL input stage and combiner layout
# ==============================================================================

# ------------------------------------------------------------------------------
# Device sizes (um), as in the schematics
# ------------------------------------------------------------------------------
set input_nmos_w       105.0
set input_nmos_l       0.3
set input_nmos_ng      20
set input_pmos_w       150.0
set input_pmos_l       0.2
set input_pmos_ng      30
set input_rf_w         2.0
set input_rf_l         9.0
set input_mim_w        52.0
set input_mim_l        52.0
set input_rb_w         0.5
set input_rb_l         40.0

set combiner_nmos_w    63.0
set combiner_nmos_l    0.3
set combiner_nmos_ng   12
set combiner_pmos_w    112.5
set combiner_pmos_l    0.15
set combiner_pmos_ng   30
set combiner_mim_w     52.0
set combiner_mim_l     52.0
set combiner_rb_w      0.5
set combiner_rb_l      40.0
set combiner_rz_w      4.0
set combiner_rz_l      3.0

set out_dir build/layout

# Contacts cover 60% of each source and drain strip. The shorter Metal1
# strips cut the drain-to-source sidewall capacitance by about a third, at
# the cost of fewer contacts a strip.
set coverage 60

# ==============================================================================
# Drawing helpers
# ==============================================================================

# Coordinates snap to the 5 nm grid
proc fmt {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    paint $layer
}

# Via n joins metal n and metal n+1, both overlapping the cut area by 0.05
proc via {n x1 y1 x2 y2} {
    set lower m$n
    set upper m[expr {$n + 1}]
    rect $lower [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect $upper [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect via$n $x1 $y1 $x2 $y2
}

# Square via stack from metal `from` up to metal `to`, centred on (x, y)
proc stack {x y from to {size 0.6}} {
    set half [expr {$size / 2.0}]
    for {set n $from} {$n < $to} {incr n} {
        via $n [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# TopVia1 from Metal5 to TopMetal1, centred on (x, y)
proc topvia {x y} {
    rect m5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    rect m6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        rect psd [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
        rect psc $x1 $y1 $x2 $y2
    } else {
        rect nsd [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
        rect nsc $x1 $y1 $x2 $y2
    }
}

proc pin {name layer x1 y1 x2 y2} {
    box values [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    label $name c $layer
}

# ------------------------------------------------------------------------------
# Generated devices
# ------------------------------------------------------------------------------
# The generators always draw at the origin, so each device gets a cell of its
# own and is placed as an instance. fix_gds.py flattens the result.
proc device {cell kind settings} {
    load $cell -silent
    box values 0 0 0 0
    set parameters [sg13g2::${kind}_defaults]
    foreach {key value} $settings {
        dict set parameters $key $value
    }
    dict set parameters doports 0
    sg13g2::${kind}_draw $parameters
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [fmt $x]um [fmt $y]um
}

# Unit order A B B A A B ... that puts the centroids of devices A and B
# together. An odd count leaves one A B pair in the middle, so the centroids
# then sit one fifteenth of a unit pitch apart for 15 units a device.
proc centroid_order {units} {
    set order {}
    set count [expr {$units % 2 ? $units - 1 : 2 * $units}]
    for {set i 0} {$i < $count} {incr i} {
        lappend order [expr {(($i + 1) / 2) % 2 == 0 ? "A" : "B"}]
    }
    if {$units % 2} {
        set order [concat $order {A B} [lreverse $order]]
    }
    return $order
}

# ==============================================================================
# Transistor row
# ==============================================================================
# Units of two fingers share their drain. Source strips are shared between
# neighbours, and one dummy finger closes each end. Each strip climbs to
# metal 3 only under its own track, because full-height metal 2 on every strip
# nearly doubled the drain-to-source wiring capacitance.
#
# row: dict with cell prefix, kind, finger w and l, unit order, centre (x y),
# nets {A drain, B drain, supply}, tracks {net {low high}} relative to the
# row centre, and gate style "shared" (metal 1 straps on both ends) or
# "split" (A gates to a metal 2 strap on top, B gates to one below).

proc mos_row {row} {
    dict with row {}
    set pitch [expr {$l + 0.38}]
    set half_w [expr {$w / 2.0}]

    set bare [list w $w l $l topc 1 botc 1 viagate 0 viasrc 0 viadrn 0 diffcov $::coverage]
    device ${prefix}_unit $kind [concat $bare nf 2]
    device ${prefix}_dummy $kind [concat $bare nf 1]
    load $top

    set units [llength $order]
    set x0 [expr {$x - ($units - 1) * $pitch}]
    set strips {}
    set gates {}

    # devices
    place ${prefix}_dummy [expr {$x0 - 1.5 * $pitch}] $y
    lappend strips [list [expr {$x0 - 2 * $pitch}] supply]
    for {set j 0} {$j < $units} {incr j} {
        set centre [expr {$x0 + 2 * $j * $pitch}]
        place ${prefix}_unit $centre $y
        set device [lindex $order $j]
        lappend strips [list [expr {$centre - $pitch}] supply] [list $centre $device]
        lappend gates [list [expr {$centre - $pitch / 2}] $device] [list [expr {$centre + $pitch / 2}] $device]
    }
    set x_end [expr {$x0 + 2 * ($units - 1) * $pitch}]
    lappend strips [list [expr {$x_end + $pitch}] supply] [list [expr {$x_end + 2 * $pitch}] supply]
    place ${prefix}_dummy [expr {$x_end + 1.5 * $pitch}] $y

    # strips to tracks
    set x_left [expr {$x0 - 2 * $pitch}]
    set x_right [expr {$x_end + 2 * $pitch}]
    foreach {net span} $tracks {
        lassign $span low high
        rect m3 [expr {$x_left - 0.3}] [expr {$y + $low}] [expr {$x_right + 0.3}] [expr {$y + $high}]
    }
    foreach strip $strips {
        lassign $strip xs role
        set net [dict get $nets $role]
        lassign [dict get $tracks $net] low high
        via 1 [expr {$xs - 0.1}] [expr {$y + $low + 0.1}] [expr {$xs + 0.1}] [expr {$y + $high - 0.1}]
        set middle [expr {$y + ($low + $high) / 2}]
        rect m2 [expr {$xs - 0.15}] [expr {$middle - 0.26}] [expr {$xs + 0.15}] [expr {$middle + 0.26}]
        rect via2 [expr {$xs - 0.1}] [expr {$y + $low + 0.1}] [expr {$xs + 0.1}] [expr {$y + $high - 0.1}]
    }

    # dummy gates tied to the outer strip through their lower contacts
    set pad_low [expr {$half_w + 0.14}]
    set pad_high [expr {$half_w + 0.30}]
    foreach {outer gate} [list [expr {$x_left}] [expr {$x_left + $pitch / 2}] \
                               [expr {$x_right}] [expr {$x_right - $pitch / 2}]] {
        rect m1 [expr {$outer - 0.15}] [expr {$y - $pad_high}] [expr {$outer + 0.15}] $y
        if {$outer < $gate} {
            rect m1 [expr {$outer - 0.15}] [expr {$y - $pad_high}] [expr {$gate + 0.13}] [expr {$y - $pad_low}]
        } else {
            rect m1 [expr {$gate - 0.13}] [expr {$y - $pad_high}] [expr {$outer + 0.15}] [expr {$y - $pad_low}]
        }
    }

    # Contact pads that no strap reaches are lengthened to the Metal1 minimum area
    set pad_long [expr {$pad_low + 0.36}]
    set loose [list [list [expr {$x_left + $pitch / 2}] 1] [list [expr {$x_right - $pitch / 2}] 1]]
    if {$gate_style eq "split"} {
        foreach gate $gates {
            lappend loose [list [lindex $gate 0] 1] [list [lindex $gate 0] -1]
        }
    }
    foreach pad $loose {
        lassign $pad xg sign
        set y_near [expr {$y + $sign * $pad_low}]
        set y_far [expr {$y + $sign * $pad_long}]
        rect m1 [expr {$xg - 0.13}] [expr {min($y_near, $y_far)}] [expr {$xg + 0.13}] [expr {max($y_near, $y_far)}]
    }

    # gates
    set g_first [lindex $gates 0 0]
    set g_last [lindex $gates end 0]
    if {$gate_style eq "shared"} {
        rect m1 [expr {$g_first - 0.15}] [expr {$y + $pad_low}] [expr {$g_last + 0.15}] [expr {$y + $pad_high + 0.4}]
        rect m1 [expr {$g_first - 0.15}] [expr {$y - $pad_high - 0.4}] [expr {$g_last + 0.15}] [expr {$y - $pad_low}]
    } else {
        set strap_low [expr {$pad_low + 0.41}]
        set strap_high [expr {$pad_low + 0.81}]
        foreach gate $gates {
            lassign $gate xg device
            set sign [expr {$device eq "A" ? 1 : -1}]
            set y_pad [expr {$y + $sign * $pad_low}]
            set y_via [expr {$y + $sign * ($strap_low + 0.2)}]
            rect m1 [expr {$xg - 0.13}] [expr {min($y_pad, $y_via)}] [expr {$xg + 0.13}] [expr {max($y_pad, $y_via)}]
            via 1 [expr {$xg - 0.1}] [expr {$y_via - 0.1}] [expr {$xg + 0.1}] [expr {$y_via + 0.1}]
        }
        rect m2 [expr {$x_left - 0.3}] [expr {$y + $strap_low}] [expr {$x_right + 0.3}] [expr {$y + $strap_high}]
        rect m2 [expr {$x_left - 0.3}] [expr {$y - $strap_high}] [expr {$x_right + 0.3}] [expr {$y - $strap_low}]
    }
    return [list $x_left $x_right $g_first $g_last]
}

# Metal 3 tracks across a row of finger width w, listed from the top. They
# stay inside the contacted part of the strips, 0.5 um apart.
proc row_tracks {w nets} {
    set span [expr {($w - 0.14) * $::coverage / 200.0 - 0.1}]
    set count [llength $nets]
    set height [expr {floor((2 * $span - 0.5 * ($count - 1)) / $count * 100) / 100.0}]
    set tracks {}
    set high $span
    foreach net $nets {
        dict set tracks $net [list [expr {$high - $height}] $high]
        set high [expr {$high - $height - 0.5}]
    }
    return $tracks
}

proc track_middle {tracks net} {
    lassign [dict get $tracks $net] low high
    return [expr {($low + $high) / 2}]
}

# Via 3 from a row's track up to a metal 4 strap at x, inside the track
proc track_via {x y_row span} {
    lassign $span low high
    set middle [expr {$y_row + ($low + $high) / 2}]
    set half [expr {min(0.3, ($high - $low) / 2 - 0.1)}]
    via 3 [expr {$x - 0.2}] [expr {$middle - $half}] [expr {$x + 0.2}] [expr {$middle + $half}]
}

# Supply track of a row to its tap row: metal 3 out of the row, metal 4 along
proc supply_link {x x_row y_row span y_tap} {
    lassign $span low high
    set middle [expr {$y_row + ($low + $high) / 2}]
    rect m3 [expr {$x - 0.3}] [expr {$y_row + $low}] $x_row [expr {$y_row + $high}]
    rect m4 [expr {$x - 0.3}] [expr {min($middle, $y_tap) - 0.3}] [expr {$x + 0.3}] [expr {max($middle, $y_tap) + 0.3}]
    track_via $x $y_row $span
    stack $x $y_tap 1 4
}

# Metal 2 bar beside a row with shared gates, tied to both gate straps
proc gate_bar {x_bar x_gate y_row w} {
    set strap [expr {$w / 2 + 0.54}]
    rect m2 [expr {$x_bar - 0.25}] [expr {$y_row - $strap - 0.3}] [expr {$x_bar + 0.25}] [expr {$y_row + $strap + 0.3}]
    foreach sign {1 -1} {
        set y_via [expr {$y_row + $sign * ($strap + 0.1)}]
        via 1 [expr {$x_gate - 0.1}] [expr {$y_via - 0.1}] [expr {$x_gate + 0.1}] [expr {$y_via + 0.1}]
        rect m2 [expr {min($x_bar, $x_gate - 0.15)}] [expr {$y_via - 0.2}] [expr {max($x_bar, $x_gate + 0.15)}] [expr {$y_via + 0.2}]
    }
}

# ==============================================================================
# Passive devices
# ==============================================================================

proc resistor {cell kind w l} {
    device $cell $kind [list w $w l $l bar 0 guard 0]
}

proc mim {cell w l} {
    device $cell cap_cmim [list w $w l $l]
}

# ==============================================================================
# pail_input
# ==============================================================================
# Two MIMs stacked on the left with their bias resistors outside them, the
# transistor rows on the right. Node x joins the MIM top plates in the gap
# between the plates, level with the nmos row.

set cell pail_input

mim input_mim $input_mim_w $input_mim_l
resistor input_rf_rppd rppd $input_rf_w $input_rf_l
resistor input_rb_rhigh rhigh $input_rb_w $input_rb_l
load $cell

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
set plate [expr {$input_mim_w + 1.2}]
set mim_x [expr {4.0 + $plate / 2}]
set mim2_y [expr {$plate / 2}]
set mim1_y [expr {$plate * 1.5 + 1.2}]
set plate_right [expr {4.0 + $plate}]
set y_mid [expr {$plate + 0.6}]
set top_plate_half [expr {$input_mim_w / 2 - 0.2}]

set n_w [expr {$input_nmos_w / $input_nmos_ng}]
set p_w [expr {$input_pmos_w / $input_pmos_ng}]
set n_units_each [expr {$input_nmos_ng / 2}]
set p_units_each [expr {$input_pmos_ng / 2}]
set n_tracks [row_tracks $n_w {y1 y2 vss}]
set p_tracks [row_tracks $p_w {vddi y1 y2}]

set xc [expr {$plate_right + 6.5 + ($p_units_each * 2 + 1) * ($input_pmos_l + 0.38)}]
set yn $y_mid
set yp [expr {$yn + $n_w / 2 + $p_w / 2 + 2.5}]
set rf_pitch 4.0
set rf1_x [expr {$xc - $rf_pitch / 2}]
set rf2_x [expr {$xc + $rf_pitch / 2}]
set rf_half [expr {$input_rf_l / 2 + 0.43}]
set rf_y [expr {$yn - $n_w / 2 - 1.8 - $rf_half}]

# ------------------------------------------------------------------------------
# Transistor rows
# ------------------------------------------------------------------------------
set nmos_row [mos_row [dict create top $cell prefix input_nmos kind sg13_lv_nmos \
    w $n_w l $input_nmos_l order [centroid_order $n_units_each] x $xc y $yn \
    nets {A y1 B y2 supply vss} \
    tracks $n_tracks gate_style shared]]
set pmos_row [mos_row [dict create top $cell prefix input_pmos kind sg13_lv_pmos \
    w $p_w l $input_pmos_l order [centroid_order $p_units_each] x $xc y $yp \
    nets {A y1 B y2 supply vddi} \
    tracks $p_tracks gate_style split]]
lassign $nmos_row n_left n_right n_gate_first n_gate_last
lassign $pmos_row p_left p_right

# nwell and taps
set p_pad_low [expr {$p_w / 2 + 0.14}]
set ntap_y [expr {$yp + $p_pad_low + 1.45}]
set supply_x [expr {$p_left - 1.6}]
rect nwell [expr {$supply_x - 1.2}] [expr {$yp - $p_w / 2 - 0.6}] [expr {$p_right + 1.2}] [expr {$ntap_y + 1.3}]
tap n [expr {$supply_x - 0.6}] [expr {$ntap_y + 0.1}] [expr {$p_right + 0.6}] [expr {$ntap_y + 0.9}]
set ptap_y [expr {$rf_y - $rf_half - 1.9}]
tap p [expr {$supply_x - 0.6}] [expr {$ptap_y + 0.1}] [expr {$p_right + 0.6}] [expr {$ptap_y + 0.9}]

# ------------------------------------------------------------------------------
# Feedback resistors, x ends up
# ------------------------------------------------------------------------------
place input_rf_rppd $rf1_x $rf_y
place input_rf_rppd $rf2_x $rf_y
set rf_contact [expr {$input_rf_l / 2 + 0.2 + 0.04}]
set n_pad_low [expr {$n_w / 2 + 0.14}]
foreach rf_x [list $rf1_x $rf2_x] net {y1 y2} {
    rect m1 [expr {$rf_x - 0.5}] [expr {$rf_y + $rf_contact}] [expr {$rf_x + 0.5}] [expr {$yn - $n_pad_low - 0.1}]
    stack $rf_x [expr {$rf_y - $rf_contact - 0.1}] 2 4
    set ptrack_y [track_middle $p_tracks $net]
    rect m4 [expr {$rf_x - 0.3}] [expr {$rf_y - $rf_contact - 0.4}] [expr {$rf_x + 0.3}] [expr {$yp + $ptrack_y + 0.4}]
    track_via $rf_x $yn [dict get $n_tracks $net]
    track_via $rf_x $yp [dict get $p_tracks $net]
}

# ------------------------------------------------------------------------------
# Dummy resistors beside Rf1 and Rf2
# ------------------------------------------------------------------------------
# Both ends of a dummy reach the ptap row by a Metal1 strip on its outer side,
# to keep vss metal away from node x.
foreach {dummy_x side} [list [expr {$rf1_x - $rf_pitch}] -1 [expr {$rf2_x + $rf_pitch}] 1] {
    place input_rf_rppd $dummy_x $rf_y
    set strip_x [expr {$dummy_x + $side * 1.6}]
    rect m1 [expr {$strip_x - 0.3}] [expr {$ptap_y + 0.1}] [expr {$strip_x + 0.3}] [expr {$rf_y + $rf_contact + 0.145}]
    foreach end {1 -1} {
        set y_end [expr {$rf_y + $end * $rf_contact}]
        rect m1 [expr {min($dummy_x, $strip_x)}] [expr {$y_end - 0.145}] [expr {max($dummy_x, $strip_x)}] [expr {$y_end + 0.145}]
    }
}

# ------------------------------------------------------------------------------
# Node x: MIM top plates, nmos gates, Rf
# ------------------------------------------------------------------------------
place input_mim $mim_x $mim2_y
place input_mim $mim_x $mim1_y
set x_stack [expr {$plate_right + 1.6}]
rect m6 [expr {$mim_x + $top_plate_half - 4.0}] [expr {$y_mid - 2.6}] [expr {$x_stack + 0.95}] [expr {$y_mid + 2.6}]
topvia $x_stack $y_mid
stack $x_stack $y_mid 1 5
set x_bar [expr {$n_left - 0.65}]
rect m2 $x_stack [expr {$y_mid - 0.3}] $x_bar [expr {$y_mid + 0.3}]
gate_bar $x_bar $n_gate_first $yn $n_w

# ------------------------------------------------------------------------------
# Gate nodes g1 and g2: MIM bottom plates to the pmos gate straps
# ------------------------------------------------------------------------------
set p_strap [expr {$p_pad_low + 0.61}]
set g1_x [expr {$plate_right + 1.4}]
set g1_y [expr {$yp + $p_strap}]
rect m5 [expr {$plate_right - 1.0}] [expr {$g1_y - 0.5}] [expr {$g1_x + 0.5}] [expr {$g1_y + 0.5}]
stack $g1_x $g1_y 2 5
rect m2 $g1_x [expr {$g1_y - 0.2}] [expr {$p_left - 0.2}] [expr {$g1_y + 0.2}]

set g2_x [expr {$plate_right + 3.4}]
set g2_y [expr {$yp - $p_strap}]
rect m5 [expr {$plate_right - 1.0}] [expr {$mim2_y + 10.0}] [expr {$g2_x + 0.5}] [expr {$mim2_y + 11.0}]
rect m5 [expr {$g2_x - 0.5}] [expr {$mim2_y + 10.0}] [expr {$g2_x + 0.5}] [expr {$g2_y + 0.5}]
stack $g2_x $g2_y 2 5
rect m2 $g2_x [expr {$g2_y - 0.2}] [expr {$p_left - 0.2}] [expr {$g2_y + 0.2}]

# ------------------------------------------------------------------------------
# Bias resistors and vbp
# ------------------------------------------------------------------------------
set rb_x 1.5
set rb_contact [expr {$input_rb_l / 2 + 0.24}]
place input_rb_rhigh $rb_x $mim1_y
place input_rb_rhigh $rb_x $mim2_y
foreach {y_end y_plate} [list [expr {$mim1_y + $rb_contact}] $mim1_y [expr {$mim2_y - $rb_contact}] $mim2_y] {
    rect m2 [expr {$rb_x - 0.25}] [expr {$y_end - 0.25}] 3.6 [expr {$y_end + 0.25}]
    stack 3.6 $y_end 2 5
    rect m5 3.25 [expr {$y_end - 0.35}] 5.0 [expr {$y_end + 0.35}]
}
rect m2 [expr {$rb_x - 0.25}] [expr {$mim2_y + $rb_contact - 0.2}] [expr {$rb_x + 0.25}] [expr {$mim1_y - $rb_contact + 0.2}]
pin vbp m2 [expr {$rb_x - 0.25}] [expr {$y_mid - 0.5}] [expr {$rb_x + 0.25}] [expr {$y_mid + 0.5}]

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------
supply_link $supply_x $p_left $yp [dict get $p_tracks vddi] [expr {$ntap_y + 0.5}]
supply_link $supply_x $n_left $yn [dict get $n_tracks vss] [expr {$ptap_y + 0.5}]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
set edge [expr {$p_right + 1.5}]
pin x m2 [expr {$x_bar - 0.25}] [expr {$y_mid - 0.3}] [expr {$x_bar + 0.25}] [expr {$y_mid + 0.3}]
foreach net {y1 y2} {
    lassign [dict get $n_tracks $net] low high
    rect m3 $n_right [expr {$yn + $low}] $edge [expr {$yn + $high}]
    pin $net m3 [expr {$edge - 1.0}] [expr {$yn + $low}] $edge [expr {$yn + $high}]
}
set output_tracks $n_tracks
pin vddi m1 [expr {$p_left - 0.6}] [expr {$ntap_y + 0.1}] [expr {$p_left + 1.0}] [expr {$ntap_y + 0.9}]
pin vss m1 [expr {$p_left - 0.6}] [expr {$ptap_y + 0.1}] [expr {$p_left + 1.0}] [expr {$ptap_y + 0.9}]

gds write $out_dir/pail_input.magic.gds

# ==============================================================================
# pail_combiner
# ==============================================================================
# Transistor rows on the left, level with the input stage's rows, so y1 and y2
# arrive on metal 3 at the left edge. y2 climbs to TopMetal1 and crosses the
# rows to the MIM top plate on the right.

set cell pail_combiner

mim combiner_mim $combiner_mim_w $combiner_mim_l
resistor combiner_rz_rppd rppd $combiner_rz_w $combiner_rz_l
resistor combiner_rb_rhigh rhigh $combiner_rb_w $combiner_rb_l
load $cell

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
set n_w [expr {$combiner_nmos_w / $combiner_nmos_ng}]
set p_w [expr {$combiner_pmos_w / $combiner_pmos_ng}]
set n_units [expr {$combiner_nmos_ng / 2}]
set p_units [expr {$combiner_pmos_ng / 2}]
set p_pitch [expr {$combiner_pmos_l + 0.38}]

set xc [expr {4.0 + ($p_units + 1) * $p_pitch}]
set yn $y_mid
set yp [expr {$yn + $n_w / 2 + $p_w / 2 + 2.5}]
set rz_half [expr {$combiner_rz_l / 2 + 0.43}]
set rz_contact [expr {$combiner_rz_l / 2 + 0.24}]
set rz_y [expr {$yn - $n_w / 2 - 1.8 - $rz_half}]
set n_tracks [row_tracks $n_w {z vss}]
set p_tracks [row_tracks $p_w {vddi z}]

# ------------------------------------------------------------------------------
# Transistor rows
# ------------------------------------------------------------------------------
set nmos_row [mos_row [dict create top $cell prefix combiner_nmos kind sg13_lv_nmos \
    w $n_w l $combiner_nmos_l order [lrepeat $n_units A] x $xc y $yn \
    nets {A z supply vss} \
    tracks $n_tracks gate_style shared]]
set pmos_row [mos_row [dict create top $cell prefix combiner_pmos kind sg13_lv_pmos \
    w $p_w l $combiner_pmos_l order [lrepeat $p_units A] x $xc y $yp \
    nets {A z supply vddi} \
    tracks $p_tracks gate_style shared]]
lassign $nmos_row n_left n_right n_gate_first
lassign $pmos_row p_left p_right p_gate_first p_gate_last

# nwell and taps
set supply_x [expr {$p_left - 1.6}]
set ntap_y [expr {$yp + $p_w / 2 + 1.6}]
rect nwell [expr {$supply_x - 1.2}] [expr {$yp - $p_w / 2 - 0.6}] [expr {$p_right + 1.2}] [expr {$ntap_y + 1.3}]
tap n [expr {$supply_x - 0.6}] [expr {$ntap_y + 0.1}] [expr {$p_right + 0.6}] [expr {$ntap_y + 0.9}]
set ptap_y [expr {$rz_y - $rz_half - 1.9}]
tap p [expr {$supply_x - 0.6}] [expr {$ptap_y + 0.1}] [expr {$p_right + 0.6}] [expr {$ptap_y + 0.9}]
supply_link $supply_x $p_left $yp [dict get $p_tracks vddi] [expr {$ntap_y + 0.5}]
supply_link $supply_x $n_left $yn [dict get $n_tracks vss] [expr {$ptap_y + 0.5}]

# ------------------------------------------------------------------------------
# Node z: both drains and the load resistor
# ------------------------------------------------------------------------------
place combiner_rz_rppd $xc $rz_y
stack $xc [expr {$rz_y + $rz_contact}] 2 4
set z_p [expr {$yp + [track_middle $p_tracks z]}]
rect m4 [expr {$xc - 0.3}] [expr {$rz_y + $rz_contact - 0.3}] [expr {$xc + 0.3}] [expr {$z_p + 0.3}]
track_via $xc $yn [dict get $n_tracks z]
track_via $xc $yp [dict get $p_tracks z]

# ------------------------------------------------------------------------------
# Node y1: nmos gates
# ------------------------------------------------------------------------------
set y1_bar [expr {$n_left - 1.2}]
gate_bar $y1_bar $n_gate_first $yn $n_w
lassign [dict get $output_tracks y1] y1_low y1_high
set y1_middle [expr {$yn + ($y1_low + $y1_high) / 2}]
rect m3 0 [expr {$yn + $y1_low}] [expr {$y1_bar + 0.15}] [expr {$yn + $y1_high}]
via 2 [expr {$y1_bar - 0.1}] [expr {$y1_middle - 0.3}] [expr {$y1_bar + 0.1}] [expr {$y1_middle + 0.3}]

# ------------------------------------------------------------------------------
# Node y2: TopMetal1 over the rows to the MIM top plate
# ------------------------------------------------------------------------------
set plate [expr {$combiner_mim_w + 1.2}]
set plate_left [expr {$p_right + 4.0}]
set plate_right [expr {$plate_left + $plate}]
set mim_x [expr {$plate_left + $plate / 2}]
place combiner_mim $mim_x $yn
lassign [dict get $output_tracks y2] y2_low y2_high
set y2_middle [expr {$yn + ($y2_low + $y2_high) / 2}]
rect m3 0 [expr {$yn + $y2_low}] 1.3 [expr {$yn + $y2_high}]
stack 1.0 $y2_middle 3 5
topvia 1.0 $y2_middle
rect m6 0.05 [expr {$y2_middle - 0.95}] [expr {$plate_left + 2.0}] [expr {$y2_middle + 0.95}]

# ------------------------------------------------------------------------------
# Node gp: MIM bottom plate to the pmos gates and the bias resistor
# ------------------------------------------------------------------------------
set gp_bar [expr {$p_right + 0.65}]
set gp_x [expr {$p_right + 2.2}]
gate_bar $gp_bar $p_gate_last $yp $p_w
rect m2 $gp_bar [expr {$yp - 0.3}] $gp_x [expr {$yp + 0.3}]
stack $gp_x $yp 2 5
rect m5 [expr {$gp_x - 0.35}] [expr {$yp - 0.35}] [expr {$plate_left + 1.0}] [expr {$yp + 0.35}]

set rb_x [expr {$plate_right + 2.5}]
set rb_contact [expr {$combiner_rb_l / 2 + 0.24}]
set rb_top [expr {$yn + $rb_contact}]
place combiner_rb_rhigh $rb_x $yn
rect m2 [expr {$plate_right + 0.4}] [expr {$rb_top - 0.25}] [expr {$rb_x + 0.25}] [expr {$rb_top + 0.25}]
stack [expr {$plate_right + 0.4}] $rb_top 2 5
rect m5 [expr {$plate_right - 1.0}] [expr {$rb_top - 0.35}] [expr {$plate_right + 0.75}] [expr {$rb_top + 0.35}]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
set rb_bottom [expr {$yn - $rb_contact}]
set rz_bottom [expr {$rz_y - $rz_contact}]
rect m2 [expr {$rb_x - 0.25}] [expr {$rb_bottom - 1.0}] [expr {$rb_x + 0.25}] [expr {$rb_bottom + 0.2}]
rect m2 [expr {$xc - 0.5}] [expr {$rz_bottom - 1.2}] [expr {$xc + 0.5}] [expr {$rz_bottom + 0.2}]
pin y1 m3 0 [expr {$yn + $y1_low}] 1.0 [expr {$yn + $y1_high}]
pin y2 m3 0 [expr {$yn + $y2_low}] 0.5 [expr {$yn + $y2_high}]
pin z m4 [expr {$xc - 0.3}] [expr {$yn - 0.5}] [expr {$xc + 0.3}] [expr {$yn + 0.5}]
pin vbp m2 [expr {$rb_x - 0.25}] [expr {$rb_bottom - 1.0}] [expr {$rb_x + 0.25}] [expr {$rb_bottom - 0.5}]
pin vzr m2 [expr {$xc - 0.5}] [expr {$rz_bottom - 1.2}] [expr {$xc + 0.5}] [expr {$rz_bottom - 0.7}]
pin vddi m1 [expr {$supply_x - 0.6}] [expr {$ntap_y + 0.1}] [expr {$supply_x + 1.0}] [expr {$ntap_y + 0.9}]
pin vss m1 [expr {$supply_x - 0.6}] [expr {$ptap_y + 0.1}] [expr {$supply_x + 1.0}] [expr {$ptap_y + 0.9}]

gds write $out_dir/pail_combiner.magic.gds

quit -noprompt
