PAIL bias block current from the core rail
* ==============================================================================
* block_bias.sp: bias block supply current
* ==============================================================================

.include ../netlist/pail_bias.sp
.include ../netlist/pail_bypass.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supply through the bond wire
Vpin  pin  0    {vdd}
Lbond pin  wire 1n
Rbond wire vdd  0.1

* power_down from a logic buffer, held low
Vpdc pdctl 0      dc 0
Xpdc power_down pdctl vdd 0 sg13g2_buf_1

* core rail through a sense source; the bias lines see only their own plates
Xbyp  vddi_bypass vddf power_down vdd 0 pail_bypass
Vsense vddi_bypass vddi dc 0
Xdut  vbp vbc vzr vbg vbs vddi power_down vdd 0 pail_bias

.control
* The current is read at the end of a transient, because a failed .op would
* leave the reference in any state.
save i(vsense)
tran 2n 4u
meas tran current avg i(vsense) from=3u to=4u
let current_ma = 1000 * current
echo "current_ma = $&current_ma"
.endc

.end
