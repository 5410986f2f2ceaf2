PAIL model, input stage transfer for its Taylor coefficients
* ==============================================================================
* sweep_input.sp: DC transfer of pail_input from the source EMF
* ==============================================================================

.include header.spice
.include cells.spice
.include levels.spice

* Bias and supply are held at their levels, as their bypass holds them at RF.
Vvddi vddi  0     dc {vddi_dc}
Vvbp  vbp_a 0     dc {vbp_dc}

Xdut  x y1 y2 vbp vddi 0 pail_input

* The pmos gates follow x through their coupling capacitors at RF. At DC they
* are moved with x by moving their bias line by v(x) - x_dc.
Exref vbp   vbp_a x xref 1
Vxref xref  0     dc {x_dc}

* 50 ohm source resting at x's own level, swept about it
Vrest src_a 0     dc {x_dc}
Vstep src   src_a dc 0
Rs    src   x     50

* next stage as load, at its 900 MHz conductance
Rly1  y1    ly1   {r_load_y1}
Vly1  ly1   0     dc {y1_dc}
Rly2  y2    ly2   {r_load_y2}
Vly2  ly2   0     dc {y2_dc}

.control
set wr_singlescale
set wr_vecnames
option reltol=1e-7 vntol=1e-10 abstol=1e-14
dc vstep -20m 20m 0.5m
wrdata sweep.txt v(y1)
.endc

.end
