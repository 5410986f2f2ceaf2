# ==============================================================================
# core.tcl: PAIL input stage and combiner layout
# ==============================================================================

# ------------------------------------------------------------------------------
# Device sizes (um), as in the schematics
# ------------------------------------------------------------------------------
set input_nmos_w            105.0
set input_nmos_l            0.3
set input_nmos_ng           20
set input_pmos_w            150.0
set input_pmos_l            0.2
set input_pmos_ng           30
set input_rf_w              2.0
set input_rf_l              9.0
set input_mim_w             52.0
set input_mim_l             52.0
set input_rb_w              0.5
set input_rb_l              40.0

set combiner_nmos_l         0.3
set combiner_nmos_finger    4.0
set combiner_na_units       1
set combiner_nb_units       7
set combiner_pmos_l         0.15
set combiner_pmos_finger    3.75
set combiner_pa_units       2
set combiner_pb_units       13
set combiner_switch_l       0.13
set combiner_switch_finger  10.0
set combiner_footer_units   10
set combiner_header_units   30
set combiner_buffer_l       0.13
set combiner_bp1_w          1.0
set combiner_bn1_w          0.5
set combiner_bp2_w          4.0
set combiner_bn2_w          2.0
set combiner_mim_w          52.0
set combiner_mim_l          52.0
set combiner_rb_w           0.5
set combiner_rb_l           40.0
set combiner_rz_w           2.0
set combiner_rz_l           3.95
set combiner_rz_units       3
set combiner_rz_pitch       3.0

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
# The summing pair stands in two pairs of rows, the always-on part (a) left
# of the z riser and the switched part (b) right of it, since a row's source
# strips all share one net. The footer sits below XMNb in the p+ ring beside
# Rz, and the header above XMPb in the n-well ring, so ns and ps each reach
# their switch on one short Metal4 riser. The gain_low buffer stands in the
# ring's lower right corner, the MIM on the right as before.

set cell pail_combiner
file delete $out_dir/$cell.paths

mim combiner_mim $combiner_mim_w $combiner_mim_l
resistor combiner_rz_rppd rppd $combiner_rz_w $combiner_rz_l
resistor combiner_rb_rhigh rhigh $combiner_rb_w $combiner_rb_l
small_mos combiner_bn1 sg13_lv_nmos $combiner_bn1_w $combiner_buffer_l 1
small_mos combiner_bn2 sg13_lv_nmos $combiner_bn2_w $combiner_buffer_l 1
small_mos combiner_bp1 sg13_lv_pmos $combiner_bp1_w $combiner_buffer_l -1
small_mos combiner_bp2 sg13_lv_pmos $combiner_bp2_w $combiner_buffer_l -1
load $cell

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
set n_pitch [expr {$combiner_nmos_l + 0.38}]
set p_pitch [expr {$combiner_pmos_l + 0.38}]
set s_pitch [expr {$combiner_switch_l + 0.38}]
set n_half  [expr {$combiner_nmos_finger / 2}]
set p_half  [expr {$combiner_pmos_finger / 2}]
set s_half  [expr {$combiner_switch_finger / 2}]
set n_gate_top [expr {$n_half + 0.70}]
set p_gate_top [expr {$p_half + 0.70}]
set s_gate_top [expr {$s_half + 0.70}]
set riser_half [expr {$drain_riser_w / 2}]

# half length of a row from its centre to its outer strip
proc row_half {units pitch} {
    return [expr {($units + $::row_dummies) * $pitch}]
}

# columns around the z riser at xr, a rows left of it and b rows right
set n_ring_left 4.0
set xr [expr {$n_ring_left + 12.0}]
set na_x [expr {$xr - 2.0 - [row_half $combiner_na_units $n_pitch]}]
set nb_x [expr {$xr + 2.0 + [row_half $combiner_nb_units $n_pitch]}]
set pa_x [expr {$xr - 2.0 - [row_half $combiner_pa_units $p_pitch]}]
set pb_x [expr {$xr + 2.0 + [row_half $combiner_pb_units $p_pitch]}]
set footer_left [expr {$xr + 11.0}]
set footer_x [expr {$footer_left + [row_half $combiner_footer_units $s_pitch]}]
set footer_right [expr {$footer_x + [row_half $combiner_footer_units $s_pitch]}]
set header_left [expr {$xr - 6.3}]
set header_x [expr {$header_left + [row_half $combiner_header_units $s_pitch]}]
set header_right [expr {$header_x + [row_half $combiner_header_units $s_pitch]}]
set ns_x $footer_x
set ps_x $header_x

# buffer gates, inverter 2 next to the footer's gate bar
set bn2_x [expr {$footer_right + 3.95}]
set bn1_x [expr {$bn2_x + 2.0}]
set n_ring_right [expr {$bn1_x + 2.6}]
set p_ring_left [expr {$xr - 8.5}]
set p_ring_right [expr {$header_right + 2.7}]

# rows from the bottom: footer, tap row, nmos, y2 channel, pmos, header
set n_ring_bottom 0.0
set yf [expr {$n_ring_bottom + $ring_w + $ring_gap + $s_gate_top}]
set tap_row_top [expr {$yf + $s_gate_top + $ring_gap + $ring_w}]
set yn [expr {$tap_row_top + $ring_gap + $n_gate_top}]
set n_ring_top [expr {$yn + $n_gate_top + $ring_gap + $ring_w}]
set p_ring_bottom [expr {$n_ring_top + $row_gap + 0.5}]
set yp [expr {$p_ring_bottom + $ring_w + $ring_gap + $p_gate_top}]
set yh [expr {$yp + $p_gate_top + 1.0 + $s_gate_top}]
set p_ring_top [expr {$yh + $s_gate_top + $ring_gap + $ring_w}]
set y2_y [expr {($n_ring_top + $p_ring_bottom) / 2}]

set rz_half [expr {$combiner_rz_l / 2 + 0.43}]
set rz_contact [expr {$combiner_rz_l / 2 + 0.24}]
set rz_y [expr {$tap_row_top - $ring_w - $ring_gap - $rz_half}]

set n_tracks [row_tracks {z}]
set p_tracks [row_tracks {z}]
set ntrack [dict get $n_tracks z]
set ptrack [dict get $p_tracks z]

# ------------------------------------------------------------------------------
# Summing pair rows
# ------------------------------------------------------------------------------
# XMNa's plate runs left to the vss trunk over the ring's side, with its
# Metal4 cut back to the bands, so that y1's gate bar sees no Metal4.
set na_left [expr {$na_x - [row_half $combiner_na_units $n_pitch]}]
set na_edges [mos_row [dict create top $cell prefix combiner_nmos_a kind sg13_lv_nmos \
    w $combiner_nmos_finger l $combiner_nmos_l order [lrepeat $combiner_na_units A] x $na_x y $yn \
    nets {A z supply vss} tracks $n_tracks gate_style shared \
    gaps [list [list [expr {$n_ring_left - 0.6}] [expr {$na_left - 0.3}]]] \
    currents {A xcomb.xmna supply xcomb.xmna} \
    plate_x1 [expr {$n_ring_left - 0.6}] plate_x2 [expr {$xr - 1.6}]]]
set nb_edges [mos_row [dict create top $cell prefix combiner_nmos_b kind sg13_lv_nmos \
    w $combiner_nmos_finger l $combiner_nmos_l order [lrepeat $combiner_nb_units A] x $nb_x y $yn \
    nets {A z supply ns} tracks $n_tracks gate_style shared gaps {} \
    currents {A xcomb.xmnb supply xcomb.xmnb} \
    plate_x1 [expr {$xr + 1.6}] plate_x2 [expr {$ns_x + 1.5}]]]
set pa_edges [mos_row [dict create top $cell prefix combiner_pmos_a kind sg13_lv_pmos \
    w $combiner_pmos_finger l $combiner_pmos_l order [lrepeat $combiner_pa_units A] x $pa_x y $yp \
    nets {A z supply vddi} tracks $p_tracks gate_style shared gaps {} \
    currents {A xcomb.xmpa supply xcomb.xmpa} \
    plate_x1 [expr {$pa_x - [row_half $combiner_pa_units $p_pitch] - 0.4}] plate_x2 [expr {$xr - 1.6}]]]
set pb_edges [mos_row [dict create top $cell prefix combiner_pmos_b kind sg13_lv_pmos \
    w $combiner_pmos_finger l $combiner_pmos_l order [lrepeat $combiner_pb_units A] x $pb_x y $yp \
    nets {A z supply ps} tracks $p_tracks gate_style shared gaps {} \
    currents {A xcomb.xmpb supply xcomb.xmpb} \
    plate_x1 [expr {$xr + 1.6}] plate_x2 [expr {$pb_x + [row_half $combiner_pb_units $p_pitch] + 0.4}]]]

# gate straps of each pair joined across the riser on Metal2
foreach {left right y} [list $na_edges $nb_edges $yn $pa_edges $pb_edges $yp] {
    set strap_low [dict get $left strap_low]
    set strap_high [dict get $left strap_high]
    foreach sign {1 -1} {
        set y1 [expr {$y + $sign * $strap_low}]
        set y2 [expr {$y + $sign * $strap_high}]
        rect m2 [dict get $left g_last] [expr {min($y1, $y2)}] [dict get $right g_first] [expr {max($y1, $y2)}]
    }
}

# z tracks joined across the riser
foreach y [list $yn $yp] span [list $ntrack $ptrack] {
    lassign $span low high
    rect m3 [expr {$xr - 2.0}] [expr {$y + $low}] [expr {$xr + 2.0}] [expr {$y + $high}]
}

# ------------------------------------------------------------------------------
# Switch rows
# ------------------------------------------------------------------------------
# The switch rows carry the b pair's whole current on one drain track each,
# so the track and the riser are drawn wider than the summing pair's. The
# operating-point bench prints no switch current, and each switch carries
# exactly its b pair's, so the switch paths name xmnb and xmpb.
set pair_track_w $track_w
set pair_riser_w $drain_riser_w
set track_w 2.0
set drain_riser_w 3.0
set s_tracks [row_tracks {drain}]
set strack [dict get $s_tracks drain]
set s_riser_half [expr {$drain_riser_w / 2}]

set footer_edges [mos_row [dict create top $cell prefix combiner_footer kind sg13_lv_nmos \
    w $combiner_switch_finger l $combiner_switch_l order [lrepeat $combiner_footer_units A] x $footer_x y $yf \
    nets {A ns supply vss} tracks [dict create ns $strack] gate_style shared \
    gaps [list [list [expr {$ns_x - $s_riser_half - 0.4}] [expr {$ns_x + $s_riser_half + 0.4}]]] \
    currents {A xcomb.xmnb supply xcomb.xmnb} \
    plate_x1 [expr {$footer_left - 0.4}] plate_x2 [expr {$footer_right + 0.4}]]]
set header_edges [mos_row [dict create top $cell prefix combiner_header kind sg13_lv_pmos \
    w $combiner_switch_finger l $combiner_switch_l order [lrepeat $combiner_header_units A] x $header_x y $yh \
    nets {A ps supply vddi} tracks [dict create ps $strack] gate_style shared \
    gaps [list [list [expr {$ps_x - $s_riser_half - 0.4}] [expr {$ps_x + $s_riser_half + 0.4}]]] \
    currents {A xcomb.xmpb supply xcomb.xmpb} \
    plate_x1 [expr {$header_left - 0.4}] plate_x2 [expr {$header_right + 0.4}]]]

# ------------------------------------------------------------------------------
# Node ns: footer track up to XMNb's lower band
# ------------------------------------------------------------------------------
# The riser ends on the band's Metal4, and a Metal5 landing over the riser
# joins XMNb's plate through a via array as wide as the riser.
set nb_band_outer [expr {$yn - [dict get $nb_edges band_high]}]
set nb_band_inner [expr {$yn - [dict get $nb_edges band_low]}]
set footer_plate_top [expr {$yf + [dict get $footer_edges band_high]}]
set ns_land_low [expr {$footer_plate_top + 0.5}]
rect m4 [expr {$ns_x - $s_riser_half}] [expr {$yf + [lindex $strack 0] + 0.06}] [expr {$ns_x + $s_riser_half}] $nb_band_inner
riser_via $ns_x $yf $strack
rect m5 [expr {$ns_x - $s_riser_half}] $ns_land_low [expr {$ns_x + $s_riser_half}] $nb_band_outer
via 4 [expr {$ns_x - $s_riser_half + 0.1}] [expr {$ns_land_low + 0.1}] [expr {$ns_x + $s_riser_half - 0.1}] [expr {$nb_band_inner - 0.1}]

drain_paths combiner_footer ns [lrepeat $combiner_footer_units A] A xcomb.xmnb $footer_x $s_pitch $yf $strack $ns_x
riser_path combiner_riser_ns $ns_x [expr {($yf + [lindex $strack 1] + $footer_plate_top) / 2}] xcomb.xmnb
current_path combiner_landing_ns Via4 [expr {$ns_x - $s_riser_half}] $ns_land_low [expr {$ns_x + $s_riser_half}] $nb_band_inner - xcomb.xmnb 1.0
current_path combiner_landing_ns Metal5 [expr {$ns_x - $s_riser_half - 0.01}] [expr {$nb_band_outer - 0.3}] [expr {$ns_x + $s_riser_half + 0.01}] [expr {$nb_band_outer - 0.1}] y xcomb.xmnb 1.0

# ------------------------------------------------------------------------------
# Node ps: header track down to XMPb's upper band
# ------------------------------------------------------------------------------
set pb_band_outer [expr {$yp + [dict get $pb_edges band_high]}]
set pb_band_inner [expr {$yp + [dict get $pb_edges band_low]}]
set header_plate_bottom [expr {$yh - [dict get $header_edges band_high]}]
set ps_land_high [expr {$header_plate_bottom - 0.5}]
rect m4 [expr {$ps_x - $s_riser_half}] $pb_band_inner [expr {$ps_x + $s_riser_half}] [expr {$yh + [lindex $strack 1] - 0.06}]
riser_via $ps_x $yh $strack
rect m5 [expr {$ps_x - $s_riser_half}] $pb_band_outer [expr {$ps_x + $s_riser_half}] $ps_land_high
# XMPb's band carries its own Via4 rows under the riser, so this array
# starts above the band.
via 4 [expr {$ps_x - $s_riser_half + 0.1}] [expr {$pb_band_outer + 0.25}] [expr {$ps_x + $s_riser_half - 0.1}] [expr {$ps_land_high - 0.1}]

drain_paths combiner_header ps [lrepeat $combiner_header_units A] A xcomb.xmpb $header_x $s_pitch $yh $strack $ps_x
riser_path combiner_riser_ps $ps_x [expr {($yh + [lindex $strack 0] + $header_plate_bottom) / 2}] xcomb.xmpb
current_path combiner_landing_ps Via4 [expr {$ps_x - $s_riser_half}] [expr {$pb_band_outer + 0.1}] [expr {$ps_x + $s_riser_half}] $ps_land_high - xcomb.xmpb 1.0
current_path combiner_landing_ps Metal5 [expr {$ps_x - $s_riser_half - 0.01}] [expr {$pb_band_outer + 0.1}] [expr {$ps_x + $s_riser_half + 0.01}] [expr {$pb_band_outer + 0.3}] y xcomb.xmpb 1.0

set track_w $pair_track_w
set drain_riser_w $pair_riser_w

# ------------------------------------------------------------------------------
# Wells, tap rings and supplies
# ------------------------------------------------------------------------------
rings $n_ring_left $n_ring_right $n_ring_bottom $n_ring_top $tap_row_top \
    $p_ring_left $p_ring_right $p_ring_bottom $p_ring_top

set strap_half [expr {$strap_w / 2}]
set vss_y [expr {$n_ring_bottom + $ring_w / 2}]
set vss_x1 [expr {$n_ring_left - 0.6}]
set vss_x2 [expr {$n_ring_right + $ring_w + 0.6}]
rect m5 $vss_x1 [expr {$vss_y - $strap_half}] $vss_x2 [expr {$vss_y + $strap_half}]
ring_strap $n_ring_left [expr {$n_ring_right + $ring_w}] $vss_y
set vddi_y [expr {$p_ring_top - $ring_w / 2}]
set vddi_x1 [expr {$p_ring_left - 0.6}]
set vddi_x2 [expr {$p_ring_right + $ring_w + 0.6}]
rect m5 $vddi_x1 [expr {$vddi_y - $strap_half}] $vddi_x2 [expr {$vddi_y + $strap_half}]
ring_strap $p_ring_left [expr {$p_ring_right + $ring_w}] $vddi_y

# XMNa's plate down the trunk over the ring's left side, the footer's plate
# straight down into the strap
set trunk_x2 [expr {$n_ring_left + 1.4}]
set na_plate_low [expr {$yn - [dict get $na_edges band_high]}]
rect m5 $vss_x1 $vss_y $trunk_x2 $na_plate_low
set y_cut [expr {($vss_y + $strap_half + $na_plate_low) / 2}]
current_path combiner_vss_trunk Metal5 [expr {$vss_x1 - 0.01}] [expr {$y_cut - 0.1}] [expr {$trunk_x2 + 0.01}] [expr {$y_cut + 0.1}] y xcomb.xmna 1.0
set footer_plate_low [expr {$yf - [dict get $footer_edges band_high]}]
rect m5 [expr {$footer_left - 0.4}] $vss_y [expr {$footer_right + 0.4}] $footer_plate_low
set y_cut [expr {($vss_y + $strap_half + $footer_plate_low) / 2}]
current_path combiner_vss_footer Metal5 [expr {$footer_left - 0.41}] [expr {$y_cut - 0.1}] [expr {$footer_right + 0.41}] [expr {$y_cut + 0.1}] y xcomb.xmnb 1.0
pin_entry combiner vss $vss_x1 $vss_y xcomb.xmna,xcomb.xmnb

# XMPa's plate up into the header's, the header's plate up into the strap
set pa_x1 [expr {$pa_x - [row_half $combiner_pa_units $p_pitch] - 0.4}]
set pa_plate_high [expr {$yp + [dict get $pa_edges band_high]}]
rect m5 $pa_x1 $pa_plate_high [expr {$xr - 1.6}] $header_plate_bottom
set y_cut [expr {($pa_plate_high + $header_plate_bottom) / 2}]
current_path combiner_vddi_bridge Metal5 [expr {$pa_x1 - 0.01}] [expr {$y_cut - 0.1}] [expr {$xr - 1.59}] [expr {$y_cut + 0.1}] y xcomb.xmpa 1.0
set header_plate_high [expr {$yh + [dict get $header_edges band_high]}]
rect m5 [expr {$header_left - 0.4}] $header_plate_high [expr {$header_right + 0.4}] $vddi_y
set y_cut [expr {($header_plate_high + $vddi_y - $strap_half) / 2}]
current_path combiner_vddi_header Metal5 [expr {$header_left - 0.41}] [expr {$y_cut - 0.05}] [expr {$header_right + 0.41}] [expr {$y_cut + 0.05}] y xcomb.xmpa,xcomb.xmpb 1.0
pin_entry combiner vddi $vddi_x1 $vddi_y xcomb.xmpa,xcomb.xmpb

# ------------------------------------------------------------------------------
# Node z: drain riser from Rz to the pmos track, port pad between the rows
# ------------------------------------------------------------------------------
# Rz is three parallel units of 2.3 squares, so that its value follows the
# sheet and not the contact heads, with a dummy on each side whose heads are
# tied to vss on Metal1: the left one to the ring, the right one to the
# footer's outer source strip. Metal2 bars join the active heads.
set rz_head [expr {$combiner_rz_w / 2 - 0.07}]
set rz_first [expr {$xr - ($combiner_rz_units - 1) * $combiner_rz_pitch / 2}]
set rz_last [expr {$xr + ($combiner_rz_units - 1) * $combiner_rz_pitch / 2}]
for {set k -1} {$k <= $combiner_rz_units} {incr k} {
    place combiner_rz_rppd [expr {$rz_first + $k * $combiner_rz_pitch}] $rz_y
}
foreach sign {1 -1} {
    set y_head [expr {$rz_y + $sign * $rz_contact}]
    rect m2 [expr {$rz_first - $rz_head}] [expr {$y_head - 0.185}] [expr {$rz_last + $rz_head}] [expr {$y_head + 0.185}]
}
set footer_strip [dict get $footer_edges left]
foreach dummy_x [list [expr {$rz_first - $combiner_rz_pitch}] [expr {$rz_last + $combiner_rz_pitch}]] {
    if {$dummy_x < $xr} {
        set edge [expr {$dummy_x - $rz_head - 0.4}]
        rect m1 [expr {$n_ring_left + 0.4}] [expr {$rz_y - $rz_contact - 0.145}] $edge [expr {$rz_y + $rz_contact + 0.145}]
    } else {
        set edge [expr {$dummy_x + $rz_head + 0.4}]
        rect m1 $edge [expr {$rz_y - $rz_contact - 0.145}] [expr {$edge + 0.3}] [expr {$rz_y + $rz_contact + 0.145}]
        rect m1 $edge [expr {$rz_y - 0.3}] [expr {$footer_strip + 0.15}] [expr {$rz_y + 0.3}]
    }
    foreach sign {1 -1} {
        set y_head [expr {$rz_y + $sign * $rz_contact}]
        rect m1 [expr {min($dummy_x, $edge)}] [expr {$y_head - 0.145}] [expr {max($dummy_x, $edge)}] [expr {$y_head + 0.145}]
    }
}
set y_top [expr {$rz_y + $rz_contact}]
set y_stack [expr {$y_top + 1.5}]
resistor_tab $xr $y_top 1 1.4 2.1
stack [expr {$xr - 0.6}] [expr {$y_stack - 0.6}] [expr {$xr + 0.6}] [expr {$y_stack + 0.6}] 2 4
rect m4 [expr {$xr - $riser_half}] [expr {$y_stack - 0.7}] [expr {$xr + $riser_half}] [expr {$yp + [lindex $ptrack 1]}]
riser_via $xr $yn $ntrack
riser_via $xr $yp $ptrack

# each track side carries its own row's current into the riser
foreach y [list $yn $yp] span [list $ntrack $ptrack] kind {nmos pmos} a_device {xcomb.xmna xcomb.xmpa} b_device {xcomb.xmnb xcomb.xmpb} {
    lassign $span low high
    foreach side {-1 1} device [list $a_device $b_device] {
        set x [expr {$xr + $side * ($riser_half + 0.5)}]
        current_path combiner_${kind}_track_z Metal3 [expr {$x - 0.1}] [expr {$y + $low - 0.01}] [expr {$x + 0.1}] [expr {$y + $high + 0.01}] x $device 1.0
    }
    current_path combiner_${kind}_riser_z Via3 [expr {$xr - $riser_half}] [expr {$y + $low}] [expr {$xr + $riser_half}] [expr {$y + $high}] - $a_device,$b_device 1.0
}
riser_path combiner_riser_z $xr [expr {$y2_y + 1.5}] xcomb.xmpa,xcomb.xmpb

set z_pad_y [expr {$yn + $n_half + 1.2}]
via 4 [expr {$xr - 0.7}] [expr {$z_pad_y - 0.7}] [expr {$xr + 0.7}] [expr {$z_pad_y + 0.7}]

# ------------------------------------------------------------------------------
# vzr: lower end of Rz up to a Metal5 pad
# ------------------------------------------------------------------------------
set y_bottom [expr {$rz_y - $rz_contact}]
set vzr_y [expr {$y_bottom - 2.2}]
resistor_tab $xr $y_bottom -1 1.4 2.9
stack [expr {$xr - 0.6}] [expr {$vzr_y - 0.6}] [expr {$xr + 0.6}] [expr {$vzr_y + 0.6}] 2 5

# ------------------------------------------------------------------------------
# Node y1: Metal5 pad at the left edge, Metal2 to the nmos gate bar
# ------------------------------------------------------------------------------
set y1_bar_x1 [expr {$na_left - 1.45}]
set y1_bar_x2 [expr {$na_left - 0.45}]
gate_bar $y1_bar_x1 $y1_bar_x2 $yn $na_edges
rect m2 1.0 [expr {$yn - 0.6}] $y1_bar_x2 [expr {$yn + 0.6}]
stack 0.6 [expr {$yn - 0.9}] 2.4 [expr {$yn + 0.9}] 2 5

# ------------------------------------------------------------------------------
# Node y2: TopMetal1 between the rings to the MIM top plate
# ------------------------------------------------------------------------------
set plate [expr {$combiner_mim_w + 1.2}]
set plate_left [expr {max($n_ring_right, $p_ring_right) + $ring_w + 3.0}]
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
set pb_right [dict get $pb_edges right]
set gp_bar_x1 [expr {$pb_right + 0.45}]
set gp_bar_x2 [expr {$pb_right + 1.45}]
gate_bar $gp_bar_x1 $gp_bar_x2 $yp $pb_edges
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
# gain_low buffer: two inverters right of the footer
# ------------------------------------------------------------------------------
# Each inverter is an nmos finger with its gate contact on top and a pmos
# finger above it, in a small n-well, with its contact below, so one Metal1
# link joins the gates. hg runs left on Metal2 to the footer's gate bar and lg
# climbs on Metal3 to the header's. The n-well's tap takes vddi on Metal2
# from the MIM shield.
set bn_y [expr {$n_ring_bottom + $ring_w + 2.8}]
set bp_y [expr {$bn_y + 6.2}]
set ntap_low [expr {$bp_y + $combiner_bp2_w / 2 + 0.7}]
set ntap_high [expr {$ntap_low + 0.6}]
foreach x [list $bn1_x $bn2_x] n_cell {combiner_bn1 combiner_bn2} p_cell {combiner_bp1 combiner_bp2} \
        n_w [list $combiner_bn1_w $combiner_bn2_w] p_w [list $combiner_bp1_w $combiner_bp2_w] {
    place $n_cell $x [expr {$bn_y + 0.095}]
    place $p_cell $x [expr {$bp_y - 0.095}]
    source_to $x $bn_y $n_w [expr {$n_ring_bottom + $ring_w - 0.1}]
    source_to $x $bp_y $p_w [expr {$ntap_low + 0.1}]
    drain_via $x $bn_y
    drain_via $x $bp_y
    rect m1 [expr {$x - 0.13}] [expr {$bn_y + $n_w / 2 + 0.14}] [expr {$x + 0.13}] [expr {$bp_y - $p_w / 2 - 0.14}]
}
rect nwell [expr {$bn2_x - 1.3}] [expr {$bp_y - $combiner_bp2_w / 2 - 0.9}] [expr {$bn1_x + 1.3}] [expr {$ntap_high + 0.4}]
tap n [expr {$bn2_x - 0.8}] $ntap_low [expr {$bn1_x + 0.8}] $ntap_high

# hg: inverter 1's drains, inverter 2's gate and the footer's gate bar
set hg_y [expr {($bn_y + $combiner_bn2_w / 2 + 0.30 + $bp_y - $combiner_bp2_w / 2 - 0.30) / 2}]
set footer_right_strip [dict get $footer_edges right]
gate_bar [expr {$footer_right_strip + 0.45}] [expr {$footer_right_strip + 1.45}] $yf $footer_edges
rect m2 [expr {$bn1_x + 0.095}] [expr {$bn_y - 0.16}] [expr {$bn1_x + 0.415}] [expr {$bp_y + 0.16}]
rect m2 [expr {$footer_right_strip + 0.45}] [expr {$hg_y - 0.2}] [expr {$bn1_x + 0.415}] [expr {$hg_y + 0.2}]
via 1 [expr {$bn2_x - 0.1}] [expr {$hg_y - 0.1}] [expr {$bn2_x + 0.1}] [expr {$hg_y + 0.1}]

# lg: inverter 2's drains up to the header's gate bar
set header_right_strip [dict get $header_edges right]
gate_bar [expr {$header_right_strip + 0.45}] [expr {$header_right_strip + 1.45}] $yh $header_edges
foreach y [list $bn_y $bp_y $yh] {
    via 2 [expr {$bn2_x + 0.155}] [expr {$y - 0.1}] [expr {$bn2_x + 0.355}] [expr {$y + 0.1}]
}
foreach y [list $bn_y $bp_y] {
    rect m2 [expr {$bn2_x + 0.095}] [expr {$y - 0.3}] [expr {$bn2_x + 0.415}] [expr {$y + 0.3}]
}
rect m3 [expr {$bn2_x + 0.105}] [expr {$bn_y - 0.16}] [expr {$bn2_x + 0.405}] [expr {$yh + 0.16}]

# gain_low: inverter 1's gate link out to a pad
set gain_y [expr {$hg_y + 1.2}]
rect m1 [expr {$bn1_x - 0.13}] [expr {$gain_y - 0.15}] [expr {$bn1_x + 1.8}] [expr {$gain_y + 0.15}]
stack [expr {$bn1_x + 1.0}] [expr {$gain_y - 0.4}] [expr {$bn1_x + 1.8}] [expr {$gain_y + 0.4}] 1 5

# vddi from the shield's spine to the n-well tap
set tie_y [expr {($ntap_low + $ntap_high) / 2}]
via 1 [expr {$bn1_x + 0.3}] [expr {$tie_y - 0.1}] [expr {$bn1_x + 0.5}] [expr {$tie_y + 0.1}]
via 1 [expr {$plate_left + 1.5}] [expr {$tie_y - 0.1}] [expr {$plate_left + 1.7}] [expr {$tie_y + 0.1}]
rect m2 [expr {$bn1_x + 0.24}] [expr {$tie_y - 0.2}] [expr {$plate_left + 1.76}] [expr {$tie_y + 0.2}]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
pin y1 m5 0.7 [expr {$yn - 0.8}] 2.3 [expr {$yn + 0.8}]
pin y2 m6 0.1 [expr {$y2_y - 0.9}] 1.9 [expr {$y2_y + 0.9}]
pin z m5 [expr {$xr - 0.7}] [expr {$z_pad_y - 0.7}] [expr {$xr + 0.7}] [expr {$z_pad_y + 0.7}]
pin vbc m5 [expr {$rb_x - 0.5}] [expr {$rb_bottom - 2.1}] [expr {$rb_x + 0.5}] [expr {$rb_bottom - 1.1}]
pin vzr m5 [expr {$xr - 0.6}] [expr {$vzr_y - 0.6}] [expr {$xr + 0.6}] [expr {$vzr_y + 0.6}]
pin gain_low m5 [expr {$bn1_x + 1.0}] [expr {$gain_y - 0.4}] [expr {$bn1_x + 1.8}] [expr {$gain_y + 0.4}]
pin vddi m5 [expr {$xr - 2.0}] [expr {$vddi_y - 1.0}] [expr {$xr + 2.0}] [expr {$vddi_y + 1.0}]
pin vss m5 [expr {$xr - 2.0}] [expr {$vss_y - 1.0}] [expr {$xr + 2.0}] [expr {$vss_y + 1.0}]

gds write $out_dir/pail_combiner.magic.gds

quit -noprompt
