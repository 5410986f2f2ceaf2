# ==============================================================================
# devices.tcl: drawing helpers shared by the PAIL layout scripts
# ==============================================================================

set out_dir build/layout

# Contacts cover 60% of each source and drain strip. The shorter Metal1
# strips cut the drain-to-source sidewall capacitance by about a third, at
# the cost of fewer contacts a strip.
set coverage 60

# ------------------------------------------------------------------------------
# Wiring widths (um), sized for the current of the ff_cold corner
# ------------------------------------------------------------------------------
set trunk_w            5.0      ;# Metal5 supply trunk at each row end
set strap_w            4.0      ;# Metal5 supply strap over a tap ring side
set drain_riser_w      2.0      ;# Metal4 drain riser between the rows, 2.5 mA
set track_w            1.1      ;# Metal3 drain track, half a row's current each way within 0.75 of the limit
set wide_space         0.24     ;# Metal2 to Metal5 space beside a line wider than 0.39 um over a run of more than 1 um (Mn.e)
set ring_w             0.8      ;# tap ring contact width
set row_dummies        2        ;# dummy fingers at each end of a transistor row
set ring_gap           1.2      ;# tap ring to the nearest device metal
set row_gap            1.0      ;# ptap ring to the nwell edge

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

# Via n joins metal n and metal n+1. Magic fills the via area with as many
# cuts as fit, at the wider array spacing once the area exceeds 1.42 um.
proc via {n x1 y1 x2 y2} {
    set lower m$n
    set upper m[expr {$n + 1}]
    if {$n == 5} {
        set low_margin 0.05
        set high_margin 0.4
    } else {
        set low_margin 0.06
        set high_margin 0.06
    }
    rect $lower [expr {$x1 - $low_margin}] [expr {$y1 - $low_margin}] [expr {$x2 + $low_margin}] [expr {$y2 + $low_margin}]
    rect $upper [expr {$x1 - $high_margin}] [expr {$y1 - $high_margin}] [expr {$x2 + $high_margin}] [expr {$y2 + $high_margin}]
    rect via$n $x1 $y1 $x2 $y2
}

# Long via strip split into arrays about 1.4 um long, so that the resistance
# extraction sees a contact at every piece instead of one lumped at the
# strip's centre. Only the cuts are split; the metals run through.
proc via_row {n x1 y1 x2 y2} {
    set piece [expr {$n == 5 ? 2.3 : 1.4}]
    set gap 0.5
    set horizontal [expr {($x2 - $x1) >= ($y2 - $y1)}]
    set start [expr {$horizontal ? $x1 : $y1}]
    set end [expr {$horizontal ? $x2 : $y2}]
    set count [expr {max(1, int(($end - $start + $gap) / ($piece + $gap)))}]
    set length [expr {($end - $start - ($count - 1) * $gap) / $count}]
    for {set i 0} {$i < $count} {incr i} {
        set a [expr {$start + $i * ($length + $gap)}]
        set b [expr {$a + $length}]
        if {$horizontal} {
            rect via$n $a $y1 $b $y2
        } else {
            rect via$n $x1 $a $x2 $b
        }
    }
}

# Via arrays from metal `from` up to metal `to` over one area
proc stack {x1 y1 x2 y2 from to} {
    for {set n $from} {$n < $to} {incr n} {
        via $n $x1 $y1 $x2 $y2
    }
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

# Magic fills a tap with contacts up to its edges, which leaves the kit's
# Metal1 endcap short at some ring corners, so rings get a Metal1 margin.
proc tap_margin {x1 y1 x2 y2} {
    set margin 0.1
    rect m1 [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] $y1
    rect m1 [expr {$x1 - $margin}] $y2 [expr {$x2 + $margin}] [expr {$y2 + $margin}]
    rect m1 [expr {$x1 - $margin}] $y1 $x1 $y2
    rect m1 $x2 $y1 [expr {$x2 + $margin}] $y2
}

# Tap ring whose contact sides lie inside the box
proc tap_ring {kind x1 y1 x2 y2} {
    set width $::ring_w
    tap $kind $x1 $y1 $x2 [expr {$y1 + $width}]
    tap $kind $x1 [expr {$y2 - $width}] $x2 $y2
    tap $kind $x1 $y1 [expr {$x1 + $width}] $y2
    tap $kind [expr {$x2 - $width}] $y1 $x2 $y2
}

proc pin {name layer x1 y1 x2 y2} {
    box values [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    label $name c $layer
}

# Parts of the span [low, high] left after the gaps are cut out
proc segments {low high gaps} {
    set parts {}
    set start $low
    foreach gap [lsort -real -index 0 $gaps] {
        lassign $gap gap_low gap_high
        if {$gap_low > $start} {
            lappend parts [list $start [expr {min($gap_low, $high)}]]
        }
        set start [expr {max($start, $gap_high)}]
    }
    if {$start < $high} {
        lappend parts [list $start $high]
    }
    return $parts
}

# Path that carries DC current, for the current-density table. The window is
# a cross-section of a wire (flow x or y, the direction of the current) or
# holds a via array (flow -). The current is share times the summed drain
# current of the devices, named as in the operating-point bench.
proc current_path {name layer x1 y1 x2 y2 flow devices share} {
    set file [open $::out_dir/$::cell.paths a]
    puts $file [format "%-24s %-9s %9s %9s %9s %9s %-2s %-26s %.4f" $name $layer \
        [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2] $flow $devices $share]
    close $file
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
# neighbours, and the row's dummy fingers close each end.
#
# Drains climb to Metal3 tracks over the contacted middle of the row, only
# under their own track, because full-height Metal2 on every strip nearly
# doubled the drain-to-source wiring capacitance. Source strips run the whole
# finger width in Metal1 and reach a supply band along each long side of the
# row, where Metal2 and Metal3 run the row's length. Continuous via rows take
# both bands up to a Metal4 plate over the row, which the Metal5 trunks at
# both row ends feed. The plate is cut where drain risers cross the row.
#
# row: dict with cell prefix, kind, finger w and l, unit order, centre (x y),
# nets {A drain, B drain, supply}, drain tracks {net {low high}} relative to
# the row centre, gaps {{x1 x2} ...} in the plate, and gate style "shared"
# (Metal1 and Metal2 straps on both ends) or "split" (A gates to a Metal2
# strap on top, B gates to one below). Returns a dict of the row's edges.

proc mos_row {row} {
    dict with row {}
    set pitch [expr {$l + 0.38}]
    set half_w [expr {$w / 2.0}]
    set contacted [expr {($w - 0.14) * $::coverage / 200.0}]
    # The supply bands clear the contacted middle by 0.15 um and the outer
    # drain track by the wide-line space plus a grid step.
    set track_outer 0.0
    dict for {net span} $tracks {
        lassign $span low high
        set track_outer [expr {max($track_outer, abs($low), abs($high))}]
    }
    set band_low [expr {max($contacted + 0.15, $track_outer + $::wide_space + 0.005)}]
    set band_high [expr {$half_w - 0.12}]
    set source_end [expr {$half_w - 0.05}]

    set bare [list w $w l $l topc 1 botc 1 viagate 0 viasrc 0 viadrn 0 diffcov $::coverage]
    device ${prefix}_unit $kind [concat $bare nf 2]
    device ${prefix}_dummy $kind [concat $bare nf 1]
    load $top

    set units [llength $order]
    set x0 [expr {$x - ($units - 1) * $pitch}]
    set strips {}
    set gates {}

    # devices, with the row's dummies at each end
    set dummies $::row_dummies
    for {set k $dummies} {$k >= 1} {incr k -1} {
        place ${prefix}_dummy [expr {$x0 - ($k + 0.5) * $pitch}] $y
        lappend strips [list [expr {$x0 - ($k + 1) * $pitch}] supply]
    }
    for {set j 0} {$j < $units} {incr j} {
        set centre [expr {$x0 + 2 * $j * $pitch}]
        place ${prefix}_unit $centre $y
        set device [lindex $order $j]
        lappend strips [list [expr {$centre - $pitch}] supply] [list $centre $device]
        lappend gates [list [expr {$centre - $pitch / 2}] $device] [list [expr {$centre + $pitch / 2}] $device]
    }
    set x_end [expr {$x0 + 2 * ($units - 1) * $pitch}]
    lappend strips [list [expr {$x_end + $pitch}] supply]
    for {set k 1} {$k <= $dummies} {incr k} {
        place ${prefix}_dummy [expr {$x_end + ($k + 0.5) * $pitch}] $y
        lappend strips [list [expr {$x_end + ($k + 1) * $pitch}] supply]
    }
    set x_left [expr {$x0 - ($dummies + 1) * $pitch}]
    set x_right [expr {$x_end + ($dummies + 1) * $pitch}]

    # drain tracks
    foreach {net span} $tracks {
        lassign $span low high
        rect m3 [expr {$x_left - 0.3}] [expr {$y + $low}] [expr {$x_right + 0.3}] [expr {$y + $high}]
    }

    # strips
    foreach strip $strips {
        lassign $strip xs role
        set net [dict get $nets $role]
        if {$role eq "supply"} {
            rect m1 [expr {$xs - 0.15}] [expr {$y - $source_end}] [expr {$xs + 0.15}] [expr {$y + $source_end}]
            foreach sign {1 -1} {
                set y1 [expr {$y + $sign * ($band_low + 0.06)}]
                set y2 [expr {$y + $sign * ($band_high - 0.06)}]
                via_row 1 [expr {$xs - 0.1}] [expr {min($y1, $y2)}] [expr {$xs + 0.1}] [expr {max($y1, $y2)}]
            }
        } else {
            lassign [dict get $tracks $net] low high
            rect m2 [expr {$xs - 0.15}] [expr {$y + $low + 0.04}] [expr {$xs + 0.15}] [expr {$y + $high - 0.04}]
            via_row 1 [expr {$xs - 0.1}] [expr {$y + $low + 0.1}] [expr {$xs + 0.1}] [expr {$y + $high - 0.1}]
            via_row 2 [expr {$xs - 0.1}] [expr {$y + $low + 0.1}] [expr {$xs + 0.1}] [expr {$y + $high - 0.1}]
        }
    }

    # current paths of the middle strips: one source strip into one band,
    # and one drain strip of each device into its track
    set units_of [dict create A 0 B 0]
    foreach device $order {
        dict incr units_of $device
    }
    set middle [expr {[llength $strips] / 2}]
    foreach role {supply A B} {
        for {set k 0} {$k < [llength $strips]} {incr k} {
            set index [expr {$middle + ($k % 2 ? ($k + 1) / 2 : -$k / 2)}]
            lassign [lindex $strips $index] xs strip_role
            if {$strip_role eq $role} {
                break
            }
        }
        if {$strip_role ne $role} {
            continue
        }
        set devices [dict get $currents $role]
        if {$role eq "supply"} {
            # the strip's current splits between the two bands
            set share [expr {0.5 / $units}]
            current_path ${prefix}_source Metal1 [expr {$xs - 0.3}] [expr {$y + $band_low - 0.2}] [expr {$xs + 0.3}] [expr {$y + $band_low - 0.1}] y $devices $share
            current_path ${prefix}_source Via1 [expr {$xs - 0.3}] [expr {$y + $band_low}] [expr {$xs + 0.3}] [expr {$y + $band_high}] - $devices $share
        } else {
            set net [dict get $nets $role]
            lassign [dict get $tracks $net] low high
            # Metal1 on the longer side of the track carries that side's contacts
            set below [expr {$low + $contacted}]
            set above [expr {$contacted - $high}]
            set share [expr {max($below, $above) / (2 * $contacted) / [dict get $units_of $role]}]
            if {$below >= $above} {
                set y_cut [expr {$y + $low - 0.1}]
            } else {
                set y_cut [expr {$y + $high + 0.1}]
            }
            current_path ${prefix}_drain_$net Metal1 [expr {$xs - 0.3}] [expr {$y_cut - 0.05}] [expr {$xs + 0.3}] [expr {$y_cut + 0.05}] y $devices $share
            set share [expr {1.0 / [dict get $units_of $role]}]
            current_path ${prefix}_drain_$net Via1 [expr {$xs - 0.3}] [expr {$y + $low}] [expr {$xs + 0.3}] [expr {$y + $high}] - $devices $share
            current_path ${prefix}_drain_$net Via2 [expr {$xs - 0.3}] [expr {$y + $low}] [expr {$xs + 0.3}] [expr {$y + $high}] - $devices $share
        }
    }

    # supply bands and plate
    set band_x1 [expr {$x_left - 0.2}]
    set band_x2 [expr {$x_right + 0.2}]
    set devices [dict get $currents supply]
    foreach layer {Via2 Via3 Via4} {
        current_path ${prefix}_bands $layer $band_x1 [expr {$y + $band_low}] $band_x2 [expr {$y + $band_high}] - $devices 0.5
    }
    set x_cut [expr {$x_left - 0.35}]
    current_path ${prefix}_plate Metal5 [expr {$x_cut - 0.1}] [expr {$y - $band_high - 0.01}] [expr {$x_cut + 0.1}] [expr {$y + $band_high + 0.01}] x $devices 0.5
    set plate_parts [segments $plate_x1 $plate_x2 $gaps]
    foreach sign {1 -1} {
        set y1 [expr {$y + $sign * $band_low}]
        set y2 [expr {$y + $sign * $band_high}]
        set low [expr {min($y1, $y2)}]
        set high [expr {max($y1, $y2)}]
        rect m2 $band_x1 $low $band_x2 $high
        rect m3 $band_x1 $low $band_x2 $high
        via_row 2 [expr {$band_x1 + 0.06}] [expr {$low + 0.06}] [expr {$band_x2 - 0.06}] [expr {$high - 0.06}]
        foreach part [segments $band_x1 $band_x2 $gaps] {
            lassign $part part_x1 part_x2
            via_row 3 [expr {$part_x1 + 0.06}] [expr {$low + 0.06}] [expr {$part_x2 - 0.06}] [expr {$high - 0.06}]
            via_row 4 [expr {$part_x1 + 0.06}] [expr {$low + 0.06}] [expr {$part_x2 - 0.06}] [expr {$high - 0.06}]
        }
    }
    # Metal4 over the bands only, so that the drain tracks see Metal5 above
    foreach part $plate_parts {
        lassign $part part_x1 part_x2
        foreach sign {1 -1} {
            set y1 [expr {$y + $sign * $band_low}]
            set y2 [expr {$y + $sign * $band_high}]
            rect m4 $part_x1 [expr {min($y1, $y2)}] $part_x2 [expr {max($y1, $y2)}]
        }
    }
    rect m5 $plate_x1 [expr {$y - $band_high}] $plate_x2 [expr {$y + $band_high}]

    # dummy gates tied to the outer strip through their lower contacts, by
    # one bar out to the innermost dummy
    set pad_low [expr {$half_w + 0.14}]
    set pad_high [expr {$half_w + 0.30}]
    set inner [expr {($dummies - 0.5) * $pitch}]
    foreach {outer gate} [list $x_left [expr {$x_left + $inner}] $x_right [expr {$x_right - $inner}]] {
        rect m1 [expr {$outer - 0.15}] [expr {$y - $pad_high}] [expr {$outer + 0.15}] $y
        if {$outer < $gate} {
            rect m1 [expr {$outer - 0.15}] [expr {$y - $pad_high}] [expr {$gate + 0.13}] [expr {$y - $pad_low}]
        } else {
            rect m1 [expr {$gate - 0.13}] [expr {$y - $pad_high}] [expr {$outer + 0.15}] [expr {$y - $pad_low}]
        }
    }

    # Contact pads that no strap reaches are lengthened to the Metal1 minimum area
    set pad_long [expr {$pad_low + 0.36}]
    set loose {}
    for {set k 0} {$k < $dummies} {incr k} {
        lappend loose [list [expr {$x_left + ($k + 0.5) * $pitch}] 1] [list [expr {$x_right - ($k + 0.5) * $pitch}] 1]
    }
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
    if {$gate_style in {shared wall}} {
        set strap_low $pad_low
        set strap_high [expr {$pad_high + 0.4}]
        # The wall above the Metal2 strap stands 0.6 um off the supply
        # plates, which keeps the coupling of x to vss down.
        set wall_low [expr {$pad_low + 0.5}]
        set wall_high [expr {$gate_style eq "wall" ? $pad_low + 1.86 : $strap_high}]
        foreach sign {1 -1} {
            set y1 [expr {$y + $sign * $strap_low}]
            set y2 [expr {$y + $sign * $strap_high}]
            set y3 [expr {$y + $sign * $wall_high}]
            set low [expr {min($y1, $y2)}]
            set high [expr {max($y1, $y2)}]
            rect m1 [expr {$g_first - 0.15}] $low [expr {$g_last + 0.15}] $high
            rect m2 [expr {$g_first - 0.15}] [expr {min($y1, $y3)}] [expr {$g_last + 0.15}] [expr {max($y1, $y3)}]
            via_row 1 [expr {$g_first - 0.1}] [expr {($low + $high) / 2 - 0.1}] [expr {$g_last + 0.1}] [expr {($low + $high) / 2 + 0.1}]
            if {$gate_style eq "wall"} {
                # Metal3 to Metal5 over the strap, cut on Metal4 where risers cross
                set y4 [expr {$y + $sign * $wall_low}]
                set low [expr {min($y4, $y3)}]
                set high [expr {max($y4, $y3)}]
                set wall_x1 [expr {$g_first - 0.15}]
                set wall_x2 [expr {$g_last + 0.15}]
                foreach layer {m3 m5} {
                    rect $layer $wall_x1 $low $wall_x2 $high
                }
                via_row 2 [expr {$wall_x1 + 0.06}] [expr {$low + 0.06}] [expr {$wall_x2 - 0.06}] [expr {$high - 0.06}]
                foreach part [segments $wall_x1 $wall_x2 $gaps] {
                    lassign $part part_x1 part_x2
                    rect m4 $part_x1 $low $part_x2 $high
                    via_row 3 [expr {$part_x1 + 0.06}] [expr {$low + 0.06}] [expr {$part_x2 - 0.06}] [expr {$high - 0.06}]
                    via_row 4 [expr {$part_x1 + 0.06}] [expr {$low + 0.06}] [expr {$part_x2 - 0.06}] [expr {$high - 0.06}]
                }
            }
        }
        set strap_high $wall_high
    } else {
        set strap_low [expr {$pad_low + 0.41}]
        set strap_high [expr {$pad_low + 1.41}]
        foreach gate $gates {
            lassign $gate xg device
            set sign [expr {$device eq "A" ? 1 : -1}]
            set y_pad [expr {$y + $sign * $pad_low}]
            set y_via [expr {$y + $sign * ($strap_low + 0.2)}]
            rect m1 [expr {$xg - 0.13}] [expr {min($y_pad, $y_via)}] [expr {$xg + 0.13}] [expr {max($y_pad, $y_via)}]
            via 1 [expr {$xg - 0.1}] [expr {$y_via - 0.1}] [expr {$xg + 0.1}] [expr {$y_via + 0.1}]
        }
        # Metal2 and Metal3 straps, so that the far gates see little resistance
        foreach sign {1 -1} {
            set y1 [expr {$y + $sign * $strap_low}]
            set y2 [expr {$y + $sign * $strap_high}]
            set low [expr {min($y1, $y2)}]
            set high [expr {max($y1, $y2)}]
            rect m2 [expr {$x_left - 0.3}] $low [expr {$x_right + 0.3}] $high
        }
    }
    return [dict create left $x_left right $x_right g_first $g_first g_last $g_last \
        strap_low $strap_low strap_high $strap_high band_low $band_low band_high $band_high half_w $half_w]
}

# Drain tracks over the middle of a row, listed from the top. Each is as
# narrow as its current allows and stands well off the supply bands, because
# a drain track's coupling to the bands and plates loads y and z.
proc row_tracks {nets} {
    set width $::track_w
    set gap 0.6
    set count [llength $nets]
    set high [expr {($count * $width + ($count - 1) * $gap) / 2}]
    set tracks {}
    foreach net $nets {
        dict set tracks $net [list [expr {$high - $width}] $high]
        set high [expr {$high - $width - $gap}]
    }
    return $tracks
}

# Metal4 drain riser at x joined to a row's track by a via array
proc riser_via {x y_row span} {
    lassign $span low high
    set half [expr {$::drain_riser_w / 2 - 0.06}]
    via 3 [expr {$x - $half}] [expr {$y_row + $low + 0.06}] [expr {$x + $half}] [expr {$y_row + $high - 0.06}]
}

# Current paths of a drain riser and of the drain track on each side of it.
# The track beside the riser carries the current of that side's units.
proc drain_paths {prefix net order device devices x_row pitch y_row span x_riser} {
    set units [llength $order]
    set x0 [expr {$x_row - ($units - 1) * $pitch}]
    set left 0
    set right 0
    set total 0
    for {set j 0} {$j < $units} {incr j} {
        if {[lindex $order $j] ne $device} {
            continue
        }
        incr total
        if {$x0 + 2 * $j * $pitch < $x_riser} {
            incr left
        } else {
            incr right
        }
    }
    lassign $span low high
    set half [expr {$::drain_riser_w / 2}]
    foreach side {-1 1} count [list $left $right] {
        set x [expr {$x_riser + $side * ($half + 0.5)}]
        current_path ${prefix}_track_$net Metal3 [expr {$x - 0.1}] [expr {$y_row + $low - 0.01}] [expr {$x + 0.1}] [expr {$y_row + $high + 0.01}] x $devices [expr {double($count) / $total}]
    }
    current_path ${prefix}_riser_$net Via3 [expr {$x_riser - $half}] [expr {$y_row + $low}] [expr {$x_riser + $half}] [expr {$y_row + $high}] - $devices 1.0
}

# Metal4 riser cross-section at height y
proc riser_path {name x y devices} {
    set half [expr {$::drain_riser_w / 2}]
    current_path $name Metal4 [expr {$x - $half - 0.01}] [expr {$y - 0.1}] [expr {$x + $half + 0.01}] [expr {$y + 0.1}] y $devices 1.0
}

# Metal2 bar beside a row with shared gates, joining both gate straps
proc gate_bar {x1 x2 y_row edges} {
    set strap_high [dict get $edges strap_high]
    rect m2 $x1 [expr {$y_row - $strap_high}] $x2 [expr {$y_row + $strap_high}]
    set g_first [dict get $edges g_first]
    set g_last [dict get $edges g_last]
    set strap_low [dict get $edges strap_low]
    foreach sign {1 -1} {
        set y1 [expr {$y_row + $sign * $strap_low}]
        set y2 [expr {$y_row + $sign * $strap_high}]
        rect m2 [expr {min($x1, $g_first)}] [expr {min($y1, $y2)}] [expr {max($x2, $g_last)}] [expr {max($y1, $y2)}]
    }
}

# ------------------------------------------------------------------------------
# Supply trunks and straps
# ------------------------------------------------------------------------------
# A Metal5 trunk at each end of a row takes the row's Metal4 plate through a
# via array. The trunks stand over the tap ring's sides and meet a Metal5
# strap over the ring's outer long side, which carries the port label.

proc trunk {x1 x2 y_row band_high y_strap} {
    rect m5 $x1 [expr {min($y_row - $band_high, $y_strap)}] $x2 [expr {max($y_row + $band_high, $y_strap)}]
    via 4 [expr {$x1 + 0.1}] [expr {$y_row - $band_high + 0.1}] [expr {$x2 - 0.1}] [expr {$y_row + $band_high - 0.1}]
}

# Trunks at both ends of a row, over the ring sides at ring_left and
# ring_right, and the strap over the ring side at y_strap that joins them
proc supply_frame {net ring_left ring_right y_row band_high y_strap devices} {
    set half [expr {$::trunk_w / 2}]
    foreach ring_x [list $ring_left $ring_right] {
        set centre [expr {$ring_x + $::ring_w / 2}]
        trunk [expr {$centre - $half}] [expr {$centre + $half}] $y_row $band_high $y_strap
    }
    set x1 [expr {$ring_left + $::ring_w / 2 - $half}]
    set x2 [expr {$ring_right + $::ring_w / 2 + $half}]
    set strap_half [expr {$::strap_w / 2}]
    rect m5 $x1 [expr {$y_strap - $strap_half}] $x2 [expr {$y_strap + $strap_half}]
    ring_strap $ring_left [expr {$ring_right + $::ring_w}] $y_strap

    # each trunk and each half of the strap carries half the row's current
    # midway between the plate's edge and the strap's
    if {$y_strap > $y_row} {
        set y_half [expr {($y_row + $band_high + $y_strap - $strap_half) / 2}]
    } else {
        set y_half [expr {($y_row - $band_high + $y_strap + $strap_half) / 2}]
    }
    current_path ${net}_trunk Metal5 [expr {$x1 - 0.01}] [expr {$y_half - 0.1}] [expr {$x1 + $::trunk_w + 0.01}] [expr {$y_half + 0.1}] y $devices 0.5
    current_path ${net}_trunk Via4 $x1 [expr {$y_row - $band_high}] [expr {$x1 + $::trunk_w}] [expr {$y_row + $band_high}] - $devices 0.5
    set x_half [expr {$x1 + $::trunk_w + 1.0}]
    current_path ${net}_strap Metal5 [expr {$x_half - 0.1}] [expr {$y_strap - $strap_half - 0.01}] [expr {$x_half + 0.1}] [expr {$y_strap + $strap_half + 0.01}] x $devices 0.5
    return [list $x1 $x2]
}

# Pin entry of a supply: the cell's whole current enters the strap, which is
# the pin, and is counted across the strap beside its left end.
proc pin_entry {prefix net x1 y_strap devices} {
    set half [expr {$::strap_w / 2 + 0.01}]
    current_path ${prefix}_pin_$net Metal5 [expr {$x1 + 0.5}] [expr {$y_strap - $half}] [expr {$x1 + 0.7}] [expr {$y_strap + $half}] x $devices 1.0
}

# p+ ring around the nmos row and the resistors below it, with a tap row
# between the two, and an n-well ring around the pmos row
proc rings {n_left n_right n_bottom n_top tap_top p_left p_right p_bottom p_top} {
    set width $::ring_w
    tap_ring p $n_left $n_bottom [expr {$n_right + $width}] $n_top
    tap_margin $n_left $n_bottom [expr {$n_right + $width}] $n_top
    tap p $n_left [expr {$tap_top - $width}] [expr {$n_right + $width}] $tap_top
    rect nwell [expr {$p_left - 0.6}] [expr {$p_bottom - 0.6}] [expr {$p_right + $width + 0.6}] [expr {$p_top + 0.6}]
    tap_ring n $p_left $p_bottom [expr {$p_right + $width}] $p_top
    tap_margin $p_left $p_bottom [expr {$p_right + $width}] $p_top
}

# Left edges of a ring's two sides beside a row, where the trunks stand
proc ring_sides {row_left row_right} {
    set half [expr {$::ring_w / 2}]
    return [list [expr {$row_left - 3.0 - $half}] [expr {$row_right + 3.0 + $half}]]
}

# Extent of a row's supply plate, from trunk to trunk
proc plate_span {ring_left ring_right} {
    set half [expr {$::trunk_w / 2 - $::ring_w / 2}]
    return [list plate_x1 [expr {$ring_left - $half}] plate_x2 [expr {$ring_right + $half}]]
}

# Ring side under a strap, taken up to Metal5 by via arrays every 6 um
proc ring_strap {x1 x2 y_ring} {
    set half [expr {$::ring_w / 2}]
    set count [expr {int(($x2 - $x1 - 2.0) / 6.0) + 1}]
    set step [expr {$count > 1 ? ($x2 - $x1 - 2.0) / ($count - 1) : 0}]
    for {set i 0} {$i < $count} {incr i} {
        set xs [expr {$x1 + 1.0 + $i * $step}]
        stack [expr {$xs - 0.6}] [expr {$y_ring - $half + 0.1}] [expr {$xs + 0.6}] [expr {$y_ring + $half - 0.1}] 1 5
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

# Metal1 shield under a MIM plate: a comb of 5 um fingers from a spine at its
# left edge, since the kit slots Metal1 wider than 30 um
proc shield {x1 y1 x2 y2} {
    rect m1 $x1 $y1 [expr {$x1 + 2.0}] $y2
    for {set y $y1} {$y < $y2} {set y [expr {$y + 6.0}]} {
        rect m1 $x1 $y $x2 [expr {min($y + 5.0, $y2)}]
    }
}

# Metal2 tab from a resistor's contact head (the generator's Metal2) out to
# y_contact + sign * length
proc resistor_tab {x y_contact sign width length} {
    set half [expr {$width / 2}]
    set y_far [expr {$y_contact + $sign * $length}]
    rect m2 [expr {$x - $half}] [expr {min($y_contact, $y_far)}] [expr {$x + $half}] [expr {max($y_contact, $y_far)}]
}

# ------------------------------------------------------------------------------
# Single-finger transistors
# ------------------------------------------------------------------------------
# The gate contact sits on one end only (side 1 on top, -1 below), so the
# source strip can run out past the other end to its rail. Placed at (x, y),
# the source strip is x - 0.385 to x - 0.125 and the drain strip x + 0.125 to
# x + 0.385. The generator moves the device 0.095 um away from its contact,
# so the strips span y - side * 0.095 +- (w/2 - 0.07).
proc small_mos {cell kind w l side} {
    device $cell $kind [list w $w l $l nf 1 topc [expr {$side > 0}] botc [expr {$side < 0}] \
        viagate 0 viasrc 0 viadrn 0]
}

# Source strip of a placed single-finger device run out to y_rail on Metal1
proc source_to {x y w y_rail} {
    set end [expr {$y_rail > $y ? $y + $w / 2 - 0.07 : $y - $w / 2 + 0.07}]
    rect m1 [expr {$x - 0.385}] [expr {min($end, $y_rail)}] [expr {$x - 0.125}] [expr {max($end, $y_rail)}]
}

# Via1 on the drain strip of a placed single-finger device
proc drain_via {x y} {
    via 1 [expr {$x + 0.155}] [expr {$y - 0.1}] [expr {$x + 0.355}] [expr {$y + 0.1}]
}
