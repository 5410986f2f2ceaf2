PAIL model, whole-circuit noise for the agreement figure
* ==============================================================================
* circuit_noise.sp: transistor noise figure at the model's frequencies
* ==============================================================================

.include header.spice
.include cells.spice
.include stdcells.spice
.include levels.spice

* supply through the bond wire
Vpin  pin  0    {vdd}
Lbond pin  wire 1n
Rbond wire vdd  0.1

* noiseless ports, as in the noise bench
Vs  src   0     dc 0 ac 1
Rs  src   rfin  50 noisy=0
RL  rfout 0     50 noisy=0

* gain_low from a logic buffer at the mode's level
Vmode mode 0     dc {mode_low*vdd}
Xmode gain_low mode vdd 0 sg13g2_buf_1

* power_down from a logic buffer, held low
Vpdc pdctl 0      dc 0
Xpdc power_down pdctl vdd 0 sg13g2_buf_1

Xdut rfin rfout vdd 0 gain_low power_down pail

.control
set wr_singlescale
set wr_vecnames
noise v(rfout) Vs lin 15 300meg 1g
setplot previous
wrdata circuit_noise.txt inoise_spectrum
.endc

.end
