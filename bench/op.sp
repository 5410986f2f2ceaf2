PAIL operating point, taken at the end of a transient
* ==============================================================================
* op.sp: headroom of the signal devices and combiner balance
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
* Device data are read at the end of a 1 us transient rather than from .op,
* which can fall back to a transient op silently and leave the reference in
* any state.
save v(xdut.z) v(xdut.vddi) v(xdut.xbyp.vddh) v(xdut.vddf) v(xdut.y1) v(xdut.out) v(vdd)
tran 1n 1u
print @n.xdut.xin.xmn1.nsg13_lv_nmos[vds] @n.xdut.xin.xmn1.nsg13_lv_nmos[vdss] @n.xdut.xin.xmn1.nsg13_lv_nmos[ids] > op.txt
print @n.xdut.xin.xmp1.nsg13_lv_pmos[vds] @n.xdut.xin.xmp1.nsg13_lv_pmos[vdss] @n.xdut.xin.xmp1.nsg13_lv_pmos[ids] >> op.txt
print @n.xdut.xin.xmn2.nsg13_lv_nmos[vds] @n.xdut.xin.xmn2.nsg13_lv_nmos[vdss] @n.xdut.xin.xmn2.nsg13_lv_nmos[ids] >> op.txt
print @n.xdut.xin.xmp2.nsg13_lv_pmos[vds] @n.xdut.xin.xmp2.nsg13_lv_pmos[vdss] @n.xdut.xin.xmp2.nsg13_lv_pmos[ids] >> op.txt
print @n.xdut.xcomb.xmna.nsg13_lv_nmos[vds] @n.xdut.xcomb.xmna.nsg13_lv_nmos[vdss] @n.xdut.xcomb.xmna.nsg13_lv_nmos[ids] >> op.txt
print @n.xdut.xcomb.xmnb.nsg13_lv_nmos[vds] @n.xdut.xcomb.xmnb.nsg13_lv_nmos[vdss] @n.xdut.xcomb.xmnb.nsg13_lv_nmos[ids] >> op.txt
print @n.xdut.xcomb.xmpa.nsg13_lv_pmos[vds] @n.xdut.xcomb.xmpa.nsg13_lv_pmos[vdss] @n.xdut.xcomb.xmpa.nsg13_lv_pmos[ids] >> op.txt
print @n.xdut.xcomb.xmpb.nsg13_lv_pmos[vds] @n.xdut.xcomb.xmpb.nsg13_lv_pmos[vdss] @n.xdut.xcomb.xmpb.nsg13_lv_pmos[ids] >> op.txt
print @n.xdut.xdrv.xmfol.nsg13_lv_nmos[vds] @n.xdut.xdrv.xmfol.nsg13_lv_nmos[vdss] @n.xdut.xdrv.xmfol.nsg13_lv_nmos[ids] >> op.txt
print @n.xdut.xdrv.xmsink.nsg13_lv_nmos[vds] @n.xdut.xdrv.xmsink.nsg13_lv_nmos[vdss] @n.xdut.xdrv.xmsink.nsg13_lv_nmos[ids] >> op.txt
print @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids] @n.xdut.xbias.xmn2.nsg13_lv_nmos[ids] @n.xdut.xbias.xmnc.nsg13_lv_nmos[ids] >> op.txt
print @n.xdut.xbias.xmp4.nsg13_lv_pmos[ids] @n.xdut.xbias.xmzp.nsg13_lv_pmos[ids] @n.xdut.xbias.xmbp.nsg13_lv_pmos[ids] @n.xdut.xbias.xmbq.nsg13_lv_pmos[ids] >> op.txt
print @n.xdut.xbias.xmcd.nsg13_lv_pmos[ids] @n.xdut.xbias.xmsp.nsg13_lv_pmos[ids] @n.xdut.xbias.xmp3.nsg13_lv_pmos[ids] @n.xdut.xbias.xmsg.nsg13_lv_pmos[ids] >> op.txt
print @n.xdut.xcomb.xmna.nsg13_lv_nmos[gm] @n.xdut.xcomb.xmnb.nsg13_lv_nmos[gm] @n.xdut.xcomb.xmpa.nsg13_lv_pmos[gm] @n.xdut.xcomb.xmpb.nsg13_lv_pmos[gm] >> op.txt
meas tran z_dc    find v(xdut.z)    at=1u
meas tran vddi_dc find v(xdut.vddi) at=1u
meas tran vddh_dc find v(xdut.xbyp.vddh) at=1u
meas tran vddf_dc find v(xdut.vddf) at=1u
meas tran vdd_dc  find v(vdd) at=1u
meas tran y_dc    find v(xdut.y1)   at=1u
meas tran out_dc  find v(xdut.out)  at=1u
echo "v(xdut.z) = $&z_dc" >> op.txt
echo "v(xdut.vddi) = $&vddi_dc" >> op.txt
echo "v(xdut.xbyp.vddh) = $&vddh_dc" >> op.txt
echo "v(xdut.vddf) = $&vddf_dc" >> op.txt
echo "v(vdd) = $&vdd_dc" >> op.txt
echo "v(xdut.y1) = $&y_dc" >> op.txt
echo "v(xdut.out) = $&out_dc" >> op.txt
.endc

.end
