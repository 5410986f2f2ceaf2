# ==============================================================================
# bias.tcl: PAIL bias reference, replicas and bias line plates layout
# ==============================================================================

source layout/devices.tcl

set cell pail_bias
file delete $out_dir/$cell.paths

# ==============================================================================
# Floorplan
# ==============================================================================
# Fifteen MIM plates in a grid of five columns and three rows, their bottom
# plates one vss plane on Metal5. Above them a routing channel of Metal4
# tracks, one a net, and above that a band of devices. Every terminal drops
# to its track on Metal3; each bias line rises from a plate in the top row to
# its track on TopMetal1.

set grid 68.2
set columns 5
set rows 3

# MIM plates by (column row): net and width
set plates {
    {0 2 vbp 57}  {1 2 vbc 60}  {2 2 vbs 57}  {3 2 vbg 58}  {4 2 vzr 65}
    {0 1 vbp 57}  {1 1 vzr 65}  {2 1 vbs 57}  {3 1 vbg 58}  {4 1 vzr 65}
    {0 0 vzr 65}  {1 0 vzr 65}  {2 0 vzr 65}  {3 0 vzr 65}  {4 0 vzr 65}
}

# Channel tracks from the bottom: net and width. The supplies carry the whole
# block's current, 1.6 mA at ff_cold.
set track_list {
    {vss 2.0} {vbp 0.5} {vbc 0.5} {vbs 0.5} {vbg 0.5} {vzr 0.5} {vddi 2.0}
    {ref_gate_n 0.5} {ref_gate_p 0.5} {ref_degen 0.5} {startup_gate 0.5}
    {vbc_diode 0.5} {vtr 0.5} {vbg_s 0.5} {vdd 0.5} {power_down 0.5}
}
set array_top [expr {$rows * $grid}]
set tracks [dict create]
set widths [dict create]
set track_y [expr {$array_top + 2.0}]
set previous 0.0
foreach entry $track_list {
    lassign $entry net width
    set track_y [expr {$track_y + $previous / 2 + 0.7 + $width / 2}]
    dict set tracks $net $track_y
    dict set widths $net $width
    set previous $width
}
set channel_top [expr {$track_y + $previous / 2}]
set band [expr {$channel_top + 2.0}]
set spans [dict create]

proc track {net} {
    return [dict get $::tracks $net]
}

proc reach {net x} {
    if {[dict exists $::spans $net]} {
        lassign [dict get $::spans $net] low high
        dict set ::spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set ::spans $net [list $x $x]
    }
}

# Terminal at (x, y) on metal `from` (1 or 2) down to its net's track on
# Metal3. Supplies take four cuts side by side at every via and a wider drop.
proc drop {net x y from {devices {}} {name {}}} {
    set supply [expr {$net in {vss vddi vdd ref_degen}}]
    set half [expr {$supply ? 0.8 : 0.1}]
    set wire [expr {$half + 0.06}]
    set y_track [track $net]
    for {set n $from} {$n < 3} {incr n} {
        via $n [expr {$x - $half}] [expr {$y - 0.1}] [expr {$x + $half}] [expr {$y + 0.1}]
    }
    if {$from == 1} {
        rect m2 [expr {$x - $wire}] [expr {$y - 0.25}] [expr {$x + $wire}] [expr {$y + 0.25}]
    }
    rect m3 [expr {$x - $wire}] [expr {$y_track - 0.1}] [expr {$x + $wire}] [expr {$y + 0.1}]
    via 3 [expr {$x - $half}] [expr {$y_track - 0.1}] [expr {$x + $half}] [expr {$y_track + 0.1}]
    reach $net $x
    if {$devices ne {}} {
        set window [list [expr {$x - $half - 0.05}] [expr {$y - 0.15}] [expr {$x + $half + 0.05}] [expr {$y + 0.15}]]
        current_path $name Via2 {*}$window - $devices 1.0
        set y_mid [expr {($y + $y_track) / 2}]
        current_path $name Metal3 [expr {$x - $wire - 0.01}] [expr {$y_mid - 0.1}] [expr {$x + $wire + 0.01}] [expr {$y_mid + 0.1}] y $devices 1.0
        current_path $name Via3 [expr {$x - $half - 0.05}] [expr {$y_track - 0.15}] [expr {$x + $half + 0.05}] [expr {$y_track + 0.15}] - $devices 1.0
    }
}

# ==============================================================================
# Finger islands
# ==============================================================================
# An island is a row of single-finger devices that share their strips.
# strips lists the net of each strip from the left and gates the net of each
# finger; a finger whose gate is the net of both its strips is a dummy, tied
# by its gate pad to the island's outer strip. Every strip runs down on
# Metal1 to a Metal2 bar of its net below the island, and each bar runs left
# to its drop. The gates of the other fingers join in a Metal1 bar on top,
# which drops from its first finger. A tap strip above the island ties the
# body to `body`.

proc island {prefix kind w l x y strips gates bars body {devices {}}} {
    set pitch [expr {$l + 0.38}]
    set half [expr {$w / 2}]
    set pad_half [expr {max(0.13, $l / 2 - 0.02)}]
    device ${prefix}_finger $kind [list w $w l $l nf 1 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0]
    load $::cell
    # The generator shifts a finger with its gate contact on top down by
    # 0.095 um, so each is placed that much higher to centre it on y.
    set count [llength $gates]
    for {set i 0} {$i < $count} {incr i} {
        place ${prefix}_finger [expr {$x + ($i + 0.5) * $pitch}] [expr {$y + 0.095}]
    }

    # strips down to their bars
    set strip_top [expr {$y + $half - 0.07}]
    set strip_bottom [expr {$y - $half + 0.07}]
    set bar_x [expr {$x - 1.2}]
    set k 0
    foreach net $bars {
        set y_bar [expr {$y - $half - 0.6 - $k * 0.7}]
        set last $x
        for {set j 0} {$j <= $count} {incr j} {
            if {[lindex $strips $j] ne $net} {
                continue
            }
            set xs [expr {$x + $j * $pitch}]
            set last $xs
            rect m1 [expr {$xs - 0.13}] [expr {$y_bar - 0.16}] [expr {$xs + 0.13}] $strip_bottom
            via 1 [expr {$xs - 0.1}] [expr {$y_bar - 0.1}] [expr {$xs + 0.1}] [expr {$y_bar + 0.1}]
        }
        set supply [expr {$net in {vss vddi vdd ref_degen}}]
        set drop_x [expr {$bar_x - $k * 0.7 - ($k > 0 ? 1.0 : 0.0)}]
        rect m2 [expr {$drop_x - ($supply ? 0.86 : 0.16)}] [expr {$y_bar - 0.2}] [expr {$last + 0.2}] [expr {$y_bar + 0.2}]
        set drop_devices [expr {$supply ? $devices : {}}]
        drop $net $drop_x $y_bar 2 $drop_devices ${prefix}_$net
        incr k
    }

    # gates
    set pad_low [expr {$y + $half + 0.14}]
    set pad_high [expr {$y + $half + 0.30}]
    set first {}
    for {set i 0} {$i < $count} {incr i} {
        set xg [expr {$x + ($i + 0.5) * $pitch}]
        set net [lindex $gates $i]
        if {$net eq [lindex $strips $i] && $net eq [lindex $strips [expr {$i + 1}]]} {
            if {$i == 0} {
                rect m1 [expr {$x - 0.13}] $pad_low [expr {$xg + $pad_half}] $pad_high
                rect m1 [expr {$x - 0.13}] $strip_top [expr {$x + 0.13}] $pad_high
            } else {
                set outer [expr {$x + $count * $pitch}]
                rect m1 [expr {$xg - $pad_half}] $pad_low [expr {$outer + 0.13}] $pad_high
                rect m1 [expr {$outer - 0.13}] $strip_top [expr {$outer + 0.13}] $pad_high
            }
            continue
        }
        if {$first eq {}} {
            set first $xg
            set gate_net $net
        }
        set last_gate $xg
    }
    if {$first ne {}} {
        rect m1 [expr {$first - max($pad_half, 0.16)}] $pad_low [expr {$last_gate + $pad_half}] [expr {$y + $half + 0.71}]
        drop $gate_net $first [expr {$y + $half + 0.55}] 1
    }

    # body tap, dropped left of the deepest bar's drop
    set tap_low [expr {$y + $half + 1.5}]
    set tap_drop [expr {$bar_x - ([llength $bars] - 1) * 0.7 - 1.0 - 1.6}]
    set tap_x1 [expr {$tap_drop - 1.0}]
    set tap_x2 [expr {$x + $count * $pitch + 0.6}]
    tap [expr {$kind eq "sg13_lv_pmos" ? "n" : "p"}] $tap_x1 $tap_low $tap_x2 [expr {$tap_low + 0.6}]
    drop $body $tap_drop [expr {$tap_low + 0.3}] 1
    return [dict create left [expr {$tap_x1 - 0.5}] right [expr {$tap_x2 + 0.5}] \
        bottom [expr {$y - $half - 0.8 - ([llength $bars] - 1) * 0.7}] top [expr {$tap_low + 0.8}]]
}

# y of an island whose lowest bar sits just above the band's edge
proc island_y {w bars} {
    return [expr {$::band + 0.5 + [llength $bars] * 0.7 + $w / 2}]
}

# Resistor standing on the band, both heads dropped to their tracks
proc standing {cell kind w l x bottom_net top_net} {
    resistor $cell $kind $w $l
    load $::cell
    set contact [expr {$l / 2 + 0.24}]
    set y [expr {$::band + 1.5 + $contact}]
    place $cell $x $y
    set head [expr {$w / 2 - 0.07}]
    drop $bottom_net $x [expr {$y - $contact}] 2
    set y_top [expr {$y + $contact}]
    rect m2 [expr {$x - $head}] [expr {$y_top - 0.185}] [expr {$x + $head + 1.6}] [expr {$y_top + 0.185}]
    drop $top_net [expr {$x + $head + 1.4}] $y_top 2
    return [expr {$y + $contact + 1.0}]
}

# Finger lists: n copies of item
proc copies {n item} {
    return [lrepeat $n $item]
}

# ==============================================================================
# MIM plates and the vss plane
# ==============================================================================

foreach size {57 58 60 65} {
    mim bias_mim_$size $size $size
}
load $cell
rect m5 0 0 [expr {$columns * $grid}] $array_top
foreach plate $plates {
    lassign $plate column row net size
    set cx [expr {($column + 0.5) * $grid}]
    set cy [expr {($row + 0.5) * $grid}]
    place bias_mim_$size $cx $cy
    dict set centres "$column $row" [list $cx $cy $net $size]
}

# TopMetal1 bridges between plates of one net, across the gap
foreach plate $plates {
    lassign $plate column row net size
    lassign [dict get $centres "$column $row"] cx cy
    foreach {dc dr} {1 0 0 1} {
        set key "[expr {$column + $dc}] [expr {$row + $dr}]"
        if {![dict exists $centres $key]} {
            continue
        }
        lassign [dict get $centres $key] nx ny other other_size
        if {$other ne $net} {
            continue
        }
        if {$dc} {
            rect m6 [expr {$cx + $size / 2 - 2.0}] [expr {$cy - 4.0}] [expr {$nx - $other_size / 2 + 2.0}] [expr {$cy + 4.0}]
        } else {
            rect m6 [expr {$cx - 4.0}] [expr {$cy + $size / 2 - 2.0}] [expr {$cx + 4.0}] [expr {$ny - $other_size / 2 + 2.0}]
        }
    }
}

# Each top-row plate rises to its track on TopMetal1 and lands through
# TopVia1 and Via4.
foreach column {0 1 2 3 4} {
    lassign [dict get $centres "$column 2"] cx cy net size
    set x [expr {$cx - $size / 2 + 4.0}]
    set y_track [track $net]
    rect m6 [expr {$x - 1.0}] [expr {$cy + $size / 2 - 2.0}] [expr {$x + 1.0}] [expr {$y_track + 1.0}]
    via 5 [expr {$x - 0.55}] [expr {$y_track - 0.55}] [expr {$x + 0.55}] [expr {$y_track + 0.55}]
    via 4 [expr {$x - 0.5}] [expr {$y_track - 0.15}] [expr {$x + 0.5}] [expr {$y_track + 0.15}]
    reach $net $x
    dict set pins $net [list $cx $cy]
}

# vss plane up to its track
set vss_x 6.0
rect m5 [expr {$vss_x - 2.0}] [expr {$array_top - 1.0}] [expr {$vss_x + 2.0}] [expr {[track vss] + 1.0}]
via 4 [expr {$vss_x - 1.8}] [expr {[track vss] - 0.8}] [expr {$vss_x + 1.8}] [expr {[track vss] + 0.8}]
reach vss $vss_x

# ==============================================================================
# Devices
# ==============================================================================

set x 12.0

# ------------------------------------------------------------------------------
# Reference nmos XMN1 (A), XMN2 (B) and the vbc mirror XMNC (C), one gate
# ------------------------------------------------------------------------------
# The order is mirror-symmetric and units share their sources, so all three
# centroids sit at the island's centre; a dummy closes each end.
set unit_nets {C vbc_diode A ref_gate_n B ref_gate_p}
set strips {vss vss}
set gates {vss}
set half_order {C A B B A C A B B A C}
foreach unit [concat $half_order [lreverse $half_order]] {
    lappend strips [dict get $unit_nets $unit] vss
    lappend gates ref_gate_n ref_gate_n
}
lappend strips vss
lappend gates vss
set bars {vss vbc_diode ref_gate_n ref_gate_p}
set y [island_y 4.0 $bars]
set x [expr {$x + 7.0}]
set refn [island bias_refn sg13_lv_nmos 4.0 1.0 $x $y $strips $gates $bars vss \
    xbias.xmn1,xbias.xmn2,xbias.xmnc]
set x [expr {[dict get $refn right] + 8.0}]

# ------------------------------------------------------------------------------
# Start-up: XMSD and XMSU
# ------------------------------------------------------------------------------
set bars {vss startup_gate}
set startup_d [island bias_msd sg13_lv_nmos 2.0 0.5 $x [island_y 2.0 $bars] {vss startup_gate} {ref_gate_n} $bars vss]
set x [expr {[dict get $startup_d right] + 8.0}]
set bars {vss ref_gate_p}
set startup_u [island bias_msu sg13_lv_nmos 1.0 1.0 $x [island_y 1.0 $bars] {vss ref_gate_p} {startup_gate} $bars vss]
set x [expr {[dict get $startup_u right] + 8.0}]

# ------------------------------------------------------------------------------
# vzr replica nmos XMZN
# ------------------------------------------------------------------------------
set bars {vss vzr}
set zn [island bias_mzn sg13_lv_nmos 5.25 0.3 $x [island_y 5.25 $bars] {vss vss vzr vss vss} \
    {vss vzr vzr vss} $bars vss]
set x [expr {[dict get $zn right] + 8.0}]

# ------------------------------------------------------------------------------
# Sink reference XMBT (A) and XMBS (B), common centroid
# ------------------------------------------------------------------------------
set unit_nets {A vtr B vbs}
set strips {vss vss}
set gates {vss}
foreach unit [centroid_order 4] {
    lappend strips [dict get $unit_nets $unit] vss
    lappend gates vtr vtr
}
lappend strips vss
lappend gates vss
set bars {vss vtr vbs}
set sink_ref [island bias_mbt sg13_lv_nmos 5.0 0.13 $x [island_y 5.0 $bars] $strips $gates $bars vss]
set x [expr {[dict get $sink_ref right] + 8.0}]

# ------------------------------------------------------------------------------
# Sink unit XMBN: the driver's sink finger, 4 x 0.5 um, with a dummy
# ------------------------------------------------------------------------------
set bars {vss vbs}
set sink_unit [island bias_mbn sg13_lv_nmos 4.0 0.5 $x [island_y 4.0 $bars] {vss vss vbs} {vss vbs} $bars vss]
set x [expr {[dict get $sink_unit right] + 4.0}]

# ------------------------------------------------------------------------------
# Resistors
# ------------------------------------------------------------------------------
set top 0.0
foreach {name kind w l bottom_net top_net} {
    bias_rbt_rppd  rppd  2.0 46.0 vss        vtr
    bias_rf_rhigh  rhigh 1.0 3.25 vbp        ref_gate_p
    bias_rc_rhigh  rhigh 1.0 13.0 vbc        vbc_diode
    bias_rg_rppd   rppd  1.0 76.0 vbg        vbg_s
} {
    set x [expr {$x + $w / 2 + 2.0}]
    set top [expr {max($top, [standing $name $kind $w $l $x $bottom_net $top_net])}]
    set x [expr {$x + $w / 2 + 4.0}]
}
set x [expr {$x + 3.0}]

# ------------------------------------------------------------------------------
# pmos on vddi in one n-well: the three vbp mirrors, XMCD, XMSP and XMP4
# ------------------------------------------------------------------------------
set well_left [expr {$x - 1.0}]
set well_bottom 1e9
set well_top 0.0
foreach {prefix w l strips gates bars} {
    bias_mzp 5.0 0.2 {vddi vddi vzr vddi vzr} {vddi vbp vbp vbp} {vddi vzr}
    bias_mbp 5.0 0.2 {vddi vddi vtr vddi vtr} {vddi vbp vbp vbp} {vddi vtr}
    bias_mbq 5.0 0.2 {vddi vddi vbs vddi vbs} {vddi vbp vbp vbp} {vddi vbs}
    bias_mcd 3.75 0.15 {vddi vbc_diode vddi vbc_diode vddi vbc_diode} {vbc_diode vbc_diode vbc_diode vbc_diode vbc_diode} {vddi vbc_diode}
    bias_msp 0.5 10.0 {vddi startup_gate} {vss} {vddi startup_gate}
    bias_mp4 5.0 0.2 {vddi vddi ref_gate_p vddi ref_gate_p vddi} {vddi ref_gate_p ref_gate_p ref_gate_p ref_gate_p} {vddi ref_gate_p}
} {
    set device xbias.x[string range $prefix 5 end]
    set island_x [expr {$x + 6.0}]
    set edges [island $prefix sg13_lv_pmos $w $l $island_x [island_y $w $bars] $strips $gates $bars vddi $device]
    set well_bottom [expr {min($well_bottom, [dict get $edges bottom])}]
    set well_top [expr {max($well_top, [dict get $edges top])}]
    set x [expr {[dict get $edges right] + 1.0}]
}
rect nwell $well_left [expr {$well_bottom - 0.5}] $x [expr {$well_top + 0.5}]
set p4_last [expr {$island_x + 5 * 0.58}]

# ------------------------------------------------------------------------------
# Reference resistor XRS between XMP4 and XMP3
# ------------------------------------------------------------------------------
# XRS is 580 ohm, so tens of ohms of channel wiring in series would move the
# reference current by several percent. Its heads meet XMP4's vddi bar and
# XMP3's ref_degen bar on straps of their own; the channel only adds paths in
# parallel.
set rs_w 8.0
set rs_l 17.2
set rs_head [expr {$rs_w / 2 - 0.07}]
set rs_x [expr {$x + 2.5 + $rs_head}]
standing bias_rs_rppd rppd $rs_w $rs_l $rs_x ref_degen vddi
set bar0_y [expr {$band + 1.3}]
set rs_top [expr {$band + 1.5 + $rs_l + 0.48}]
set strap_x [expr {$rs_x - $rs_head - 0.8}]
rect m2 $p4_last [expr {$bar0_y - 0.2}] [expr {$strap_x + 0.5}] [expr {$bar0_y + 0.2}]
rect m2 [expr {$strap_x - 0.5}] [expr {$rs_top - 0.185}] $rs_x [expr {$rs_top + 0.185}]
foreach y_via [list $bar0_y $rs_top] {
    via 2 [expr {$strap_x - 0.4}] [expr {$y_via - 0.1}] [expr {$strap_x + 0.4}] [expr {$y_via + 0.1}]
}
rect m3 [expr {$strap_x - 0.46}] [expr {$bar0_y - 0.16}] [expr {$strap_x + 0.46}] [expr {$rs_top + 0.16}]
set x [expr {$rs_x + 8.0}]

# ------------------------------------------------------------------------------
# XMP3 in its own n-well on ref_degen, dummies at both ends
# ------------------------------------------------------------------------------
set bars {ref_degen ref_gate_n}
set p3 [island bias_mp3 sg13_lv_pmos 5.0 0.2 [expr {$x + 6.0}] [island_y 5.0 $bars] \
    [concat ref_degen {*}[lrepeat 8 {ref_degen ref_gate_n}] ref_degen ref_degen] \
    [concat ref_degen [lrepeat 16 ref_gate_p] ref_degen] $bars ref_degen]
rect nwell [expr {$x - 1.0}] [expr {[dict get $p3 bottom] - 0.5}] [expr {[dict get $p3 right] + 1.0}] [expr {[dict get $p3 top] + 0.5}]
rect m2 $rs_x [expr {$bar0_y - 0.2}] [expr {$x + 6.0 - 2.0}] [expr {$band + 1.685}]
set x [expr {[dict get $p3 right] + 6.0}]

# ------------------------------------------------------------------------------
# XMSG in its own n-well on vdd
# ------------------------------------------------------------------------------
set bars {vdd vbg_s}
set msg [island bias_msg sg13_lv_pmos 1.0 0.13 [expr {$x + 6.0}] [island_y 1.0 $bars] {vdd vbg_s} {power_down} $bars vdd xbias.xmsg]
rect nwell [expr {$x - 1.0}] [expr {[dict get $msg bottom] - 0.5}] [expr {[dict get $msg right] + 1.0}] [expr {[dict get $msg top] + 0.5}]
set x [expr {[dict get $msg right] + 4.0}]

# ==============================================================================
# Tracks and supply pins
# ==============================================================================

# Every current of the block enters at vddi and leaves at vss, but for the
# gate leakage of XMSG on vdd.
set pmos_devices xbias.xmp4,xbias.xmzp,xbias.xmbp,xbias.xmbq,xbias.xmcd,xbias.xmsp,xbias.xmp3
set pin_x [expr {max($x, [lindex [dict get $spans vzr] 1] + 4.0)}]
foreach net {vddi vdd power_down} {
    reach $net $pin_x
}
dict for {net span} $spans {
    lassign $span low high
    set half [expr {[dict get $widths $net] / 2}]
    rect m4 [expr {$low - 0.6}] [expr {[track $net] - $half}] [expr {$high + 0.6}] [expr {[track $net] + $half}]
}

# Supply and control pins stand on Metal5 beyond the channel's right end,
# each joined to its track by a via array. vss is the plane under the plates.
foreach {net height} {vddi 2.0 vdd 0.7 power_down 0.7} {
    set y_track [track $net]
    set reach [expr {$height / 2 - 0.15}]
    via 4 [expr {$pin_x - 1.2}] [expr {$y_track - $reach}] [expr {$pin_x + 1.2}] [expr {$y_track + $reach}]
    rect m5 [expr {$pin_x - 1.5}] [expr {$y_track - $height / 2}] [expr {$pin_x + 1.5}] [expr {$y_track + $height / 2}]
    pin $net m5 [expr {$pin_x - 1.0}] [expr {$y_track - 0.2}] [expr {$pin_x + 1.0}] [expr {$y_track + 0.2}]
}
set pin_vss_y [expr {[track vss] - 1.0}]
current_path bias_pin_vss Metal5 [expr {$vss_x - 2.01}] [expr {$pin_vss_y - 0.1}] [expr {$vss_x + 2.01}] [expr {$pin_vss_y + 0.1}] y $pmos_devices 1.0
current_path bias_pin_vddi Metal5 [expr {$pin_x - 0.1}] [expr {[track vddi] - 1.01}] [expr {$pin_x + 0.1}] [expr {[track vddi] + 1.01}] x $pmos_devices 1.0
current_path bias_pin_vdd Metal5 [expr {$pin_x - 0.1}] [expr {[track vdd] - 0.36}] [expr {$pin_x + 0.1}] [expr {[track vdd] + 0.36}] x xbias.xmsg 1.0
current_path bias_track_vddi Metal4 [expr {$pin_x - 3.0}] [expr {[track vddi] - 1.01}] [expr {$pin_x - 2.8}] [expr {[track vddi] + 1.01}] x $pmos_devices 1.0
current_path bias_track_vss Metal4 [expr {$vss_x + 3.0}] [expr {[track vss] - 1.01}] [expr {$vss_x + 3.2}] [expr {[track vss] + 1.01}] x $pmos_devices 1.0
current_path bias_vss_via Via4 [expr {$vss_x - 2.0}] [expr {[track vss] - 1.0}] [expr {$vss_x + 2.0}] [expr {[track vss] + 1.0}] - $pmos_devices 1.0
current_path bias_vddi_via Via4 [expr {$pin_x - 1.4}] [expr {[track vddi] - 1.0}] [expr {$pin_x + 1.4}] [expr {[track vddi] + 1.0}] - $pmos_devices 1.0

# ==============================================================================
# Pins
# ==============================================================================

# Internal nets keep their schematic names in the extracted netlist, where
# the benches set and read them; the LEF abstract leaves these labels out.
foreach net {ref_gate_n ref_gate_p ref_degen startup_gate vbc_diode vtr vbg_s} {
    set x [lindex [dict get $spans $net] 0]
    pin $net m4 [expr {$x - 0.5}] [expr {[track $net] - 0.2}] [expr {$x - 0.1}] [expr {[track $net] + 0.2}]
}

dict for {net centre} $pins {
    lassign $centre cx cy
    pin $net m6 [expr {$cx - 1.0}] [expr {$cy - 1.0}] [expr {$cx + 1.0}] [expr {$cy + 1.0}]
}
pin vss m5 [expr {$grid / 2 - 1.0}] 1.0 [expr {$grid / 2 + 1.0}] 3.0

gds write $out_dir/pail_bias.magic.gds

quit -noprompt
