PAIL noise parameters in the low-gain mode, 300 MHz to 1 GHz
* ==============================================================================
* noise_params_low.sp: .noise from five source impedances, gain_low high
* ==============================================================================

.include ../netlist/pail.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supply through the bond wire
Vpin  pin  0    {vdd}
Lbond pin  wire 1n
Rbond wire vdd  0.1

* A noiseless source impedance Rs + jwLs + 1/jwCs, so inoise is the
* amplifier's own noise in series with it. Ls = 1 fH and Cs = 1 F stand for
* a short.
Vs  src   0     dc 0 ac 1
Rs  src   n1    50 noisy=0
Ls  n1    n2    1e-15
Cs  n2    rfin  1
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

* source 1
alter rs = 50
alter ls = 1e-15
alter cs = 1
noise v(rfout) Vs lin 15 300meg 1g
setplot previous
wrdata noise_params_low_1.txt inoise_spectrum
echo "source1_r = 50" > sources.txt
echo "source1_l = 1e-15" >> sources.txt
echo "source1_c = 1" >> sources.txt

* source 2
alter rs = 25
alter ls = 1e-15
alter cs = 1
noise v(rfout) Vs lin 15 300meg 1g
setplot previous
wrdata noise_params_low_2.txt inoise_spectrum
echo "source2_r = 25" >> sources.txt
echo "source2_l = 1e-15" >> sources.txt
echo "source2_c = 1" >> sources.txt

* source 3
alter rs = 100
alter ls = 1e-15
alter cs = 1
noise v(rfout) Vs lin 15 300meg 1g
setplot previous
wrdata noise_params_low_3.txt inoise_spectrum
echo "source3_r = 100" >> sources.txt
echo "source3_l = 1e-15" >> sources.txt
echo "source3_c = 1" >> sources.txt

* source 4
alter rs = 50
alter ls = 8e-09
alter cs = 1
noise v(rfout) Vs lin 15 300meg 1g
setplot previous
wrdata noise_params_low_4.txt inoise_spectrum
echo "source4_r = 50" >> sources.txt
echo "source4_l = 8e-09" >> sources.txt
echo "source4_c = 1" >> sources.txt

* source 5
alter rs = 50
alter ls = 1e-15
alter cs = 5e-12
noise v(rfout) Vs lin 15 300meg 1g
setplot previous
wrdata noise_params_low_5.txt inoise_spectrum
echo "source5_r = 50" >> sources.txt
echo "source5_l = 1e-15" >> sources.txt
echo "source5_c = 5e-12" >> sources.txt
.endc

.end
