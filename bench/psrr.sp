PAIL supply rejection, bond wire and bypass in
* ==============================================================================
* psrr.sp: in-band S21 against supply-to-output gain
* ==============================================================================

.include ../netlist/pail.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supply through the bond wire
Vpin  pin  0    dc {vdd} ac 0
Lbond pin  wire 1n
Rbond wire vdd  0.1

* ports
Vs  src   0     dc 0 ac 1
Rs  src   rfin  50
RL  rfout 0     50

* gain_low from a logic buffer on the die's vdd, held low for high gain
Vmode mode 0     dc 0
Xmode gain_low mode vdd 0 sg13g2_buf_1

* power_down from a logic buffer, held low
Vpdc pdctl 0      dc 0
Xpdc power_down pdctl vdd 0 sg13g2_buf_1

Xdut rfin rfout vdd 0 gain_low power_down pail

* The logic's own 100 pF of decoupling shares the die's vdd, as in the
* aggressor bench, so the rail resonance is the one on the die.
XDECAP 0 vdd 0 0 sg13_lv_nmos w=720u l=10u ng=72

.control
set wr_singlescale
set wr_vecnames

* signal run
ac dec 40 10meg 1.2g
let gain = 2*v(rfout)/v(src)
wrdata psrr_signal.txt gain

* supply run
alter @vs[acmag] = 0
alter @vpin[acmag] = 1
ac dec 40 10meg 1.2g
let gain = v(rfout)/v(pin)
wrdata psrr_supply.txt gain
.endc

.end
