* ==============================================================================
* pail_combiner.sp: complementary summer and gain step
* ==============================================================================

.subckt pail_combiner y1 y2 z vbc vzr gain_low vddi vss

* ------------------------------------------------------------------------------
* Summing pair
* ------------------------------------------------------------------------------
* The pair is split into an always-on part (a, 13% of the width) and a part
* (b) whose sources gain_low cuts, so the low gain is the ratio of the gm and
* z keeps its load in both modes. No switch touches y1, y2 or z, and the
* gates keep their bias, so a mode change settles in about 10 ns.
XMNa  z   y1  vss  vss  sg13_lv_nmos w=8u    l=0.3u  ng=2    $ one unit of two 4u fingers
XMNb  z   y1  ns   vss  sg13_lv_nmos w=56u   l=0.3u  ng=14   $ seven units; 64u in all, the mirror of inverter 1 at 12/20
XMPa  z   gp  vddi vddi sg13_lv_pmos w=15u   l=0.15u ng=4    $ four units of the vbc diode
XMPb  z   gp  ps   vddi sg13_lv_pmos w=97.5u l=0.15u ng=26   $ 30 units in all, six times the vbc diode
XCC   y2  gp  cap_cmim w=52u l=52u                           $ 4 pF, divider loss under 0.1 dB
XRBC  gp  vbc vss  rhigh w=0.5u l=40u                        $ 100 kohm, noise far below the pair's

* ------------------------------------------------------------------------------
* Gain step
* ------------------------------------------------------------------------------
* The switches sit on the b pair's sources, low-impedance nodes, where their
* junctions cost no bandwidth. Their on-resistance degenerates the b pair by
* about 5%, which costs 0.2 dB of S21 and 0.01 dB of NF at ss_hot; half the
* width cost 0.35 dB and 0.02 dB. Both gates come from a buffer on vddi, so in
* high gain the footer's gate sits at the filtered rail and the header's at vss.
XMF   ns  hg  vss  vss  sg13_lv_nmos w=200u  l=0.13u ng=20   $ footer
XMH   ps  lg  vddi vddi sg13_lv_pmos w=600u  l=0.13u ng=60   $ header

* gain_low buffer, off with vddi in power-down
XMBP1 hg  gain_low vddi vddi sg13_lv_pmos w=1u   l=0.13u ng=1
XMBN1 hg  gain_low vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMBP2 lg  hg       vddi vddi sg13_lv_pmos w=4u   l=0.13u ng=1
XMBN2 lg  hg       vss  vss  sg13_lv_nmos w=2u   l=0.13u ng=1

* ------------------------------------------------------------------------------
* Load
* ------------------------------------------------------------------------------
* z's budget: the four pair drains, Rz and 32 fF of drawn wiring (14 fF to ps
* and 7 fF to ns, under the b rows' plates), then the driver's coupling plate.
* z over y1 falls 0.7 dB from 300 MHz to 1 GHz at ss_hot with wiring
* resistance, against 3.3 dB with the old switch on z. The step costs 0.2 dB
* across the band, the same at 1 GHz as at 300 MHz.
* 181 ohm in three units; 212 ohm left the band 3.1 dB from flat at ss_hot
* with wiring resistance, and 171 ohm took the combiner's own gain row below
* 7.2 dB there.
XRZ1  z   vzr vss  rppd w=2u l=3.95u                         $ two squares each, so the sheet and not the heads sets the value
XRZ2  z   vzr vss  rppd w=2u l=3.95u
XRZ3  z   vzr vss  rppd w=2u l=3.95u

.ends pail_combiner
