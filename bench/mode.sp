PAIL gain settling after gain_low edges
* ==============================================================================
* mode.sp: 400 MHz tone while gain_low rises and falls
* ==============================================================================

.include ../netlist/pail.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supply through the bond wire
Vpin  pin  0    {vdd}
Lbond pin  wire 1n
Rbond wire vdd  0.1

* -40 dBm into 50 ohm is 3.16 mV peak, so the source EMF is 6.32 mV peak
Vs  src   0     dc 0 sin(0 6.325m 400meg)
Rs  src   rfin  50
RL  rfout 0     50

* gain_low from a logic buffer, driven from 50 ohm with 100 ps edges: low
* gain from 300 ns to 650 ns, high gain before and after
Vmode mode_src 0 pulse(0 {vdd} 300n 100p 100p 350n 2u)
Rmode mode_src mode 50
Xmode gain_low mode vdd 0 sg13g2_buf_1

* power_down from a logic buffer, held low
Vpdc pdctl 0      dc 0
Xpdc power_down pdctl vdd 0 sg13g2_buf_1

Xdut rfin rfout vdd 0 gain_low power_down pail

.control
set wr_singlescale
set wr_vecnames
save v(src) v(rfout) v(gain_low)
tran 10p 1000n 0 20p
wrdata mode.txt v(src) v(rfout) v(gain_low)
.endc

.end
