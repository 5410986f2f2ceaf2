PAIL bias start-up from a zero-volt supply ramp
* ==============================================================================
* startup.sp: supply ramp 0 V to vdd in 20 us, 40 us run
* ==============================================================================

.include ../netlist/pail.sp

* The dc value serves the operating point; the transient starts from the
* ramp's 0 V.
Vpin  pin  0    dc {vdd} pwl(0 0 20u {vdd} 40u {vdd})
Lbond pin  wire 1n
Rbond wire vdd  0.1

* ports, input quiet
Rs  rfin  0 50
RL  rfout 0 50

Xdut rfin rfout vdd 0 pail

.control
* corner's operating current at full supply
op
let i_operating = -i(vpin)

* typical supply current at tt, from the power bench
let i_typical = 8.9e-3
echo "i_typical = $&i_typical" > startup_ref.txt
echo "i_operating = $&i_operating" >> startup_ref.txt

save i(vpin) @n.xdut.xbias.xmsu.nsg13_lv_nmos[ids] @n.xdut.xbias.xmp4.nsg13_lv_pmos[ids]
tran 10n 40u 0 20n
let i_pail = -i(vpin)
let i_startup = @n.xdut.xbias.xmsu.nsg13_lv_nmos[ids]
let i_reference = @n.xdut.xbias.xmp4.nsg13_lv_pmos[ids]
set wr_singlescale
set wr_vecnames
wrdata startup.txt i_pail i_startup i_reference
.endc

.end
