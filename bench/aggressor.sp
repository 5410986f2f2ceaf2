PAIL gain with the logic toggling on the shared rail
* ==============================================================================
* aggressor.sp: 400 MHz tone gain and clock spurs, logic on
* ==============================================================================

.include ../netlist/pail.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supply through the bond wire
Vpin  pin  0    {vdd}
Lbond pin  wire 1n
Rbond wire vdd  0.1

* -40 dBm into 50 ohm is 3.16 mV peak, so the source EMF is 6.32 mV peak
Vs  src   0     dc 0 ac 1 sin(0 6.325m 400meg)
Rs  src   rfin  50
RL  rfout 0     50

* gain_low from a logic buffer on the die's vdd, held low for high gain
Vmode mode 0     dc 0
Xmode gain_low mode vdd 0 sg13g2_buf_1

* power_down from a logic buffer, held low
Vpdc pdctl 0      dc 0
Xpdc power_down pdctl vdd 0 sg13g2_buf_1

Xdut rfin rfout vdd 0 gain_low power_down pail

* ------------------------------------------------------------------------------
* Logic on the die's vdd
* ------------------------------------------------------------------------------
* 48 MHz clock, 100 ps edges, from 50 ohm
Vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 10.3167n 20.8333n)
Rclk clk_src clk 50

Xdrive drive clk vdd 0 sg13g2_buf_16

XB0  q0  drive vdd 0 sg13g2_buf_8
XB1  q1  drive vdd 0 sg13g2_buf_8
XB2  q2  drive vdd 0 sg13g2_buf_8
XB3  q3  drive vdd 0 sg13g2_buf_8
XB4  q4  drive vdd 0 sg13g2_buf_8
XB5  q5  drive vdd 0 sg13g2_buf_8
XB6  q6  drive vdd 0 sg13g2_buf_8
XB7  q7  drive vdd 0 sg13g2_buf_8
XB8  q8  drive vdd 0 sg13g2_buf_8
XB9  q9  drive vdd 0 sg13g2_buf_8
XB10 q10 drive vdd 0 sg13g2_buf_8
XB11 q11 drive vdd 0 sg13g2_buf_8
XB12 q12 drive vdd 0 sg13g2_buf_8
XB13 q13 drive vdd 0 sg13g2_buf_8
XB14 q14 drive vdd 0 sg13g2_buf_8
XB15 q15 drive vdd 0 sg13g2_buf_8
XB16 q16 drive vdd 0 sg13g2_buf_8
XB17 q17 drive vdd 0 sg13g2_buf_8
XB18 q18 drive vdd 0 sg13g2_buf_8
XB19 q19 drive vdd 0 sg13g2_buf_8
XB20 q20 drive vdd 0 sg13g2_buf_8
XB21 q21 drive vdd 0 sg13g2_buf_8
XB22 q22 drive vdd 0 sg13g2_buf_8
XB23 q23 drive vdd 0 sg13g2_buf_8
XB24 q24 drive vdd 0 sg13g2_buf_8
XB25 q25 drive vdd 0 sg13g2_buf_8
XB26 q26 drive vdd 0 sg13g2_buf_8
XB27 q27 drive vdd 0 sg13g2_buf_8
XB28 q28 drive vdd 0 sg13g2_buf_8
XB29 q29 drive vdd 0 sg13g2_buf_8
XB30 q30 drive vdd 0 sg13g2_buf_8
XB31 q31 drive vdd 0 sg13g2_buf_8

* 100 fF of wire on each output
XW0  q0  0 cparasitic c=100f
XW1  q1  0 cparasitic c=100f
XW2  q2  0 cparasitic c=100f
XW3  q3  0 cparasitic c=100f
XW4  q4  0 cparasitic c=100f
XW5  q5  0 cparasitic c=100f
XW6  q6  0 cparasitic c=100f
XW7  q7  0 cparasitic c=100f
XW8  q8  0 cparasitic c=100f
XW9  q9  0 cparasitic c=100f
XW10 q10 0 cparasitic c=100f
XW11 q11 0 cparasitic c=100f
XW12 q12 0 cparasitic c=100f
XW13 q13 0 cparasitic c=100f
XW14 q14 0 cparasitic c=100f
XW15 q15 0 cparasitic c=100f
XW16 q16 0 cparasitic c=100f
XW17 q17 0 cparasitic c=100f
XW18 q18 0 cparasitic c=100f
XW19 q19 0 cparasitic c=100f
XW20 q20 0 cparasitic c=100f
XW21 q21 0 cparasitic c=100f
XW22 q22 0 cparasitic c=100f
XW23 q23 0 cparasitic c=100f
XW24 q24 0 cparasitic c=100f
XW25 q25 0 cparasitic c=100f
XW26 q26 0 cparasitic c=100f
XW27 q27 0 cparasitic c=100f
XW28 q28 0 cparasitic c=100f
XW29 q29 0 cparasitic c=100f
XW30 q30 0 cparasitic c=100f
XW31 q31 0 cparasitic c=100f

* The logic's own 100 pF of decoupling, one thin-oxide MOS capacitor
* (about 14 fF/um2 in inversion, 7,200 um2 of gate).
XDECAP 0 vdd 0 0 sg13_lv_nmos w=720u l=10u ng=72

.control
set wr_singlescale
set wr_vecnames

* AC reference, 400 to 928 MHz on the 4 MHz bins of the spur window
ac lin 133 400meg 928meg
let gain = 2*v(rfout)/v(src)
wrdata aggressor_ac.txt gain

* transient, tone and logic together
save v(src) v(rfout)
tran 2p 350n 0 5p
wrdata aggressor_tran.txt v(src) v(rfout)
.endc

.end
