PAIL model, output driver transfer for its Taylor coefficients
* ==============================================================================
* sweep_driver.sp: DC transfer of pail_driver from z
* ==============================================================================

.include header.spice
.include cells.spice
.include levels.spice

* Bias and supply are held at their levels, as their bypass holds them at RF.
Vvdd  vdd   0     dc {vdd_dc}
Vvbs  vbs   0     dc {vbs_dc}
Vvbg  vbg_a 0     dc {vbg_dc}

Xdut  z out vbg vbs vdd 0 pail_driver

* The follower's gate follows z through its coupling capacitor at RF, so at
* DC its bias line moves with z instead.
Vz    z_a   0     dc {z_dc}
Vstep z     z_a   dc 0
Ezref vbg   vbg_a z z_a 1

* The output network (Cout, the pad shunt and the 50 ohm load) is open at
* DC, so it enters as its 900 MHz conductance from out's own level.
Rlout out   lout  {r_load_out}
Vlout lout  0     dc {out_dc}

.control
set wr_singlescale
set wr_vecnames
option reltol=1e-7 vntol=1e-10 abstol=1e-14
dc vstep -100m 100m 2m
wrdata sweep.txt v(out)
.endc

.end
