PAIL input stage gain, combiner as load
* ==============================================================================
* block_input.sp: input stage gain from x to y1
* ==============================================================================

.include ../netlist/pail_input.sp
.include ../netlist/pail_combiner.sp
.include ../netlist/pail_bias.sp
.include ../netlist/pail_bypass.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supply through the bond wire
Vpin  pin  0    {vdd}
Lbond pin  wire 1n
Rbond wire vdd  0.1

* 50 ohm source and the input DC block
Vs    src  0    dc 0 ac 1
Rs    src  rfin 50
XCIN1 x rfin cap_cmim w=71u l=71u
XCIN2 x rfin cap_cmim w=71u l=71u
XCIN3 x rfin cap_cmim w=71u l=71u
XCIN4 x rfin cap_cmim w=71u l=71u

* power_down from a logic buffer, held low
Vpdc pdctl 0      dc 0
Xpdc power_down pdctl vdd 0 sg13g2_buf_1

Xdut  x  y1 y2 vbp vddi 0             pail_input
Xcomb y1 y2 z  vbc vzr gain_low vddi 0        pail_combiner
Xbias vbp vbc vzr vbg vbs vddi power_down vdd 0       pail_bias
Xbyp  vddi vddf power_down vdd 0                       pail_bypass

.control
ac lin 1 900meg 900meg
let gain = db(v(y1)/v(x))
echo "gain_db = $&gain"
.endc

.end
