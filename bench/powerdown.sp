PAIL standby, wake-up and cold start from a supply ramp
* ==============================================================================
* powerdown.sp: supply ramp with power_down high, wake-up, and a cold start
* ==============================================================================

.include ../netlist/pail.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Timeline: the supply ramps from 0 V over 20 us and power_down falls at 30 us.
* The tone runs from the edge for 6 us, and again from 18.5 to 19 us after it
* for the settled gain; the supply current is read 20 us after the edge.
.param ramp=20u wake=30u burst=6u late=18.5u late_length=0.5u stop=51u

* supply through the bond wire, ramped from 0 V
Vpin  pin  0    dc {vdd} pwl(0 0 {ramp} {vdd} {stop} {vdd})
Lbond pin  wire 1n
Rbond wire vdd  0.1

* current into PAIL's own vdd pin, without the bench's logic buffers
Vipail vdd vdd_pail dc 0

* -40 dBm at 400 MHz into 50 ohm is 3.16 mV peak, so the source EMF is 6.32 mV
* peak; the burst's envelope comes from tone_on, 0 or 1
Vburst tone_on 0 pwl(0 0 {wake} 0 {wake+1n} 1 {wake+burst} 1 {wake+burst+1n} 0
+ {wake+late} 0 {wake+late+1n} 1 {wake+late+late_length} 1 {wake+late+late_length+1n} 0 {stop} 0)
Btone src   0  v = 6.325m * v(tone_on) * sin(2 * pi * 400meg * (time - {wake}))
Rs    src   rfin  50
RL    rfout 0     50

* gain_low from a logic buffer on the die's vdd, held low for high gain
Vmode mode 0     dc 0
Xmode gain_low mode vdd 0 sg13g2_buf_1

* power_down from a logic buffer, driven from 50 ohm with 100 ps edges. The
* logic shares the rail, so its high level follows the ramp; it falls at wake.
Vpdc  pd_src 0 pwl(0 0 {ramp} {vdd} {wake} {vdd} {wake+100p} 0 {stop} 0)
Rpdc  pd_src pdctl 50
Xpdc  power_down pdctl vdd 0 sg13g2_buf_1

Xdut rfin rfout vdd_pail 0 gain_low power_down pail

* The logic's own 100 pF of decoupling, idle, as in the supply-rejection bench
XDECAP 0 vdd 0 0 sg13_lv_nmos w=720u l=10u ng=72

.control
set wr_singlescale
set wr_vecnames
save i(vipail) v(vdd) v(power_down) v(src) v(rfout) v(xdut.xbias.startup_gate)

* wake-up: standby through the ramp, then power_down falls; v_leg_gate is
* the gate of the reference's start-up leg
tran 10n 51u 0 20n
let i_pail = i(vipail)
let v_leg_gate = v(xdut.xbias.startup_gate)
wrdata powerdown_wake.txt i_pail v_leg_gate v(vdd) v(power_down) v(src) v(rfout)

* cold start: the same ramp with power_down low and no tone
alter @vpdc[pwl] = [ 0 0 51u 0 ]
alter @vburst[pwl] = [ 0 0 51u 0 ]
tran 10n 51u 0 20n
let i_pail = i(vipail)
wrdata powerdown_cold.txt i_pail v(vdd) v(power_down)
.endc

.end
