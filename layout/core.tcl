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
set combiner_rz_w      2.0
set combiner_rz_l      4.65
set combiner_rz_units  3
set combiner_rz_pitch  3.0

source layout/devices.tcl

# ==============================================================================
# pail_input
# ==============================================================================
# Two MIMs stacked on the left with their bias resistors outside them, the
# transistor rows on the right: pmos on top in an n-well ring, nmos level
# with the gap between the MIMs, Rf1 and Rf2 below it, all nmos parts in one
# p+ guard ring with a tap row between the nmos row and the resistors. Node x
# joins the MIM top plates on TopMetal1 in the gap between the plates.

set cell pail_input
file delete $out_dir/$cell.paths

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
set n_tracks [row_tracks {y1 y2}]
set p_tracks [row_tracks {y1 y2}]
set n_pitch [expr {$input_nmos_l + 0.38}]
set p_pitch [expr {$input_pmos_l + 0.38}]

# The wider pmos row sets the centre: its left end leaves room for the gate
# stacks, the x stack and the vddi trunk.
set xc [expr {$plate_right + 11.5 + ($p_units_each * 2 + $row_dummies) * $p_pitch}]
set n_left [expr {$xc - ($n_units_each * 2 + $row_dummies) * $n_pitch}]
set n_right [expr {$xc + ($n_units_each * 2 + $row_dummies) * $n_pitch}]
set p_left [expr {$xc - ($p_units_each * 2 + $row_dummies) * $p_pitch}]
set p_right [expr {$xc + ($p_units_each * 2 + $row_dummies) * $p_pitch}]

# The pmos row lies level with the gap between the MIMs, so that each gate
# strap meets its own MIM's bottom plate. The nmos row lies below it.
set yp $y_mid
set n_half [expr {$n_w / 2}]
set p_half [expr {$p_w / 2}]
set n_gate_top [expr {$n_half + 2.00}]
set p_gate_top [expr {$p_half + 1.55}]

# nwell ring around the pmos row, ptap ring top side above the nmos row
set p_ring_top [expr {$yp + $p_gate_top + $ring_gap + $ring_w}]
set p_ring_bottom [expr {$yp - $p_gate_top - $ring_gap - $ring_w}]
set n_ring_top [expr {$p_ring_bottom - $row_gap - 0.5}]
set yn [expr {$n_ring_top - $ring_w - $ring_gap - $n_gate_top}]

# tap row below the nmos row, then Rf
set rf_pitch 4.0
set rf1_x [expr {$xc - $rf_pitch / 2}]
set rf2_x [expr {$xc + $rf_pitch / 2}]
set rf_half [expr {$input_rf_l / 2 + 0.43}]
set rf_contact [expr {$input_rf_l / 2 + 0.2 + 0.04}]
set tap_row_top [expr {$yn - $n_gate_top - $ring_gap}]
set rf_y [expr {$tap_row_top - $ring_w - $ring_gap - $rf_half}]
set n_ring_bottom [expr {$rf_y - $rf_contact - 3.0 - $ring_w}]

# trunks at the row ends, over the ring sides
lassign [ring_sides $n_left $n_right] n_ring_left n_ring_right
lassign [ring_sides $p_left $p_right] p_ring_left p_ring_right

set riser_half [expr {$drain_riser_w / 2}]
set gaps [list [list [expr {$rf1_x - $riser_half - 0.4}] [expr {$rf2_x + $riser_half + 0.4}]]]

# ------------------------------------------------------------------------------
# Transistor rows
# ------------------------------------------------------------------------------
set n_edges [mos_row [dict create top $cell prefix input_nmos kind sg13_lv_nmos \
    w $n_w l $input_nmos_l order [centroid_order $n_units_each] x $xc y $yn \
    nets {A y1 B y2 supply vss} tracks $n_tracks gate_style wall gaps $gaps \
    currents {A xin.xmn1 B xin.xmn2 supply xin.xmn1,xin.xmn2} \
    {*}[plate_span $n_ring_left $n_ring_right]]]
set p_edges [mos_row [dict create top $cell prefix input_pmos kind sg13_lv_pmos \
    w $p_w l $input_pmos_l order [centroid_order $p_units_each] x $xc y $yp \
    nets {A y1 B y2 supply vddi} tracks $p_tracks gate_style split gaps $gaps \
    currents {A xin.xmp1 B xin.xmp2 supply xin.xmp1,xin.xmp2} \
    {*}[plate_span $p_ring_left $p_ring_right]]]

# ------------------------------------------------------------------------------
# Wells and tap rings
# ------------------------------------------------------------------------------
rings $n_ring_left $n_ring_right $n_ring_bottom $n_ring_top $tap_row_top \
    $p_ring_left $p_ring_right $p_ring_bottom $p_ring_top

# ------------------------------------------------------------------------------
# Supplies: trunks at both row ends and a strap over each ring's outer side
# ------------------------------------------------------------------------------
set vss_y [expr {$n_ring_bottom + $ring_w / 2}]
set vddi_y [expr {$p_ring_top - $ring_w / 2}]
lassign [supply_frame input_vss $n_ring_left $n_ring_right $yn [dict get $n_edges band_high] $vss_y xin.xmn1,xin.xmn2] vss_x1 vss_x2
lassign [supply_frame input_vddi $p_ring_left $p_ring_right $yp [dict get $p_edges band_high] $vddi_y xin.xmp1,xin.xmp2] vddi_x1
pin_entry input vss $vss_x1 $vss_y xin.xmn1,xin.xmn2
pin_entry input vddi $vddi_x1 $vddi_y xin.xmp1,xin.xmp2

# ------------------------------------------------------------------------------
# Feedback resistors, x ends up, and the drain risers
# ------------------------------------------------------------------------------
# Each riser carries its inverter's drain current from the pmos track to the
# nmos track and takes the y end of its Rf at the bottom.
place input_rf_rppd $rf1_x $rf_y
place input_rf_rppd $rf2_x $rf_y
set n_strap_low [dict get $n_edges strap_low]
foreach rf_x [list $rf1_x $rf2_x] net {y1 y2} {
    set y_top [expr {$rf_y + $rf_contact}]
    resistor_tab $rf_x $y_top 1 1.4 [expr {$yn - $n_strap_low - $y_top}]

    set y_stack [expr {$rf_y - $rf_contact - 1.5}]
    resistor_tab $rf_x [expr {$rf_y - $rf_contact}] -1 1.4 2.1
    stack [expr {$rf_x - 0.6}] [expr {$y_stack - 0.6}] [expr {$rf_x + 0.6}] [expr {$y_stack + 0.6}] 2 4
    set ptrack [dict get $p_tracks $net]
    rect m4 [expr {$rf_x - $riser_half}] [expr {$y_stack - 0.7}] [expr {$rf_x + $riser_half}] [expr {$yp + [lindex $ptrack 1]}]
    riser_via $rf_x $yn [dict get $n_tracks $net]
    riser_via $rf_x $yp $ptrack
}

# The pmos drain current of each inverter runs down its riser to the nmos
foreach rf_x [list $rf1_x $rf2_x] net {y1 y2} device {A B} index {1 2} {
    set n_order [centroid_order $n_units_each]
    set p_order [centroid_order $p_units_each]
    drain_paths input_nmos $net $n_order $device xin.xmn$index $xc $n_pitch $yn [dict get $n_tracks $net] $rf_x
    drain_paths input_pmos $net $p_order $device xin.xmp$index $xc $p_pitch $yp [dict get $p_tracks $net] $rf_x
    riser_path input_riser_$net $rf_x [expr {($n_ring_top + $p_ring_bottom) / 2}] xin.xmp$index
}

# ------------------------------------------------------------------------------
# Dummy resistors beside Rf1 and Rf2
# ------------------------------------------------------------------------------
# Both ends of a dummy reach the ring's bottom side by a Metal1 strip on its
# outer side, to keep vss metal away from node x.
foreach {dummy_x side} [list [expr {$rf1_x - $rf_pitch}] -1 [expr {$rf2_x + $rf_pitch}] 1] {
    place input_rf_rppd $dummy_x $rf_y
    set strip_x [expr {$dummy_x + $side * 1.6}]
    rect m1 [expr {$strip_x - 0.3}] [expr {$n_ring_bottom + 0.1}] [expr {$strip_x + 0.3}] [expr {$rf_y + $rf_contact + 0.145}]
    foreach end {1 -1} {
        set y_end [expr {$rf_y + $end * $rf_contact}]
        rect m1 [expr {min($dummy_x, $strip_x)}] [expr {$y_end - 0.145}] [expr {max($dummy_x, $strip_x)}] [expr {$y_end + 0.145}]
    }
}

# ------------------------------------------------------------------------------
# Node x: MIM top plates, nmos gates, Rf
# ------------------------------------------------------------------------------
# TopMetal1 joins both top plates in the gap and runs over the supply trunks
# to a spine that falls to the nmos row's left end. Two TopMetal1 fingers from the spine lie
# along the gate walls, which they join through a TopVia1 row over the whole
# length.
place input_mim $mim_x $mim2_y
place input_mim $mim_x $mim1_y
set spine_x1 [expr {$n_left - 4.0}]
set spine_x2 [expr {$n_left - 1.0}]
rect m6 [expr {$mim_x + $top_plate_half - 4.0}] [expr {$y_mid - 2.6}] $spine_x2 [expr {$y_mid + 2.6}]
set wall_x1 [expr {[dict get $n_edges g_first] - 0.15}]
set wall_x2 [expr {[dict get $n_edges g_last] + 0.15}]
set wall_low [expr {[dict get $n_edges strap_low] + 0.5}]
set wall_high [dict get $n_edges strap_high]
foreach sign {1 -1} {
    set y1 [expr {$yn + $sign * ($wall_low + 0.05)}]
    set y2 [expr {$yn + $sign * ($wall_high - 0.05)}]
    via_row 5 [expr {$wall_x1 + 0.05}] [expr {min($y1, $y2)}] [expr {$wall_x2 - 0.05}] [expr {max($y1, $y2)}]
    set y3 [expr {$yn + $sign * ($wall_low - 0.35)}]
    set y4 [expr {$yn + $sign * ($wall_high + 0.35)}]
    rect m6 $spine_x1 [expr {min($y3, $y4)}] [expr {$wall_x2 + 0.4}] [expr {max($y3, $y4)}]
}
rect m6 $spine_x1 [expr {$yn - $wall_high - 0.35}] $spine_x2 [expr {$y_mid + 2.6}]

# Metal1 shield on vddi under both plates, between g1 and g2 and the
# substrate, joined to the n-well ring's left side
shield 4.6 0.6 [expr {$plate_right - 0.6}] [expr {2 * $plate + 0.6}]
rect m1 [expr {$plate_right - 1.0}] [expr {$yp - 0.5}] [expr {$p_ring_left + 0.4}] [expr {$yp + 0.5}]

# ------------------------------------------------------------------------------
# Gate nodes g1 and g2: MIM bottom plates to the pmos gate straps
# ------------------------------------------------------------------------------
# Each strap meets its own plate's edge, where a via array drops from the
# bottom plate's Metal5 to the strap's Metal2 and Metal3.
set p_strap_low [dict get $p_edges strap_low]
set p_strap_high [dict get $p_edges strap_high]
set g_stack_x [expr {$plate_right + 2.0}]
foreach sign {1 -1} {
    set g_y [expr {$yp + $sign * ($p_strap_low + $p_strap_high) / 2}]
    set stack_y [expr {$g_y + $sign * 0.7}]
    rect m5 [expr {$plate_right - 1.0}] [expr {$stack_y - 1.56}] [expr {$g_stack_x + 1.56}] [expr {$stack_y + 1.56}]
    stack [expr {$g_stack_x - 1.5}] [expr {$stack_y - 1.5}] [expr {$g_stack_x + 1.5}] [expr {$stack_y + 1.5}] 2 5
    set y1 [expr {$yp + $sign * $p_strap_low}]
    set y2 [expr {$yp + $sign * $p_strap_high}]
    rect m2 [expr {$g_stack_x - 1.5}] [expr {min($y1, $y2)}] [expr {$p_left - 0.3}] [expr {max($y1, $y2)}]
}

# ------------------------------------------------------------------------------
# Bias resistors and vbp
# ------------------------------------------------------------------------------
set rb_x 1.5
set rb_contact [expr {$input_rb_l / 2 + 0.24}]
place input_rb_rhigh $rb_x $mim1_y
place input_rb_rhigh $rb_x $mim2_y
foreach {y_end y_plate} [list [expr {$mim1_y + $rb_contact}] $mim1_y [expr {$mim2_y - $rb_contact}] $mim2_y] {
    rect m2 [expr {$rb_x - 0.25}] [expr {$y_end - 0.25}] 3.6 [expr {$y_end + 0.25}]
    stack 3.3 [expr {$y_end - 0.3}] 3.9 [expr {$y_end + 0.3}] 2 5
    rect m5 3.24 [expr {$y_end - 0.36}] 5.0 [expr {$y_end + 0.36}]
}
rect m2 [expr {$rb_x - 0.25}] [expr {$mim2_y + $rb_contact - 0.2}] [expr {$rb_x + 0.25}] [expr {$mim1_y - $rb_contact + 0.2}]
stack [expr {$rb_x - 0.5}] [expr {$y_mid - 1.0}] [expr {$rb_x + 0.5}] [expr {$y_mid + 1.0}] 2 5

# ------------------------------------------------------------------------------
# y1 and y2: nmos tracks out to Metal5 pads at the right edge
# ------------------------------------------------------------------------------
set pad_x1 [expr {$vss_x2 + 1.0}]
set pad_x2 [expr {$pad_x1 + 2.0}]
foreach net {y1 y2} {
    lassign [dict get $n_tracks $net] low high
    rect m3 $n_right [expr {$yn + $low}] $pad_x2 [expr {$yn + $high}]
    stack [expr {$pad_x1 + 0.1}] [expr {$yn + $low + 0.06}] [expr {$pad_x2 - 0.1}] [expr {$yn + $high - 0.06}] 3 5
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
pin x m6 [expr {$mim_x + $top_plate_half - 3.0}] [expr {$y_mid - 1.0}] [expr {$mim_x + $top_plate_half - 1.0}] [expr {$y_mid + 1.0}]
foreach net {y1 y2} {
    lassign [dict get $n_tracks $net] low high
    pin $net m5 [expr {$pad_x1 + 0.1}] [expr {$yn + $low + 0.1}] [expr {$pad_x2 - 0.1}] [expr {$yn + $high - 0.1}]
}
pin vbp m5 [expr {$rb_x - 0.5}] [expr {$y_mid - 1.0}] [expr {$rb_x + 0.5}] [expr {$y_mid + 1.0}]
pin vddi m5 [expr {$xc - 2.0}] [expr {$vddi_y - 1.0}] [expr {$xc + 2.0}] [expr {$vddi_y + 1.0}]
pin vss m5 [expr {$xc - 2.0}] [expr {$vss_y - 1.0}] [expr {$xc + 2.0}] [expr {$vss_y + 1.0}]

gds write $out_dir/pail_input.magic.gds

# ==============================================================================
# pail_combiner
# ==============================================================================
# Transistor rows on the left, each in its own ring like the input stage's,
# Rz below the nmos row and the MIM on the right. y1 enters on the left to
# the nmos gate bar, y2 crosses the rows on TopMetal1 between them to the
# MIM top plate, and the bottom plate reaches the pmos gate bar on Metal2.

set cell pail_combiner
file delete $out_dir/$cell.paths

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
set n_pitch [expr {$combiner_nmos_l + 0.38}]
set p_pitch [expr {$combiner_pmos_l + 0.38}]
set n_half [expr {$n_w / 2}]
set p_half [expr {$p_w / 2}]
set n_gate_top [expr {$n_half + 0.70}]
set p_gate_top [expr {$p_half + 0.70}]

set xc [expr {12.0 + ($p_units + $row_dummies) * $p_pitch}]
set n_left [expr {$xc - ($n_units + $row_dummies) * $n_pitch}]
set n_right [expr {$xc + ($n_units + $row_dummies) * $n_pitch}]
set p_left [expr {$xc - ($p_units + $row_dummies) * $p_pitch}]
set p_right [expr {$xc + ($p_units + $row_dummies) * $p_pitch}]

set yn $y_mid
set n_ring_top [expr {$yn + $n_gate_top + $ring_gap + $ring_w}]
set p_ring_bottom [expr {$n_ring_top + $row_gap + 0.5}]
set yp [expr {$p_ring_bottom + $ring_w + $ring_gap + $p_gate_top}]
set p_ring_top [expr {$yp + $p_gate_top + $ring_gap + $ring_w}]
set y2_y [expr {($n_ring_top + $p_ring_bottom) / 2}]

set rz_half [expr {$combiner_rz_l / 2 + 0.43}]
set rz_contact [expr {$combiner_rz_l / 2 + 0.24}]
set tap_row_top [expr {$yn - $n_gate_top - $ring_gap}]
set rz_y [expr {$tap_row_top - $ring_w - $ring_gap - $rz_half}]
set n_ring_bottom [expr {$rz_y - $rz_contact - 5.5 - $ring_w}]

lassign [ring_sides $n_left $n_right] n_ring_left n_ring_right
lassign [ring_sides $p_left $p_right] p_ring_left p_ring_right

set riser_half [expr {$drain_riser_w / 2}]
set gaps [list [list [expr {$xc - $riser_half - 0.4}] [expr {$xc + $riser_half + 0.4}]]]
set n_tracks [row_tracks {z}]
set p_tracks [row_tracks {z}]

# ------------------------------------------------------------------------------
# Transistor rows
# ------------------------------------------------------------------------------
set n_edges [mos_row [dict create top $cell prefix combiner_nmos kind sg13_lv_nmos \
    w $n_w l $combiner_nmos_l order [lrepeat $n_units A] x $xc y $yn \
    nets {A z supply vss} tracks $n_tracks gate_style shared gaps $gaps \
    currents {A xcomb.xmn supply xcomb.xmn} \
    {*}[plate_span $n_ring_left $n_ring_right]]]
set p_edges [mos_row [dict create top $cell prefix combiner_pmos kind sg13_lv_pmos \
    w $p_w l $combiner_pmos_l order [lrepeat $p_units A] x $xc y $yp \
    nets {A z supply vddi} tracks $p_tracks gate_style shared gaps $gaps \
    currents {A xcomb.xmp supply xcomb.xmp} \
    {*}[plate_span $p_ring_left $p_ring_right]]]

# ------------------------------------------------------------------------------
# Wells, tap rings and supplies
# ------------------------------------------------------------------------------
rings $n_ring_left $n_ring_right $n_ring_bottom $n_ring_top $tap_row_top \
    $p_ring_left $p_ring_right $p_ring_bottom $p_ring_top

set vss_y [expr {$n_ring_bottom + $ring_w / 2}]
set vddi_y [expr {$p_ring_top - $ring_w / 2}]
lassign [supply_frame combiner_vss $n_ring_left $n_ring_right $yn [dict get $n_edges band_high] $vss_y xcomb.xmn] vss_x1
lassign [supply_frame combiner_vddi $p_ring_left $p_ring_right $yp [dict get $p_edges band_high] $vddi_y xcomb.xmp] vddi_x1 vddi_x2
pin_entry combiner vss $vss_x1 $vss_y xcomb.xmn
pin_entry combiner vddi $vddi_x1 $vddi_y xcomb.xmp

# ------------------------------------------------------------------------------
# Node z: drain riser from Rz to the pmos track, port pad between the rows
# ------------------------------------------------------------------------------
# Rz is three parallel units of 2.3 squares, so that its value follows the
# sheet and not the contact heads, with a dummy on each side whose heads
# reach the ring's side on Metal1. Metal2 bars join the active heads.
set rz_head [expr {$combiner_rz_w / 2 - 0.07}]
set rz_first [expr {$xc - ($combiner_rz_units - 1) * $combiner_rz_pitch / 2}]
set rz_last [expr {$xc + ($combiner_rz_units - 1) * $combiner_rz_pitch / 2}]
for {set k -1} {$k <= $combiner_rz_units} {incr k} {
    place combiner_rz_rppd [expr {$rz_first + $k * $combiner_rz_pitch}] $rz_y
}
foreach sign {1 -1} {
    set y_head [expr {$rz_y + $sign * $rz_contact}]
    rect m2 [expr {$rz_first - $rz_head}] [expr {$y_head - 0.185}] [expr {$rz_last + $rz_head}] [expr {$y_head + 0.185}]
}
foreach dummy_x [list [expr {$rz_first - $combiner_rz_pitch}] [expr {$rz_last + $combiner_rz_pitch}]] \
        ring_x [list [expr {$n_ring_left + 0.4}] [expr {$n_ring_right + 0.4}]] {
    set edge [expr {$dummy_x < $xc ? $dummy_x - $rz_head - 0.4 : $dummy_x + $rz_head + 0.4}]
    rect m1 [expr {min($ring_x, $edge)}] [expr {$rz_y - $rz_contact - 0.145}] [expr {max($ring_x, $edge)}] [expr {$rz_y + $rz_contact + 0.145}]
    foreach sign {1 -1} {
        set y_head [expr {$rz_y + $sign * $rz_contact}]
        rect m1 [expr {min($dummy_x, $edge)}] [expr {$y_head - 0.145}] [expr {max($dummy_x, $edge)}] [expr {$y_head + 0.145}]
    }
}
set y_top [expr {$rz_y + $rz_contact}]
set y_stack [expr {$y_top + 1.5}]
resistor_tab $xc $y_top 1 1.4 2.1
stack [expr {$xc - 0.6}] [expr {$y_stack - 0.6}] [expr {$xc + 0.6}] [expr {$y_stack + 0.6}] 2 4
set ptrack [dict get $p_tracks z]
rect m4 [expr {$xc - $riser_half}] [expr {$y_stack - 0.7}] [expr {$xc + $riser_half}] [expr {$yp + [lindex $ptrack 1]}]
riser_via $xc $yn [dict get $n_tracks z]
riser_via $xc $yp $ptrack
drain_paths combiner_nmos z [lrepeat $n_units A] A xcomb.xmn $xc $n_pitch $yn [dict get $n_tracks z] $xc
drain_paths combiner_pmos z [lrepeat $p_units A] A xcomb.xmp $xc $p_pitch $yp $ptrack $xc
riser_path combiner_riser_z $xc [expr {$y2_y + 1.5}] xcomb.xmp
set z_pad_y [expr {$yn + $n_half + 1.4}]
via 4 [expr {$xc - 0.9}] [expr {$z_pad_y - 0.9}] [expr {$xc + 0.9}] [expr {$z_pad_y + 0.9}]

# ------------------------------------------------------------------------------
# vzr: lower end of Rz up to a Metal5 pad
# ------------------------------------------------------------------------------
set y_bottom [expr {$rz_y - $rz_contact}]
set vzr_y [expr {$y_bottom - 2.2}]
resistor_tab $xc $y_bottom -1 1.4 2.9
stack [expr {$xc - 0.6}] [expr {$vzr_y - 0.6}] [expr {$xc + 0.6}] [expr {$vzr_y + 0.6}] 2 5

# ------------------------------------------------------------------------------
# Node y1: Metal5 pad at the left edge, Metal2 to the nmos gate bar
# ------------------------------------------------------------------------------
set y1_bar_x1 [expr {$n_left - 1.45}]
set y1_bar_x2 [expr {$n_left - 0.45}]
gate_bar $y1_bar_x1 $y1_bar_x2 $yn $n_edges
rect m2 1.0 [expr {$yn - 0.6}] $y1_bar_x2 [expr {$yn + 0.6}]
stack 0.6 [expr {$yn - 0.9}] 2.4 [expr {$yn + 0.9}] 2 5

# ------------------------------------------------------------------------------
# Node y2: TopMetal1 between the rows to the MIM top plate
# ------------------------------------------------------------------------------
set plate [expr {$combiner_mim_w + 1.2}]
set plate_left [expr {$vddi_x2 + 3.0}]
set plate_right [expr {$plate_left + $plate}]
set mim_x [expr {$plate_left + $plate / 2}]
place combiner_mim $mim_x $y2_y
rect m6 0.0 [expr {$y2_y - 1.0}] [expr {$plate_left + 3.0}] [expr {$y2_y + 1.0}]

# Metal1 shield on vddi under the plate, between gp and the substrate, joined
# to the n-well ring's right side
set shield_low [expr {$y2_y - $plate / 2 + 0.6}]
set shield_high [expr {$y2_y + $plate / 2 - 0.6}]
shield [expr {$plate_left + 0.6}] $shield_low [expr {$plate_right - 0.6}] $shield_high
rect m1 [expr {$p_ring_right + 0.4}] [expr {$yp + 1.2}] [expr {$plate_left + 1.0}] [expr {$yp + 2.2}]

# ------------------------------------------------------------------------------
# Node gp: MIM bottom plate to the pmos gate bar and the bias resistor
# ------------------------------------------------------------------------------
set gp_bar_x1 [expr {$p_right + 0.45}]
set gp_bar_x2 [expr {$p_right + 1.45}]
gate_bar $gp_bar_x1 $gp_bar_x2 $yp $p_edges
set gp_x [expr {$plate_left + 1.5}]
rect m2 $gp_bar_x1 [expr {$yp - 0.6}] $gp_x [expr {$yp + 0.6}]
stack [expr {$gp_x - 1.0}] [expr {$yp - 1.0}] [expr {$gp_x + 1.0}] [expr {$yp + 1.0}] 2 5

set rb_x [expr {$plate_right + 2.5}]
set rb_contact [expr {$combiner_rb_l / 2 + 0.24}]
set rb_top [expr {$y2_y + $rb_contact}]
place combiner_rb_rhigh $rb_x $y2_y
rect m2 [expr {$plate_right + 0.4}] [expr {$rb_top - 0.25}] [expr {$rb_x + 0.25}] [expr {$rb_top + 0.25}]
stack [expr {$plate_right + 0.1}] [expr {$rb_top - 0.3}] [expr {$plate_right + 0.7}] [expr {$rb_top + 0.3}] 2 5
rect m5 [expr {$plate_right - 1.0}] [expr {$rb_top - 0.36}] [expr {$plate_right + 0.76}] [expr {$rb_top + 0.36}]
set rb_bottom [expr {$y2_y - $rb_contact}]
rect m2 [expr {$rb_x - 0.25}] [expr {$rb_bottom - 1.6}] [expr {$rb_x + 0.25}] [expr {$rb_bottom + 0.2}]
stack [expr {$rb_x - 0.5}] [expr {$rb_bottom - 2.1}] [expr {$rb_x + 0.5}] [expr {$rb_bottom - 1.1}] 2 5

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
pin y1 m5 0.7 [expr {$yn - 0.8}] 2.3 [expr {$yn + 0.8}]
pin y2 m6 0.1 [expr {$y2_y - 0.9}] 1.9 [expr {$y2_y + 0.9}]
pin z m5 [expr {$xc - 0.8}] [expr {$z_pad_y - 0.8}] [expr {$xc + 0.8}] [expr {$z_pad_y + 0.8}]
pin vbc m5 [expr {$rb_x - 0.5}] [expr {$rb_bottom - 2.1}] [expr {$rb_x + 0.5}] [expr {$rb_bottom - 1.1}]
pin vzr m5 [expr {$xc - 0.6}] [expr {$vzr_y - 0.6}] [expr {$xc + 0.6}] [expr {$vzr_y + 0.6}]
pin vddi m5 [expr {$xc - 2.0}] [expr {$vddi_y - 1.0}] [expr {$xc + 2.0}] [expr {$vddi_y + 1.0}]
pin vss m5 [expr {$xc - 2.0}] [expr {$vss_y - 1.0}] [expr {$xc + 2.0}] [expr {$vss_y + 1.0}]

gds write $out_dir/pail_combiner.magic.gds

quit -noprompt
