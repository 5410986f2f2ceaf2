* ==============================================================================
* pail.sp: PAIL wideband LNA, top level
* ==============================================================================

.include pail_input.sp
.include pail_combiner.sp
.include pail_driver.sp
.include pail_bias.sp
.include pail_bypass.sp

.subckt pail rfin rfout vdd vss gain_low power_down

* ------------------------------------------------------------------------------
* Input DC block, 30 pF
* ------------------------------------------------------------------------------
* Bottom plates face the pins, so their substrate capacitance hangs on the pads.
XCIN1 x rfin cap_cmim w=71u l=71u                  $ four 7.6 pF plates, 30 pF
XCIN2 x rfin cap_cmim w=71u l=71u
XCIN3 x rfin cap_cmim w=71u l=71u
XCIN4 x rfin cap_cmim w=71u l=71u

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
Xin   x  y1 y2 vbp vddi vss         pail_input
Xcomb y1 y2 z  vbc vzr gain_low vddi vss     pail_combiner
Xdrv  z  out vbg vbs power_down vddf vss  pail_driver
Xbias vbp vbc vzr vbg vbs vddi power_down vdd vss       pail_bias
Xbyp  vddi vddf power_down vdd vss                       pail_bypass

* ------------------------------------------------------------------------------
* Output DC block, 7.5 pF
* ------------------------------------------------------------------------------
* Two 3.75 pF plates, 7.5 pF. With the 50 ohm load the block is a high-pass
* near 300 MHz, which takes 1.5 dB off the band's low end and nothing in
* noise, so the high-gain band stays within 3 dB at ss_hot. 20 pF left 4.0 dB;
* a smaller plate costs the driver's own gain row at 900 MHz. S22 is about
* -4 dB at 300 MHz and, at 1 GHz, worse than -10 dB at tt and ff_cold.
XCOUT1 out rfout cap_cmim w=50u l=50u
XCOUT2 out rfout cap_cmim w=50u l=50u

* Pad-side shunt: a little loss at the output port keeps abs(S22) below 1
* behind Cout at low frequency, where S12 is too small to matter, so mu
* keeps margin from 10 MHz.
XRSH   rfout vss vss rppd w=2u l=7.4u b=0             $ 1 kohm, about 0.4 dB of gain into 50 ohm

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
XCWRFIN  rfin  vss cparasitic c=300f               $ Cin bottom plate to substrate
XCWRFOUT rfout vss cparasitic c=200f               $ Cout bottom plate to substrate
XCWX     x     vss cparasitic c=40f
XCWY1    y1    vss cparasitic c=20f
XCWY2    y2    vss cparasitic c=20f
XCWZ     z     vss cparasitic c=40f                $ z from the combiner to the driver
XCWOUT   out   vss cparasitic c=30f
XCWVBP   vbp   vss cparasitic c=20f
XCWVBC   vbc   vss cparasitic c=20f
XCWVZR   vzr   vss cparasitic c=20f
XCWVBG   vbg   vss cparasitic c=10f
XCWVBS   vbs   vss cparasitic c=10f

.ends pail
