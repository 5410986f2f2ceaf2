* ==============================================================================
* pail_input.sp: mutually noise-canceling inverter pair
* ==============================================================================

.subckt pail_input x y1 y2 vbp vddi vss

* ------------------------------------------------------------------------------
* Inverter 1
* ------------------------------------------------------------------------------
XMN1  y1  x   vss  vss  sg13_lv_nmos w=105u l=0.3u ng=20  $ L=0.3u lowers Vth, so y leaves the pmos headroom at ss_hot
XMP1  y1  g1  vddi vddi sg13_lv_pmos w=150u l=0.2u ng=30  $ 30 units of the vbp mirror, 1.8 mA at tt
XRF1  x   y1  vss  rppd w=2u l=9u               $ 1.2 kohm, Rin near 50 ohm up to 1 GHz at ss_hot
XCC1  x   g1  cap_cmim w=52u l=52u                       $ 4 pF, divider loss under 0.1 dB
XRB1  g1  vbp vss  rhigh w=0.5u l=40u                    $ 100 kohm, noise far below the pair's

* ------------------------------------------------------------------------------
* Inverter 2, identical to inverter 1
* ------------------------------------------------------------------------------
XMN2  y2  x   vss  vss  sg13_lv_nmos w=105u l=0.3u ng=20
XMP2  y2  g2  vddi vddi sg13_lv_pmos w=150u l=0.2u ng=30
XRF2  x   y2  vss  rppd w=2u l=9u 
XCC2  x   g2  cap_cmim w=52u l=52u
XRB2  g2  vbp vss  rhigh w=0.5u l=40u

.ends pail_input
