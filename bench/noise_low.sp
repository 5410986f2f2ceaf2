PAIL noise figure in the low-gain mode, 300 MHz to 1 GHz
* ==============================================================================
* noise_low.sp: noise figure from .noise with gain_low high
* ==============================================================================

.include ../netlist/pail.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supply through the bond wire
Vpin  pin  0    {vdd}
Lbond pin  wire 1n
Rbond wire vdd  0.1

* Both port resistors are noiseless, so inoise is the amplifier's own noise and
* the noise figure can be referred to a 290 K source at any corner temperature.
Vs  src   0     dc 0 ac 1
Rs  src   rfin  50 noisy=0
RL  rfout 0     50 noisy=0

* gain_low from a logic buffer on the die's vdd, held high for low gain
Vmode mode 0     dc {vdd}
Xmode gain_low mode vdd 0 sg13g2_buf_1

* power_down from a logic buffer, held low
Vpdc pdctl 0      dc 0
Xpdc power_down pdctl vdd 0 sg13g2_buf_1

Xdut rfin rfout vdd 0 gain_low power_down pail

.control
set wr_singlescale
set wr_vecnames

* spectrum, 50 MHz steps so that 400 and 900 MHz are points
noise v(rfout) Vs lin 15 300meg 1g
setplot noise1
wrdata noise_low.txt inoise_spectrum
.endc

.end
