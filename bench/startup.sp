PAIL bias start-up from a supply ramp and from the zero-current state
* ==============================================================================
* startup.sp: supply ramp and zero-current state, 40 us runs
* ==============================================================================

.include ../netlist/pail.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The dc value serves the operating point; the transient starts from the
* ramp's 0 V. The crossings set a shorter ramp through the parameter.
.param ramp=20u
Vpin  pin  0    dc {vdd} pwl(0 0 {ramp} {vdd} 40u {vdd})
Lbond pin  wire 1n
Rbond wire vdd  0.1

* ports, input quiet
Rs  rfin  0 50
RL  rfout 0 50

* gain_low from a logic buffer on the die's vdd, held low for high gain
Vmode mode 0     dc 0
Xmode gain_low mode vdd 0 sg13g2_buf_1

* power_down from a logic buffer, held low
Vpdc pdctl 0      dc 0
Xpdc power_down pdctl vdd 0 sg13g2_buf_1

Xdut rfin rfout vdd 0 gain_low power_down pail

* The reference's nmos gates and the start-up leg's gate start at 0 V. On the
* ramp every node starts there anyway. At full supply this is the reference's
* zero-current state, which it leaves through the start-up leg.
.ic v(xdut.xbias.ref_gate_n)=0 v(xdut.xbias.startup_gate)=0

.control
* corner's operating current at full supply
op
let i_operating = -i(vpin)

echo "i_operating = $&i_operating" > startup_ref.txt

set wr_singlescale
set wr_vecnames
save i(vpin) v(xdut.xbias.startup_gate)

* supply ramp from 0 V
tran 10n 40u 0 20n
let i_pail = -i(vpin)
let v_leg_gate = v(xdut.xbias.startup_gate)
wrdata startup.txt i_pail v_leg_gate

* full supply from the zero-current state
let v_full = @vpin[dc]
alter @vpin[pwl] = [ 0 $&v_full 40u $&v_full ]
tran 10n 40u 0 20n
let i_pail = -i(vpin)
let v_leg_gate = v(xdut.xbias.startup_gate)
wrdata startup_zero.txt i_pail v_leg_gate
.endc

.end
