PAIL standby current through a supply ramp with power_down high
* ==============================================================================
* standby.sp: supply ramp from 0 V with power_down held high, 30 us
* ==============================================================================

.include ../netlist/pail.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supply through the bond wire, ramped from 0 V over 20 us
Vpin  pin  0    dc {vdd} pwl(0 0 20u {vdd} 30u {vdd})
Lbond pin  wire 1n
Rbond wire vdd  0.1

* current into PAIL's own vdd pin, without the bench's logic buffers
Vipail vdd vdd_pail dc 0

* ports, input quiet
Rs  rfin  0 50
RL  rfout 0 50

* gain_low from a logic buffer on the die's vdd, held low
Vmode mode 0     dc 0
Xmode gain_low mode vdd 0 sg13g2_buf_1

* power_down from a logic buffer on the same rail, so its high level follows
* the ramp
Vpdc  pdctl 0 pwl(0 0 20u {vdd} 30u {vdd})
Xpdc  power_down pdctl vdd 0 sg13g2_buf_1

Xdut rfin rfout vdd_pail 0 gain_low power_down pail

.control
set wr_singlescale
set wr_vecnames
save i(vipail) v(power_down)
tran 10n 30u 0 20n
let i_pail = i(vipail)
wrdata standby.txt i_pail v(power_down)
.endc

.end
