# ==============================================================================
# driver.tcl: PAIL output driver layout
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
set coupling_w     60.0
set bias_r_w       0.5
set bias_r_l       18.0
set off_w          1.0
set off_l          0.13

source layout/devices.tcl

# The risers carry the whole output current, 4 mA at ff_cold. Each side of a
# drain track carries about half of it, since both risers stand mid-row.
set track_w        1.6
set drain_riser_w  3.5

set cell pail_driver
file delete $out_dir/$cell.paths

# ==============================================================================
# Floorplan
# ==============================================================================
# XCcpl on the left, then a column with XRbias and XMoff, then one p+ ring
# with the sink row at the bottom and the follower above the sink's left
# half. The out riser stands beyond the follower's right end, over the middle
# of the sink row, so that the sink's track splits evenly on both sides of it.
# The vddf risers stand at both ends of the follower, outside its bands, so
# the follower's plate keeps every via between its source and the out pin.

set sink_units     [expr {$sink_ng / 2}]
set follower_units [expr {$follower_ng / 2}]
set sink_pitch     [expr {$sink_l + 0.38}]
set follower_pitch [expr {$follower_l + 0.38}]
set sink_half      [expr {$sink_w / $sink_ng / 2}]
set follower_half  [expr {$follower_w / $follower_ng / 2}]
set riser_half     [expr {$drain_riser_w / 2}]

set ring_left   72.0
set ring_bottom 0.0
set row_left    [expr {$ring_left + 3.4}]

set sink_x     [expr {$row_left + ($sink_units + $row_dummies) * $sink_pitch}]
set sink_right [expr {$sink_x + ($sink_units + $row_dummies) * $sink_pitch}]
set ring_right [expr {$sink_right + 3.4}]

set riser_step     [expr {$drain_riser_w + 0.6}]
set out_x          $sink_x
set follower_span  [expr {($follower_units + $row_dummies) * $follower_pitch}]
set follower_right [expr {$out_x - $riser_half - $riser_step - 0.4}]
set follower_x     [expr {$follower_right - $follower_span}]
set follower_left  [expr {$follower_x - $follower_span}]
set vddf_left_x    [expr {$follower_left - 0.6 - $riser_half}]
set vddf_right_x   [expr {$follower_right + 0.6 + $riser_half}]

# rows, with a tap row between them
set sink_y     [expr {$ring_bottom + $ring_w + $ring_gap + $sink_half + 0.70}]
set tap_low    [expr {$sink_y + $sink_half + 0.70 + $ring_gap}]
set tap_high   [expr {$tap_low + $ring_w}]
set follower_y [expr {$tap_high + $ring_gap + $follower_half + 0.70}]
set ring_top   [expr {$follower_y + $follower_half + 0.70 + $ring_gap + $ring_w}]

proc gap_at {x} {
    set half [expr {$::drain_riser_w / 2 + 0.4}]
    return [list [expr {$x - $half}] [expr {$x + $half}]]
}

set tracks [row_tracks {net}]
set track [dict get $tracks net]

# ==============================================================================
# Transistor rows
# ==============================================================================

set out_x1 [expr {$out_x - $riser_half}]
set out_x2 [expr {$out_x + $riser_half}]

set sink_edges [mos_row [dict create top $cell prefix driver_sink kind sg13_lv_nmos \
    w [expr {2 * $sink_half}] l $sink_l order [lrepeat $sink_units A] x $sink_x y $sink_y \
    nets {A out supply vss} tracks [dict create out $track] gate_style shared \
    gaps [list [gap_at $out_x]] currents {A xdrv.xmsink supply xdrv.xmsink} \
    plate_x1 [expr {$row_left - 1.0}] plate_x2 [expr {$sink_right + 1.0}]]]
set follower_edges [mos_row [dict create top $cell prefix driver_follower kind sg13_lv_nmos \
    w [expr {2 * $follower_half}] l $follower_l order [lrepeat $follower_units A] \
    x $follower_x y $follower_y nets {A vddf supply out} tracks [dict create vddf $track] \
    gate_style shared gaps [list [gap_at $vddf_left_x] [gap_at $vddf_right_x]] currents {A xdrv.xmfol supply xdrv.xmfol} \
    plate_x1 [expr {$follower_left - 1.0}] plate_x2 [expr {$out_x2 + 0.5}]]]

# ------------------------------------------------------------------------------
# Ring and tap row, tied to the vss strap over the ring's lower side
# ------------------------------------------------------------------------------
tap_ring p $ring_left $ring_bottom [expr {$ring_right + $ring_w}] $ring_top
tap_margin $ring_left $ring_bottom [expr {$ring_right + $ring_w}] $ring_top
tap p $ring_left $tap_low [expr {$ring_right + $ring_w}] $tap_high

# The strap runs up into the sink's plate, so the sink's current falls
# straight into it along the whole row.
set vss_y [expr {$ring_bottom + $ring_w / 2}]
set vss_low [expr {$vss_y - $strap_w / 2}]
set vss_high [expr {$sink_y - [dict get $sink_edges band_high]}]
rect m5 $ring_left $vss_low [expr {$ring_right + $ring_w}] $vss_high
ring_strap $ring_left [expr {$ring_right + $ring_w}] $vss_y

# ==============================================================================
# Node out: follower plate down the riser to the sink's track, pin on TopMetal1
# ==============================================================================
# The riser runs the plate's whole height beside the row's right end and
# takes the plate through one via array, so the follower's current crosses
# from the plate to the riser without running along a band.

set follower_band [dict get $follower_edges band_high]
set plate_low [expr {$follower_y - $follower_band}]
set plate_high [expr {$follower_y + $follower_band}]
rect m4 $out_x1 [expr {$sink_y + [lindex $track 0] + 0.06}] $out_x2 $plate_high
riser_via $out_x $sink_y $track
via 4 [expr {$out_x1 + 0.1}] [expr {$plate_low + 0.1}] [expr {$out_x2 - 0.1}] [expr {$plate_high - 0.1}]

drain_paths driver_sink out [lrepeat $sink_units A] A xdrv.xmsink $sink_x $sink_pitch $sink_y $track $out_x
riser_path driver_riser_out $out_x [expr {($tap_low + $tap_high) / 2}] xdrv.xmsink
set plate_cut [expr {$out_x1 - 0.3}]
current_path driver_follower_plate_out Metal5 [expr {$plate_cut - 0.1}] [expr {$plate_low - 0.01}] [expr {$plate_cut + 0.1}] [expr {$plate_high + 0.01}] x xdrv.xmfol 1.0
current_path driver_riser_out_via Via4 $out_x1 $plate_low $out_x2 $plate_high - xdrv.xmfol 1.0

# Where the riser cuts the sink's Metal4, the source current of the units
# beside it runs along the band's Metal3 to the cut's edge.
set length [expr {[dict get $sink_edges right] - [dict get $sink_edges left]}]
set share [expr {0.5 * ($drain_riser_w + 0.8) / $length}]
set edge [expr {[lindex [gap_at $out_x] 0] - 0.1}]
set band_high [dict get $sink_edges band_high]
set band_low [expr {$band_high - 0.5}]
current_path driver_sink_band_gap Metal3 [expr {$edge - 0.1}] [expr {$sink_y + $band_low}] [expr {$edge + 0.1}] [expr {$sink_y + $band_high + 0.01}] x xdrv.xmsink [format %.4f $share]

# Metal4 over the middle of the row as well, with its own via array up to
# the plate. It adds Via4 cuts in parallel on the way to the pin, at the cost
# of some coupling to the vddf track below.
set middle_high [expr {$follower_band - 0.77}]
rect m4 [expr {$follower_left - 0.2}] [expr {$follower_y - $middle_high - 0.5}] [expr {$follower_right + 0.2}] [expr {$follower_y + $middle_high + 0.5}]
via 4 [expr {$follower_left}] [expr {$follower_y - $middle_high + 0.4}] [expr {$follower_right}] [expr {$follower_y + $middle_high - 0.4}]

set out_pad_x1 [expr {$follower_left + 0.5}]
set out_pad_x2 [expr {$follower_right - 0.5}]
set out_pad_y1 [expr {$follower_y - 2.0}]
set out_pad_y2 [expr {$follower_y + 2.0}]
via 5 $out_pad_x1 $out_pad_y1 $out_pad_x2 $out_pad_y2

# ==============================================================================
# Node vddf: drain track out to a riser at each row end, strap above the ring
# ==============================================================================

set vddf_y [expr {$ring_top + 3.0}]
set vddf_half 2.0
set track_low [expr {$follower_y + [lindex $track 0]}]
set track_high [expr {$follower_y + [lindex $track 1]}]
rect m3 [expr {$vddf_left_x - $riser_half}] $track_low [expr {$follower_left - 0.3}] $track_high
rect m3 [expr {$follower_right + 0.3}] $track_low [expr {$vddf_right_x + $riser_half}] $track_high
foreach side {left right} x [list $vddf_left_x $vddf_right_x] {
    rect m4 [expr {$x - $riser_half}] [expr {$track_low + 0.06}] [expr {$x + $riser_half}] [expr {$vddf_y + $vddf_half}]
    riser_via $x $follower_y $track
    via 4 [expr {$x - $riser_half + 0.1}] [expr {$vddf_y - $vddf_half + 0.1}] [expr {$x + $riser_half - 0.1}] [expr {$vddf_y + $vddf_half - 0.1}]
}

# each riser takes the half of the row on its side
foreach side {left right} x [list $vddf_left_x $vddf_right_x] cut [list [expr {$follower_left - 0.45}] [expr {$follower_right + 0.45}]] {
    current_path driver_follower_track_vddf_$side Metal3 [expr {$cut - 0.1}] [expr {$track_low - 0.01}] [expr {$cut + 0.1}] [expr {$track_high + 0.01}] x xdrv.xmfol 0.5
    current_path driver_follower_riser_vddf_$side Via3 [expr {$x - $riser_half}] $track_low [expr {$x + $riser_half}] $track_high - xdrv.xmfol 0.5
    riser_path driver_riser_vddf_$side $x [expr {$ring_top + 0.5}] xdrv.xmfol
    current_path driver_vddf_via_$side Via4 [expr {$x - $riser_half}] [expr {$vddf_y - $vddf_half}] [expr {$x + $riser_half}] [expr {$vddf_y + $vddf_half}] - xdrv.xmfol 0.5
}

# ==============================================================================
# Follower gate: bar at the row's left end, Metal2 out of the ring to XCcpl
# ==============================================================================

set coupling_plate [expr {$coupling_w + 1.2}]
set mim_x [expr {$coupling_plate / 2}]
set mim_y 20.0
mim driver_mim $coupling_w $coupling_w
resistor driver_rbias_rhigh rhigh $bias_r_w $bias_r_l
small_mos driver_off sg13_lv_nmos $off_w $off_l 1
load $cell

place driver_mim $mim_x $mim_y

set gate_bar_x1 [expr {$follower_left - 1.45}]
set gate_bar_x2 [expr {$follower_left - 0.45}]
gate_bar $gate_bar_x1 $gate_bar_x2 $follower_y $follower_edges
set gate_route_low [expr {$follower_y - 0.25}]
set gate_route_high [expr {$follower_y + 0.25}]
set column_x 66.0
rect m2 [expr {$column_x - 0.5}] $gate_route_low $gate_bar_x2 $gate_route_high
stack 67.2 [expr {$follower_y - 0.5}] 68.6 [expr {$follower_y + 0.5}] 2 5
rect m5 [expr {$coupling_plate - 1.0}] [expr {$follower_y - 0.6}] 69.0 [expr {$follower_y + 0.6}]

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
set off_y [expr {$tap_high + 2.2}]
place driver_off $off_x $off_y
drain_via $off_x $off_y
rect m2 [expr {$off_x + 0.10}] [expr {$off_y - 0.16}] [expr {$off_x + 0.41}] $gate_route_high
tap p [expr {$off_x - 1.0}] $tap_low $ring_left $tap_high
tap_margin [expr {$off_x - 1.0}] $tap_low $ring_left $tap_high
source_to $off_x $off_y $off_w $tap_low
set pad_y [expr {$off_y + $off_w / 2 + 0.14}]
rect m1 67.5 $pad_y [expr {$off_x + 0.13}] [expr {$pad_y + 0.26}]
set pd_y [expr {$pad_y + 0.13}]
via 1 67.6 [expr {$pd_y - 0.1}] 67.8 [expr {$pd_y + 0.1}]
set pd_stack_y [expr {$pd_y - 1.2}]
rect m2 67.54 [expr {$pd_stack_y}] 67.86 [expr {$pd_y + 0.16}]
stack 67.1 [expr {$pd_stack_y - 0.9}] 68.3 [expr {$pd_stack_y + 0.3}] 2 5

# ------------------------------------------------------------------------------
# Metal1 shield on vddf under the plate
# ------------------------------------------------------------------------------
# The shield sits between the gate's bottom plate and the substrate. One of
# its fingers runs out past the plate to a via stack under the vddf strap,
# which is drawn out to the left for it.
set shield_x1 0.6
set shield_x2 [expr {$coupling_plate - 0.6}]
set shield_low [expr {$mim_y - $coupling_plate / 2 + 0.6}]
set shield_high [expr {$mim_y + $coupling_plate / 2 - 0.6}]
shield $shield_x1 $shield_low $shield_x2 $shield_high
set finger [expr {round(($vddf_y - $shield_low - 2.5) / 6.0)}]
set tie_y [expr {$shield_low + 6.0 * $finger + 2.5}]
set tie_x [expr {$coupling_plate + 1.8}]
rect m1 [expr {$shield_x2 - 1.0}] [expr {$tie_y - 0.5}] [expr {$tie_x + 0.6}] [expr {$tie_y + 0.5}]
stack [expr {$tie_x - 0.6}] [expr {$tie_y - 0.4}] [expr {$tie_x + 0.6}] [expr {$tie_y + 0.4}] 1 5

set vddf_x1 [expr {$tie_x - 0.7}]
set vddf_x2 [expr {$vddf_right_x + $riser_half + 0.5}]
rect m5 $vddf_x1 [expr {$vddf_y - $vddf_half}] $vddf_x2 [expr {$vddf_y + $vddf_half}]

# ==============================================================================
# vbs: sink gate bar at the row's right end, pin outside the ring
# ==============================================================================

set vbs_bar_x1 [expr {$sink_right + 0.45}]
set vbs_bar_x2 [expr {$sink_right + 1.45}]
gate_bar $vbs_bar_x1 $vbs_bar_x2 $sink_y $sink_edges
set vbs_x [expr {$ring_right + $ring_w + 1.6}]
rect m2 $vbs_bar_x1 [expr {$sink_y - 0.6}] [expr {$vbs_x + 0.7}] [expr {$sink_y + 0.6}]
stack [expr {$vbs_x - 0.7}] [expr {$sink_y - 0.7}] [expr {$vbs_x + 0.7}] [expr {$sink_y + 0.7}] 2 5

# ==============================================================================
# Pin entries and ports
# ==============================================================================
# Supply pins are their whole straps. The out pin carries no DC, because the
# load is coupled through a DC block.
set vddf_middle [expr {($vddf_left_x + $vddf_right_x) / 2}]

current_path driver_vss_strap Metal5 [expr {$row_left - 1.0}] [expr {($vss_low + $vss_high) / 2 - 0.1}] [expr {$sink_right + 1.0}] [expr {($vss_low + $vss_high) / 2 + 0.1}] y xdrv.xmsink 1.0
current_path driver_pin_vss Metal5 [expr {$ring_left + 0.5}] [expr {$vss_low - 0.01}] [expr {$ring_left + 0.7}] [expr {$vss_high + 0.01}] x xdrv.xmsink 1.0
current_path driver_pin_vddf Metal5 [expr {$vddf_left_x - $riser_half - 1.0}] [expr {$vddf_y - $vddf_half - 0.01}] [expr {$vddf_left_x - $riser_half - 0.8}] [expr {$vddf_y + $vddf_half + 0.01}] x xdrv.xmfol 1.0

pin out m6 $out_pad_x1 $out_pad_y1 $out_pad_x2 $out_pad_y2
pin z m6 [expr {$mim_x - 1.0}] [expr {$mim_y - 1.0}] [expr {$mim_x + 1.0}] [expr {$mim_y + 1.0}]
pin vbg m5 [expr {$column_x - 0.5}] [expr {$vbg_y - 0.5}] [expr {$column_x + 0.5}] [expr {$vbg_y + 0.5}]
pin vbs m5 [expr {$vbs_x - 0.7}] [expr {$sink_y - 0.7}] [expr {$vbs_x + 0.7}] [expr {$sink_y + 0.7}]
pin power_down m5 67.1 [expr {$pd_stack_y - 0.9}] 68.3 [expr {$pd_stack_y + 0.3}]
pin vddf m5 [expr {$vddf_middle - 2.0}] [expr {$vddf_y - 1.0}] [expr {$vddf_middle + 2.0}] [expr {$vddf_y + 1.0}]
pin vss m5 [expr {$out_x - 2.0}] [expr {$vss_low + 0.5}] [expr {$out_x + 2.0}] [expr {$vss_high - 0.5}]

gds write $out_dir/pail_driver.magic.gds

quit -noprompt
