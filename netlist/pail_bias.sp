* ==============================================================================
* pail_bias.sp: PAIL bias reference, replicas and rail filter
* ==============================================================================

.subckt pail_bias vbp vzr vbg vbs vddi vdd vss

* ==============================================================================
* Rail filter and bypass
* ==============================================================================

* Riso is 18 ohm rather than 25 so that the input pmos keeps its headroom at
* ss_hot. The supply rejection has margin to spare at 20 MHz.
XRISO   vdd   vddi  vss   rppd         w=30u     l=1.8u   b=0        $ 18 ohm, 0.2 mA/um at 6 mA, wide for accuracy
XCCORE  vss   vddi  vss   vss   sg13_lv_nmos w=27000u l=3u  ng=2700 $ 1.0 nF, short L keeps channel ESR below 0.05 ohm
XCVDD   vss   vdd   vss   vss   sg13_lv_nmos w=1800u  l=3u  ng=180  $ 70 pF, resonance with 1 nH stays above 580 MHz

* ==============================================================================
* Constant-gm reference
* ==============================================================================

XMN1    ref_gate_n  ref_gate_n  vss         vss         sg13_lv_nmos w=16u l=1u   ng=4  $ low Vdsat for XMN2 headroom, long L for matching
XMN2    ref_gate_p  ref_gate_n  vss         vss         sg13_lv_nmos w=16u l=1u   ng=4  $ matches XMN1
XMP3    ref_gate_n  ref_gate_p  ref_degen   ref_degen   sg13_lv_pmos w=20u l=0.2u ng=4  $ four units, K = 4
XMP4    ref_gate_p  ref_gate_p  vddi        vddi        sg13_lv_pmos w=5u  l=0.2u ng=1  $ one unit, sets vbp
XRS     vddi        ref_degen   vss         rppd         w=2u      l=17.2u  b=0      $ 2.3 kohm, 60 uA per unit at tt

* ==============================================================================
* Start-up
* ==============================================================================

* XMSU pulls ref_gate_p low while ref_gate_n is still at 0 V. Once XMN1 conducts,
* XMSD holds startup_gate near 0 V and XMSU leaks well under 1 nA.
XMSP    startup_gate  vss           vddi  vddi  sg13_lv_pmos w=0.5u l=10u ng=1  $ weak pull-up, about 1 uA
XMSD    startup_gate  ref_gate_n    vss   vss   sg13_lv_nmos w=2u   l=0.5u ng=1  $ overpowers XMSP at every corner
XMSU    ref_gate_p    startup_gate  vss   vss   sg13_lv_nmos w=1u   l=1u   ng=1  $ a few uA of kick is enough

* ==============================================================================
* vbp filter
* ==============================================================================

XRF     ref_gate_p  vbp   vss   rhigh        w=1u   l=13u   b=0  $ 20 kohm, pole near 0.8 MHz with XCBP
XCBP    vbp         vddi  cap_cmim           w=80u  l=80u        $ 9.6 pF to vddi so vbp tracks the rail

* ==============================================================================
* vzr, replica of one input inverter at 1:10
* ==============================================================================

XMZP    vzr   vbp   vddi  vddi  sg13_lv_pmos w=15u  l=0.2u ng=3  $ three pmos units, 180 uA at tt
XMZN    vzr   vzr   vss   vss   sg13_lv_nmos w=10.5u l=0.3u ng=2 $ core nmos at 1:10
XCZ     vzr   vss   cap_cmim                 w=130u l=130u       $ 25 pF, 16 ohm at 400 MHz

* ==============================================================================
* vbs, driver sink unit
* ==============================================================================

XMBP    vbs   vbp   vddi  vddi  sg13_lv_pmos w=5u   l=0.2u ng=1  $ one pmos unit, 60 uA at tt
XMBN    vbs   vbs   vss   vss   sg13_lv_nmos w=4u   l=0.5u ng=1  $ driver sink unit
XCBS    vbs   vss   cap_cmim                 w=80u  l=80u        $ 9.6 pF

* ==============================================================================
* vbg, filtered die supply for the follower's gate
* ==============================================================================

* The follower's output sits one Vgs below vbg. A replica follower fed from
* vddi cannot reach the gate voltage that leaves the sink its headroom at
* ss_hot, so the gate is biased from vdd itself, low-pass filtered.
XRG     vdd   vbg   vss   rppd         w=1u      l=76u    b=0        $ 20 kohm
XCBG    vbg   vss   cap_cmim                 w=82u  l=82u        $ 10 pF MIM, no gate leakage across XRG

* ==============================================================================
* Wire loads
* ==============================================================================

XCW1    ref_gate_p       vss  cparasitic  c=10f  $ four drains and gates, XRF end
XCW2    ref_gate_n       vss  cparasitic  c=10f  $ three gates and two drains
XCW3    ref_degen        vss  cparasitic  c=5f   $ short strap from XRS to XMP3
XCW4    startup_gate     vss  cparasitic  c=3f   $ local to the start-up leg

.ends pail_bias
