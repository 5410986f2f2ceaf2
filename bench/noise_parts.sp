PAIL noise contributions at 300 MHz, schematic
* ==============================================================================
* noise_parts.sp: share of the gate bias resistors in the output noise
* ==============================================================================

.include ../netlist/pail.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supply through the bond wire
Vpin  pin  0    {vdd}
Lbond pin  wire 1n
Rbond wire vdd  0.1

* noiseless ports, so the shares are of the amplifier's own noise
Vs  src   0     dc 0 ac 1
Rs  src   rfin  50 noisy=0
RL  rfout 0     50 noisy=0

* gain_low from a logic buffer on the die's vdd, held low for high gain
Vmode mode 0     dc 0
Xmode gain_low mode vdd 0 sg13g2_buf_1

* power_down from a logic buffer, held low
Vpdc pdctl 0      dc 0
Xpdc power_down pdctl vdd 0 sg13g2_buf_1

Xdut rfin rfout vdd 0 gain_low power_down pail

.control
set wr_singlescale
set wr_vecnames

* Device names come from the schematic, so this deck runs on schematics only.
noise v(rfout) Vs lin 2 299.5meg 300.5meg 1
print all > noise_parts.txt
.endc

.end
