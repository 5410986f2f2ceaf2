PAIL two-tone intermodulation at 900 and 400 MHz, low-gain mode
* ==============================================================================
* linearity_low.sp: two -30 dBm tones with gain_low high
* ==============================================================================

.include ../netlist/pail.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supply through the bond wire
Vpin  pin  0    {vdd}
Lbond pin  wire 1n
Rbond wire vdd  0.1

* -30 dBm a tone into 50 ohm is 10 mV peak, so each source EMF is 20 mV peak. At
* -40 dBm the low-gain IM3 lies too close to the simulator's floor.
Vs1 src   mid   dc 0 sin(0 20m 895meg)
Vs2 mid   0     dc 0 sin(0 20m 905meg)
Rs  src   rfin  50
RL  rfout 0     50

* gain_low from a logic buffer on the die's vdd, held high for low gain
Vmode mode 0     dc {vdd}
Xmode gain_low mode vdd 0 sg13g2_buf_1

* power_down from a logic buffer, held low
Vpdc pdctl 0      dc 0
Xpdc power_down pdctl vdd 0 sg13g2_buf_1

Xdut rfin rfout vdd 0 gain_low power_down pail

* The 200 ns window after 100 ns of settling holds whole periods of 5 MHz, so
* every tone and IM3 product falls on a bin. The 8 ps step is kept because 4 ps
* moves IIP3 by less than 0.01 dB.
.control
set wr_singlescale
set wr_vecnames
save v(src) v(rfout)

* 895 and 905 MHz
tran 1p 300n 0 8p
wrdata linearity_900.txt v(src) v(rfout)

* 395 and 405 MHz
alter @vs1[sin] = [ 0 20m 395meg ]
alter @vs2[sin] = [ 0 20m 405meg ]
tran 1p 300n 0 8p
wrdata linearity_400.txt v(src) v(rfout)
.endc

.end
