PAIL supply power from a transient
* ==============================================================================
* power.sp: supply power with no input
* ==============================================================================

.include ../netlist/pail.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supply through the bond wire
Vpin  pin  0    {vdd}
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

.control
save v(pin) i(vpin)
tran 0.1n 200n
let i_pail = -i(vpin)
set wr_singlescale
set wr_vecnames
wrdata power.txt i_pail v(pin)
.endc

.end
