PAIL driver gain, whole chain from the source
* ==============================================================================
* block_driver.sp: driver gain from z to rfout
* ==============================================================================

.include ../netlist/pail_input.sp
.include ../netlist/pail_combiner.sp
.include ../netlist/pail_driver.sp
.include ../netlist/pail_bias.sp
.include ../netlist/pail_bypass.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supply through the bond wire
Vpin  pin  0    {vdd}
Lbond pin  wire 1n
Rbond wire vdd  0.1

* The input stage drives y1 and y2 from a 50 ohm source behind the DC block
Vs    src  0    dc 0 ac 1
Rs    src  rfin 50
XCIN1 x rfin cap_cmim w=71u l=71u
XCIN2 x rfin cap_cmim w=71u l=71u
XCIN3 x rfin cap_cmim w=71u l=71u
XCIN4 x rfin cap_cmim w=71u l=71u

* output DC block into 50 ohm
XCOUT1 out rfout cap_cmim w=50u l=50u
XCOUT2 out rfout cap_cmim w=50u l=50u
RL     rfout 0   50

* gain_low from a logic buffer, held low for high gain
Vmode mode 0 dc 0
Xmode gain_low mode vdd 0 sg13g2_buf_1

* power_down from a logic buffer, held low
Vpdc pdctl 0      dc 0
Xpdc power_down pdctl vdd 0 sg13g2_buf_1

Xin   x  y1 y2 vbp vddi 0             pail_input
Xcomb y1 y2 z  vbc vzr gain_low vddi 0        pail_combiner
Xdut  z  out vbg vbs power_down vddf 0  pail_driver
Xbias vbp vbc vzr vbg vbs vddi power_down vdd 0       pail_bias
Xbyp  vddi vddf power_down vdd 0                       pail_bypass

.control
ac lin 1 900meg 900meg
let gain = db(v(rfout)/v(z))
echo "gain_db = $&gain"
.endc

.end
