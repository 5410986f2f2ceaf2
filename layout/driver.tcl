# ==============================================================================
# driver.tcl: PAIL output driver and gain step layout
# ==============================================================================

# ------------------------------------------------------------------------------
# Device sizes (um), as in the schematic
# ------------------------------------------------------------------------------
set follower_w     100.0
set follower_l     0.2
set follower_ng    20
set sink_w         200.0
set sink_l         0.5
set sink_ng        50
set step_w         900.0
set step_l         0.3
set step_ng        90
set coupling_w     60.0
set bias_r_w       0.5
set bias_r_l       18.0
set step_r_w       26.0
set step_r_l       1.8
set gate_r_w       0.5
set gate_r_l       9.5
set off_w          1.0
set buffer_l       0.13
set buffer_n1_w    1.0
set buffer_p1_w    2.0
set buffer_n2_w    2.0
set buffer_p2_w    4.0

source layout/devices.tcl

# The follower's drain and the sink's drain carry the whole output current,
# 4 mA at ff_cold, so their tracks and risers are wider than the core's.
set track_w        2.0
set drain_riser_w  3.0

set cell pail_driver
file delete $out_dir/$cell.paths

# ==============================================================================
# Floorplan
# ==============================================================================
# XCcpl on the left, then a column with XRbias and XMoff, then one p+ ring
# with three nmos rows: the gain-step switch at the bottom, the sink, and the
# follower above the sink's left half. XRstep lies under the ring, XRgate and
# the gain_low buffer beside its right side.

set step_units     [expr {$step_ng / 2}]
set sink_units     [expr {$sink_ng / 2}]
set follower_units [expr {$follower_ng / 2}]
set step_pitch     [expr {$step_l + 0.38}]
set sink_pitch     [expr {$sink_l + 0.38}]
set follower_pitch [expr {$follower_l + 0.38}]
set step_half      [expr {$step_w / $step_ng / 2}]
set sink_half      [expr {$sink_w / $sink_ng / 2}]
set follower_half  [expr {$follower_w / $follower_ng / 2}]

set ring_left 72.0
set ring_bottom 0.0
set row_left [expr {$ring_left + 3.4}]

set step_x     [expr {$row_left + ($step_units + $row_dummies) * $step_pitch}]
set sink_x     [expr {$row_left + ($sink_units + $row_dummies) * $sink_pitch}]
set follower_x $sink_x
set step_right [expr {$step_x + ($step_units + $row_dummies) * $step_pitch}]
set sink_right [expr {$sink_x + ($sink_units + $row_dummies) * $sink_pitch}]
set follower_left  [expr {$follower_x - ($follower_units + $row_dummies) * $follower_pitch}]
set follower_right [expr {$follower_x + ($follower_units + $row_dummies) * $follower_pitch}]
set ring_right [expr {$step_right + 3.4}]

# rows, with a tap row between each pair
set step_y     [expr {$ring_bottom + $ring_w + $ring_gap + $step_half + 0.70}]
set tap1_low   [expr {$step_y + $step_half + 0.70 + $ring_gap}]
set tap1_high  [expr {$tap1_low + $ring_w}]
set sink_y     [expr {$tap1_high + $ring_gap + $sink_half + 0.70}]
set tap2_low   [expr {$sink_y + $sink_half + 0.70 + $ring_gap}]
set tap2_high  [expr {$tap2_low + $ring_w}]
set follower_y [expr {$tap2_high + $ring_gap + $follower_half + 0.70}]
set ring_top   [expr {$follower_y + $follower_half + 0.70 + $ring_gap + $ring_w}]

# risers: out from the sink to the follower's lower band, vddf up from the
# follower, step_s down from the switch to XRstep
set riser_half  [expr {$drain_riser_w / 2}]
set out_x       [expr {$follower_left - 0.8}]
set vddf_x      $follower_x
set step_s_x    82.0
proc gap_at {x} {
    set half [expr {$::drain_riser_w / 2 + 0.4}]
    return [list [expr {$x - $half}] [expr {$x + $half}]]
}

set tracks [row_tracks {net}]
set track [dict get $tracks net]

# ==============================================================================
# Transistor rows
# ==============================================================================

set step_edges [mos_row [dict create top $cell prefix driver_step kind sg13_lv_nmos \
    w [expr {2 * $step_half}] l $step_l order [lrepeat $step_units A] x $step_x y $step_y \
    nets {A step_s supply vzr} tracks [dict create step_s $track] gate_style shared \
    gaps [list [gap_at $step_s_x]] currents {A xdrv.xmstep supply xdrv.xmstep} \
    plate_x1 [expr {$row_left - 1.0}] plate_x2 [expr {$step_right + 1.0}]]]
set sink_edges [mos_row [dict create top $cell prefix driver_sink kind sg13_lv_nmos \
    w [expr {2 * $sink_half}] l $sink_l order [lrepeat $sink_units A] x $sink_x y $sink_y \
    nets {A out supply vss} tracks [dict create out $track] gate_style shared \
    gaps [list [gap_at $out_x]] currents {A xdrv.xmsink supply xdrv.xmsink} \
    plate_x1 [expr {$row_left - 1.0}] plate_x2 [expr {$sink_right + 1.0}]]]
set follower_edges [mos_row [dict create top $cell prefix driver_follower kind sg13_lv_nmos \
    w [expr {2 * $follower_half}] l $follower_l order [lrepeat $follower_units A] \
    x $follower_x y $follower_y nets {A vddf supply out} tracks [dict create vddf $track] \
    gate_style shared gaps [list [gap_at $vddf_x]] currents {A xdrv.xmfol supply xdrv.xmfol} \
    plate_x1 [expr {$out_x - $riser_half - 1.0}] plate_x2 [expr {$follower_right + 3.0}]]]

# ------------------------------------------------------------------------------
# Ring and tap rows, tied to the vss strap over the lower tap row
# ------------------------------------------------------------------------------
tap_ring p $ring_left $ring_bottom [expr {$ring_right + $ring_w}] $ring_top
tap_margin $ring_left $ring_bottom [expr {$ring_right + $ring_w}] $ring_top
tap p $ring_left $tap1_low [expr {$ring_right + $ring_w}] $tap1_high
tap p $ring_left $tap2_low [expr {$ring_right + $ring_w}] $tap2_high

# The strap runs up into the sink's plate, so the sink's current falls
# straight into it along the whole row.
set vss_y [expr {($tap1_low + $tap1_high) / 2}]
set vss_low [expr {$vss_y - $strap_w / 2}]
set vss_high [expr {$sink_y - [dict get $sink_edges band_high]}]
rect m5 $ring_left $vss_low [expr {$ring_right + $ring_w}] $vss_high
ring_strap $ring_left [expr {$ring_right + $ring_w}] $vss_y

# ==============================================================================
# Node out: sink drain riser into the follower's lower band, pin on TopMetal1
# ==============================================================================

set out_top [expr {$follower_y - [dict get $follower_edges band_high] + 1.0}]
rect m4 [expr {$out_x - $riser_half}] [expr {$sink_y + [lindex $track 0] + 0.06}] [expr {$out_x + $riser_half}] $out_top
riser_via $out_x $sink_y $track
drain_paths driver_sink out [lrepeat $sink_units A] A xdrv.xmsink $sink_x $sink_pitch $sink_y $track $out_x
riser_path driver_riser_out $out_x [expr {($tap2_low + $tap2_high) / 2}] xdrv.xmsink

set out_pad_x1 [expr {$follower_x - 2.5}]
set out_pad_x2 [expr {$follower_x + 2.5}]
set out_pad_y1 [expr {$follower_y - 2.5}]
set out_pad_y2 [expr {$follower_y + 2.5}]
via 5 $out_pad_x1 $out_pad_y1 $out_pad_x2 $out_pad_y2

# ==============================================================================
# Node vddf: follower drain riser up to a strap above the ring
# ==============================================================================

set vddf_y [expr {$ring_top + 3.0}]
set vddf_half 2.0
rect m4 [expr {$vddf_x - $riser_half}] [expr {$follower_y + [lindex $track 0] + 0.06}] [expr {$vddf_x + $riser_half}] [expr {$vddf_y + 1.0}]
riser_via $vddf_x $follower_y $track
via 4 [expr {$vddf_x - $riser_half + 0.1}] [expr {$vddf_y - 1.0}] [expr {$vddf_x + $riser_half - 0.1}] [expr {$vddf_y + 1.0}]
set vddf_x1 [expr {$vddf_x - 10.0}]
set vddf_x2 [expr {$vddf_x + 10.0}]
rect m5 $vddf_x1 [expr {$vddf_y - $vddf_half}] $vddf_x2 [expr {$vddf_y + $vddf_half}]
drain_paths driver_follower vddf [lrepeat $follower_units A] A xdrv.xmfol $follower_x $follower_pitch $follower_y $track $vddf_x
riser_path driver_riser_vddf $vddf_x [expr {$ring_top + 0.5}] xdrv.xmfol
current_path driver_vddf_via Via4 [expr {$vddf_x - $riser_half}] [expr {$vddf_y - 1.1}] [expr {$vddf_x + $riser_half}] [expr {$vddf_y + 1.1}] - xdrv.xmfol 1.0

# ==============================================================================
# Follower gate: bar at the row's left end, Metal2 out of the ring to XCcpl
# ==============================================================================

set coupling_plate [expr {$coupling_w + 1.2}]
set mim_x [expr {$coupling_plate / 2}]
set mim_y 20.0
mim driver_mim $coupling_w $coupling_w
resistor driver_rbias_rhigh rhigh $bias_r_w $bias_r_l
resistor driver_rstep_rppd rppd $step_r_w $step_r_l
resistor driver_rgate_rppd rppd $gate_r_w $gate_r_l
small_mos driver_off sg13_lv_nmos $off_w $buffer_l 1
small_mos driver_buffer_n1 sg13_lv_nmos $buffer_n1_w $buffer_l 1
small_mos driver_buffer_p1 sg13_lv_pmos $buffer_p1_w $buffer_l -1
small_mos driver_buffer_n2 sg13_lv_nmos $buffer_n2_w $buffer_l 1
small_mos driver_buffer_p2 sg13_lv_pmos $buffer_p2_w $buffer_l -1
load $cell

place driver_mim $mim_x $mim_y

set gate_bar_x1 [expr {$follower_left - 1.45}]
set gate_bar_x2 [expr {$follower_left - 0.45}]
gate_bar $gate_bar_x1 $gate_bar_x2 $follower_y $follower_edges
set gate_route_low [expr {$follower_y - 0.6}]
set gate_route_high [expr {$follower_y + 0.6}]
set column_x 66.0
rect m2 [expr {$column_x - 0.5}] $gate_route_low $gate_bar_x2 $gate_route_high
stack 67.2 [expr {$follower_y - 0.5}] 68.6 [expr {$follower_y + 0.5}] 2 5
rect m5 [expr {$coupling_plate - 1.0}] [expr {$follower_y - 1.0}] 69.0 [expr {$follower_y + 1.0}]

# ------------------------------------------------------------------------------
# XRbias from vbg below to the gate route
# ------------------------------------------------------------------------------
set bias_y [expr {$follower_y - $bias_r_l / 2 - 2.0}]
set bias_contact [expr {$bias_r_l / 2 + 0.24}]
place driver_rbias_rhigh $column_x $bias_y
resistor_tab $column_x [expr {$bias_y + $bias_contact}] 1 0.5 [expr {$gate_route_low - $bias_y - $bias_contact + 0.1}]
set vbg_y [expr {$bias_y - $bias_contact - 2.0}]
resistor_tab $column_x [expr {$bias_y - $bias_contact}] -1 0.5 1.5
stack [expr {$column_x - 0.5}] [expr {$vbg_y - 0.5}] [expr {$column_x + 0.5}] [expr {$vbg_y + 0.5}] 2 5

# ------------------------------------------------------------------------------
# XMoff: drain to the gate route, source to a tap joined to the ring
# ------------------------------------------------------------------------------
set off_x 69.2
set off_y [expr {$tap2_high + 2.2}]
place driver_off $off_x $off_y
drain_via $off_x $off_y
rect m2 [expr {$off_x + 0.10}] [expr {$off_y - 0.16}] [expr {$off_x + 0.41}] $gate_route_high
tap p [expr {$off_x - 1.0}] $tap2_low $ring_left $tap2_high
tap_margin [expr {$off_x - 1.0}] $tap2_low $ring_left $tap2_high
source_to $off_x $off_y $off_w $tap2_low
set pad_y [expr {$off_y + $off_w / 2 + 0.14}]
rect m1 67.5 $pad_y [expr {$off_x + 0.13}] [expr {$pad_y + 0.26}]
set pd_y [expr {$pad_y + 0.13}]
via 1 67.6 [expr {$pd_y - 0.1}] 67.8 [expr {$pd_y + 0.1}]
set pd_stack_y [expr {$pd_y - 1.2}]
rect m2 67.54 [expr {$pd_stack_y}] 67.86 [expr {$pd_y + 0.16}]
stack 67.1 [expr {$pd_stack_y - 0.9}] 68.3 [expr {$pd_stack_y + 0.3}] 2 5

# ==============================================================================
# Node z: XRstep under the ring, TopMetal1 to XCcpl's top plate
# ==============================================================================

set step_r_y -4.5
set step_r_contact [expr {$step_r_l / 2 + 0.24}]
place driver_rstep_rppd $step_s_x $step_r_y
set tab_top [expr {$step_r_y + $step_r_contact}]
resistor_tab $step_s_x $tab_top 1 2.8 2.0
stack [expr {$step_s_x - 1.3}] [expr {$tab_top + 0.6}] [expr {$step_s_x + 1.3}] [expr {$tab_top + 1.9}] 2 4
rect m4 [expr {$step_s_x - $riser_half}] [expr {$tab_top + 0.5}] [expr {$step_s_x + $riser_half}] [expr {$step_y + [lindex $track 1] - 0.06}]
riser_via $step_s_x $step_y $track

set tab_bottom [expr {$step_r_y - $step_r_contact}]
resistor_tab $step_s_x $tab_bottom -1 2.8 2.6
set z_y [expr {$tab_bottom - 1.8}]
stack [expr {$step_s_x - 1.3}] [expr {$z_y - 0.7}] [expr {$step_s_x + 1.3}] [expr {$z_y + 0.7}] 2 5
via 5 [expr {$step_s_x - 1.3}] [expr {$z_y - 0.7}] [expr {$step_s_x + 1.3}] [expr {$z_y + 0.7}]
rect m6 [expr {$coupling_plate - 3.0}] [expr {$z_y - 1.1}] [expr {$step_s_x + 1.7}] [expr {$z_y + 1.1}]

# ==============================================================================
# Gain-step gate: bar at the switch's right end, XRgate, gain_low buffer
# ==============================================================================

set step_bar_x1 [expr {$step_right + 0.45}]
set step_bar_x2 [expr {$step_right + 1.45}]
gate_bar $step_bar_x1 $step_bar_x2 $step_y $step_edges
set gate_r_x [expr {$ring_right + $ring_w + 3.0}]
set gate_r_contact [expr {$gate_r_l / 2 + 0.24}]
place driver_rgate_rppd $gate_r_x $step_y
rect m2 $step_bar_x1 [expr {$step_y - 0.6}] [expr {$gate_r_x + 0.25}] [expr {$step_y + 0.6}]
set gate_r_bottom [expr {$step_y - $gate_r_contact}]
resistor_tab $gate_r_x $gate_r_bottom 1 0.5 [expr {$step_y - $gate_r_bottom}]

# Two inverters; the first's output crosses to the second's gate on Metal2
# and the second's output returns to XRgate on Metal3.
set buffer_n_y [expr {$vss_y + 2.0}]
set buffer_p_y [expr {$buffer_n_y + 4.5}]
set buffer_mid [expr {$buffer_n_y + 1.75}]
set inverter1_x [expr {$gate_r_x + 3.0}]
set inverter2_x [expr {$inverter1_x + 3.0}]
set vss_rail_low [expr {$vss_y - 0.4}]
set vss_rail_high [expr {$vss_y + 0.4}]
set vdd_y [expr {$buffer_p_y + 3.2}]

foreach x [list $inverter1_x $inverter2_x] n [list driver_buffer_n1 driver_buffer_n2] \
        p [list driver_buffer_p1 driver_buffer_p2] wn [list $buffer_n1_w $buffer_n2_w] \
        wp [list $buffer_p1_w $buffer_p2_w] {
    place $n $x $buffer_n_y
    place $p $x $buffer_p_y
    rect m1 [expr {$x - 0.13}] [expr {$buffer_n_y + $wn / 2 + 0.14}] [expr {$x + 0.13}] [expr {$buffer_p_y - $wp / 2 - 0.14}]
    drain_via $x $buffer_n_y
    drain_via $x $buffer_p_y
    rect m2 [expr {$x + 0.10}] [expr {$buffer_n_y - 0.16}] [expr {$x + 0.41}] [expr {$buffer_p_y + 0.16}]
    source_to $x $buffer_n_y $wn $vss_y
    source_to $x $buffer_p_y $wp $vdd_y
}
tap p [expr {$gate_r_x + 1.0}] $vss_rail_low [expr {$inverter2_x + 1.5}] $vss_rail_high
rect m1 $ring_right $vss_rail_low [expr {$gate_r_x + 1.0}] $vss_rail_high
set nwell_low [expr {$buffer_p_y - $buffer_p2_w / 2 - 0.6}]
rect nwell [expr {$inverter1_x - 2.0}] $nwell_low [expr {$inverter2_x + 2.0}] [expr {$vdd_y + 1.0}]
tap n [expr {$inverter1_x - 1.4}] [expr {$vdd_y - 0.4}] [expr {$inverter2_x + 1.4}] [expr {$vdd_y + 0.4}]
stack [expr {$inverter1_x - 1.4}] [expr {$vdd_y - 0.3}] [expr {$inverter2_x + 1.4}] [expr {$vdd_y + 0.3}] 1 5
rect m5 [expr {$inverter1_x - 1.6}] [expr {$vdd_y - 1.0}] [expr {$inverter2_x + 1.6}] [expr {$vdd_y + 1.0}]

# input gate tab of the first inverter, on the far side of the route below
set input_y [expr {$buffer_p_y - $buffer_p1_w / 2 - 0.6}]
rect m1 [expr {$inverter1_x - 1.4}] [expr {$input_y - 0.13}] [expr {$inverter1_x + 0.13}] [expr {$input_y + 0.13}]
via 1 [expr {$inverter1_x - 1.3}] [expr {$input_y - 0.1}] [expr {$inverter1_x - 1.1}] [expr {$input_y + 0.1}]
set gain_y [expr {$input_y + 2.2}]
rect m2 [expr {$inverter1_x - 1.36}] [expr {$input_y - 0.16}] [expr {$inverter1_x - 1.04}] $gain_y
stack [expr {$inverter1_x - 2.0}] $gain_y [expr {$inverter1_x - 0.8}] [expr {$gain_y + 1.2}] 2 5

# first inverter's output to the second's gate tab
rect m1 [expr {$inverter2_x - 1.3}] [expr {$buffer_mid - 0.13}] [expr {$inverter2_x + 0.13}] [expr {$buffer_mid + 0.13}]
via 1 [expr {$inverter2_x - 1.2}] [expr {$buffer_mid - 0.1}] [expr {$inverter2_x - 1.0}] [expr {$buffer_mid + 0.1}]
rect m2 [expr {$inverter1_x + 0.10}] [expr {$buffer_mid - 0.16}] [expr {$inverter2_x - 0.94}] [expr {$buffer_mid + 0.16}]

# second inverter's output back to the top of XRgate
set gate_r_top [expr {$step_y + $gate_r_contact}]
set return_y [expr {$buffer_n_y - 0.9}]
resistor_tab $gate_r_x $gate_r_top 1 0.5 [expr {$return_y - $gate_r_top + 0.3}]
via 2 [expr {$gate_r_x - 0.1}] [expr {$return_y - 0.1}] [expr {$gate_r_x + 0.1}] [expr {$return_y + 0.1}]
via 2 [expr {$inverter2_x + 0.155}] [expr {$return_y - 0.1}] [expr {$inverter2_x + 0.355}] [expr {$return_y + 0.1}]
rect m2 [expr {$inverter2_x + 0.10}] [expr {$return_y - 0.16}] [expr {$inverter2_x + 0.41}] $buffer_n_y
rect m3 [expr {$gate_r_x - 0.2}] [expr {$return_y - 0.2}] [expr {$inverter2_x + 0.45}] [expr {$return_y + 0.2}]

# ==============================================================================
# vbs: sink gate bar at the row's right end
# ==============================================================================

set vbs_bar_x1 [expr {$sink_right + 0.45}]
set vbs_bar_x2 [expr {$sink_right + 1.45}]
gate_bar $vbs_bar_x1 $vbs_bar_x2 $sink_y $sink_edges
set vbs_x [expr {$sink_right + 4.0}]
rect m2 $vbs_bar_x1 [expr {$sink_y - 0.6}] [expr {$vbs_x + 0.7}] [expr {$sink_y + 0.6}]
stack [expr {$vbs_x - 0.7}] [expr {$sink_y - 0.7}] [expr {$vbs_x + 0.7}] [expr {$sink_y + 0.7}] 2 5

# ==============================================================================
# Pin entries and ports
# ==============================================================================

current_path driver_pin_vss Metal5 [expr {$ring_left + 0.5}] [expr {$vss_low - 0.01}] [expr {$ring_left + 0.7}] [expr {$vss_high + 0.01}] x xdrv.xmsink 1.0
current_path driver_pin_vdd Metal5 [expr {$inverter1_x - 1.1}] [expr {$vdd_y - 1.01}] [expr {$inverter1_x - 0.9}] [expr {$vdd_y + 1.01}] x xdrv.xmbufp1,xdrv.xmbufp2 1.0
current_path driver_pin_vddf Metal5 [expr {$vddf_x1 + 0.5}] [expr {$vddf_y - $vddf_half - 0.01}] [expr {$vddf_x1 + 0.7}] [expr {$vddf_y + $vddf_half + 0.01}] x xdrv.xmfol 1.0

pin out m6 $out_pad_x1 $out_pad_y1 $out_pad_x2 $out_pad_y2
pin z m6 [expr {$mim_x - 1.0}] [expr {$mim_y - 1.0}] [expr {$mim_x + 1.0}] [expr {$mim_y + 1.0}]
pin vzr m5 [expr {$step_x - 1.0}] [expr {$step_y - 1.0}] [expr {$step_x + 1.0}] [expr {$step_y + 1.0}]
pin vbg m5 [expr {$column_x - 0.5}] [expr {$vbg_y - 0.5}] [expr {$column_x + 0.5}] [expr {$vbg_y + 0.5}]
pin vbs m5 [expr {$vbs_x - 0.7}] [expr {$sink_y - 0.7}] [expr {$vbs_x + 0.7}] [expr {$sink_y + 0.7}]
pin power_down m5 67.1 [expr {$pd_stack_y - 0.9}] 68.3 [expr {$pd_stack_y + 0.3}]
pin gain_low m5 [expr {$inverter1_x - 2.0}] $gain_y [expr {$inverter1_x - 0.8}] [expr {$gain_y + 1.2}]
pin vddf m5 [expr {$vddf_x - 2.0}] [expr {$vddf_y - 1.0}] [expr {$vddf_x + 2.0}] [expr {$vddf_y + 1.0}]
pin vdd m5 [expr {$inverter1_x - 1.0}] [expr {$vdd_y - 0.5}] [expr {$inverter2_x + 1.0}] [expr {$vdd_y + 0.5}]
pin vss m5 [expr {$ring_left + 2.0}] [expr {$vss_low + 0.5}] [expr {$ring_left + 6.0}] [expr {$vss_high - 0.5}]

gds write $out_dir/pail_driver.magic.gds

quit -noprompt
