* ==============================================================================
* pail_bias.sp: PAIL bias reference and replicas
* ==============================================================================

.subckt pail_bias vbp vbc vzr vbg vbs vddi power_down vdd vss

* ==============================================================================
* Constant-gm reference
* ==============================================================================

XMN1    ref_gate_n  ref_gate_n  vss         vss         sg13_lv_nmos w=64u l=1u   ng=16 $ low Vdsat for XMN2 headroom, long L for matching
XMN2    ref_gate_p  ref_gate_n  vss         vss         sg13_lv_nmos w=64u l=1u   ng=16 $ matches XMN1
XMP3    ref_gate_n  ref_gate_p  ref_degen   ref_degen   sg13_lv_pmos w=80u l=0.2u ng=16 $ sixteen units, K = 4
XMP4    ref_gate_p  ref_gate_p  vddi        vddi        sg13_lv_pmos w=20u l=0.2u ng=4  $ four units set vbp; one unit's mismatch moved every core current by 8%
XRS     vddi        ref_degen   vss         rppd         w=8u      l=17.2u  b=0      $ 580 ohm, 60 uA per unit at tt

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

XRF     ref_gate_p  vbp   vss   rhigh        w=1u   l=3.25u b=0  $ 5 kohm, pole near 3 MHz with XCBP; 20 kohm held vbp 0.2 V low 0.8 us into a wake-up
XCBP1   vbp         vss   cap_cmim           w=57u  l=57u        $ two 4.9 pF plates to vss: tied to vddi, vbp followed its rise at a wake-up and took 4 us to come back
XCBP2   vbp         vss   cap_cmim           w=57u  l=57u

* ==============================================================================
* vzr, replica of one input inverter at 1:10
* ==============================================================================

XMZP    vzr   vbp   vddi  vddi  sg13_lv_pmos w=15u  l=0.2u ng=3  $ three pmos units, 180 uA at tt
XMZN    vzr   vzr   vss   vss   sg13_lv_nmos w=10.5u l=0.3u ng=2 $ core nmos at 1:10
* The eight plates date from the gain step's shunt on z, which returned its
* current into vzr. Rz's foot alone needs far less; they stay until the bias
* block is redrawn.
XCZ1    vzr   vss   cap_cmim                 w=65u  l=65u        $ eight 6.3 pF plates, 8 ohm at 400 MHz
XCZ2    vzr   vss   cap_cmim                 w=65u  l=65u
XCZ3    vzr   vss   cap_cmim                 w=65u  l=65u
XCZ4    vzr   vss   cap_cmim                 w=65u  l=65u
XCZ5    vzr   vss   cap_cmim                 w=65u  l=65u
XCZ6    vzr   vss   cap_cmim                 w=65u  l=65u
XCZ7    vzr   vss   cap_cmim                 w=65u  l=65u
XCZ8    vzr   vss   cap_cmim                 w=65u  l=65u

* ==============================================================================
* vbc, combiner pmos bias from its own diode
* ==============================================================================

* The diode runs at 3/5 of the vbp current density, so the combiner pmos sits
* at lower overdrive and its gm/Id matches the combiner nmos at every corner.
XMNC    vbc_diode  ref_gate_n  vss        vss   sg13_lv_nmos w=48u  l=1u   ng=12 $ three reference units, 180 uA at tt
XMCD    vbc_diode  vbc_diode   vddi       vddi  sg13_lv_pmos w=18.75u l=0.15u ng=5 $ five combiner pmos units; short L keeps the gate load on y2 small
XRC     vbc_diode  vbc         vss        rhigh        w=1u   l=13u   b=0         $ 20 kohm
XCBC    vbc        vss         cap_cmim                w=60u  l=60u               $ 5.4 pF to vss, as vbp

* ==============================================================================
* vbs, driver sink unit
* ==============================================================================

* The sink takes a threshold-referenced current, Vgs/R, so that it holds up at
* ss_cold where the constant-gm current falls to 58% of tt. XMBT and XRBT share
* three reference units. XMBS pulls a copy of XMBT's part from another three
* units at vbs, which leaves the sink unit exactly the resistor's current.
XMBP    vtr   vbp   vddi  vddi  sg13_lv_pmos w=15u  l=0.2u ng=3  $ three pmos units, 180 uA at tt
XMBT    vtr   vtr   vss   vss   sg13_lv_nmos w=40u  l=0.13u ng=8 $ Vgs near threshold
XRBT    vtr   vss   vss         rppd         w=2u   l=46u  b=0   $ 6 kohm, 67 uA at tt
XMBQ    vbs   vbp   vddi  vddi  sg13_lv_pmos w=15u  l=0.2u ng=3  $ as XMBP
XMBS    vbs   vtr   vss   vss   sg13_lv_nmos w=40u  l=0.13u ng=8 $ as XMBT
XMBN    vbs   vbs   vss   vss   sg13_lv_nmos w=4u   l=0.5u ng=1  $ driver sink unit
XCBS1   vbs   vss   cap_cmim                 w=57u  l=57u        $ two 4.9 pF plates
XCBS2   vbs   vss   cap_cmim                 w=57u  l=57u

* ==============================================================================
* vbg, filtered die supply for the follower's gate
* ==============================================================================

* The follower's output sits one Vgs below vbg. A replica follower fed from
* vddi cannot reach the gate voltage that leaves the sink its headroom at
* ss_hot, so the gate is biased from vdd itself, low-pass filtered.
* XMSG cuts the filter from vdd in power-down, where XMoff in the driver holds the
* follower's gate at vss through XRbias.
XMSG    vbg_s power_down vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1          $ carries only gate leakage
XRG     vbg_s vbg   vss   rppd         w=1u      l=76u    b=0        $ 20 kohm
XCBG1   vbg   vss   cap_cmim                 w=58u  l=58u        $ two 5.0 pF MIM plates, no gate leakage across XRG
XCBG2   vbg   vss   cap_cmim                 w=58u  l=58u

.ends pail_bias
