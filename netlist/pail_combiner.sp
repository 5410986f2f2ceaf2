* ==============================================================================
* pail_combiner.sp: complementary summer of the two inverter outputs
* ==============================================================================

.subckt pail_combiner y1 y2 z vbc vzr vddi vss

* ------------------------------------------------------------------------------
* Summing pair
* ------------------------------------------------------------------------------
XMN   z   y1  vss  vss  sg13_lv_nmos w=63u l=0.3u ng=12   $ mirror of inverter 1 at 12/20 of its current
XMP   z   gp  vddi vddi sg13_lv_pmos w=112.5u l=0.15u ng=30 $ six times the vbc diode, gm within 5% of the nmos
XCC   y2  gp  cap_cmim w=52u l=52u                        $ 4 pF, divider loss under 0.1 dB
XRBC  gp  vbc vss  rhigh w=0.5u l=40u                     $ 100 kohm, noise far below the pair's

* ------------------------------------------------------------------------------
* Load
* ------------------------------------------------------------------------------
XRZ1  z   vzr vss  rppd w=2u l=4.65u                      $ three units sum to 212 ohm: z over y near 8 dB, z's DC level
XRZ2  z   vzr vss  rppd w=2u l=4.65u                      $ 2.3 squares each, so the sheet and not the heads sets the value
XRZ3  z   vzr vss  rppd w=2u l=4.65u

.ends pail_combiner
