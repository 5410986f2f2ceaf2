PAIL supply power from a transient
* ==============================================================================
* power.sp: supply power with no input
* ==============================================================================

.include ../netlist/pail.sp

* supply through the bond wire
Vpin  pin  0    {vdd}
Lbond pin  wire 1n
Rbond wire vdd  0.1

* ports, input quiet
Rs  rfin  0 50
RL  rfout 0 50

Xdut rfin rfout vdd 0 pail

.control
save v(pin) i(vpin)
tran 0.1n 200n
let i_pail = -i(vpin)
set wr_singlescale
set wr_vecnames
wrdata power.txt i_pail v(pin)
.endc

.end
