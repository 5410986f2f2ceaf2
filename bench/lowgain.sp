PAIL low-gain mode, S-parameters in both modes
* ==============================================================================
* lowgain.sp: gain step, match and stability with gain_low high
* ==============================================================================

.include ../netlist/pail.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supply through the bond wire
Vpin  pin  0    {vdd}
Lbond pin  wire 1n
Rbond wire vdd  0.1

* ports
V1  rfin  0     dc 0 ac 1 portnum 1 z0 50
V2  rfout 0     dc 0 ac 0 portnum 2 z0 50

* gain_low from a logic buffer on the die's vdd
Vmode mode 0     dc 0
Xmode gain_low mode vdd 0 sg13g2_buf_1

* power_down from a logic buffer, held low
Vpdc pdctl 0      dc 0
Xpdc power_down pdctl vdd 0 sg13g2_buf_1

Xdut rfin rfout vdd 0 gain_low power_down pail

.control
set wr_singlescale
set wr_vecnames

* high gain, the step's reference
sp dec 40 10meg 10g
wrdata sparam_high.txt s_1_1 s_2_1 s_1_2 s_2_2

* low gain
let v_high = @vpin[dc]
alter vmode dc = $&v_high
sp dec 40 10meg 10g
wrdata sparam_low.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc

.end
