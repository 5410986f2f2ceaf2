PAIL settling after a 1 ns input pulse
* ==============================================================================
* settling.sp: output ringing after a 10 mV, 1 ns pulse
* ==============================================================================

.include ../netlist/pail.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supply through the bond wire
Vpin  pin  0    {vdd}
Lbond pin  wire 1n
Rbond wire vdd  0.1

* 10 mV, 1 ns pulse with 50 ps edges from 50 ohm
Vs  src   0     pulse(0 10m 10n 50p 50p 1n 1)
Rs  src   rfin  50
RL  rfout 0     50

* gain_low from a logic buffer on the die's vdd, held low for high gain
Vmode mode 0     dc 0
Xmode gain_low mode vdd 0 sg13g2_buf_1

* power_down from a logic buffer, held low
Vpdc pdctl 0      dc 0
Xpdc power_down pdctl vdd 0 sg13g2_buf_1

Xdut rfin rfout vdd 0 gain_low power_down pail

.control
save v(src) v(rfout)
tran 5p 55n 0 10p
set wr_singlescale
set wr_vecnames
wrdata settling.txt v(src) v(rfout)
.endc

.end
