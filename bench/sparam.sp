PAIL S-parameters, 10 MHz to 10 GHz
* ==============================================================================
* sparam.sp: two-port S-parameters with the bond wire
* ==============================================================================

.include ../netlist/pail.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supply through the bond wire
Vpin  pin  0    {vdd}
Lbond pin  wire 1n
Rbond wire vdd  0.1

* ports
V1 rfin  0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50

* gain_low from a logic buffer on the die's vdd, held low for high gain
Vmode mode 0     dc 0
Xmode gain_low mode vdd 0 sg13g2_buf_1

* power_down from a logic buffer, held low
Vpdc pdctl 0      dc 0
Xpdc power_down pdctl vdd 0 sg13g2_buf_1

Xdut rfin rfout vdd 0 gain_low power_down pail

.control
sp dec 40 10meg 10g
set wr_singlescale
set wr_vecnames
wrdata sparam.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc

.end
