PAIL model, combining stage transfer for its Taylor coefficients
* ==============================================================================
* sweep_combiner.sp: DC transfer of pail_combiner from y1 and y2 together
* ==============================================================================

.include header.spice
.include cells.spice
.include levels.spice

* Bias and supply are held at their levels, as their bypass holds them at RF.
* This matters for vzr, whose replica has far more resistance at DC than Rz.
Vvddi vddi  0     dc {vddi_dc}
Vvzr  vzr   0     dc {vzr_dc}
Vvbc  vbc_a 0     dc {vbc_dc}

Xdut  y1 y2 z vbc vzr vddi 0 pail_combiner

* Both inverter outputs carry the same signal. The pmos gate follows y2
* through its coupling capacitor at RF, so at DC its bias line moves instead.
Vy1   y1_a  0     dc {y1_dc}
Vstep y1    y1_a  dc 0
Vy2   y2_a  0     dc {y2_dc}
Ey2   y2    y2_a  y1 y1_a 1
Eyref vbc   vbc_a y2 y2_a 1

* next stage as load, at its 900 MHz conductance
Rlz   z     lz    {r_load_z}
Vlz   lz    0     dc {z_dc}

.control
set wr_singlescale
set wr_vecnames
option reltol=1e-7 vntol=1e-10 abstol=1e-14
dc vstep -50m 50m 1m
wrdata sweep.txt v(z)
.endc

.end
