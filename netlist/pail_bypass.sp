* ==============================================================================
* pail_bypass.sp: PAIL rail filters, bypass and power-down header
* ==============================================================================

* The bypass stays outside the drawn blocks: XCVDD and XCCORE alone are 1.8 nF
* of MOS capacitance, which the SoC places under its own supply grid.
.subckt pail_bypass vddi vddf power_down vdd vss

* ==============================================================================
* Power-down header
* ==============================================================================

* power_down high turns XMHDR off and cuts every rail and bypass behind it:
* the MOS capacitors leak through their gates, 35 uA a nF at tt. XRramp and
* the header's own gate capacitance ramp its gate down over about 1 us, so
* the 1.9 nF behind it charge from the shared rail at a few mA above the
* operating current, not tens.
XMpd1p  pd_n  power_down  vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
XMpd1n  pd_n  power_down  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMpd2p  pd    pd_n        vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
XMpd2n  pd    pd_n        vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
XRramp  pd    hg    vss   rhigh        w=0.5u    l=120u    b=0       $ 400 kohm
XMHDR   vddh  hg    vdd   vdd   sg13_lv_pmos w=1000u l=0.13u ng=100  $ 2.1 ohm at tt, 2.9 ohm at ss_hot

* Discharge of the rails in power-down, so that every wake-up starts from
* empty rails, as after the supply ramp. Left to leakage, vddi stayed at 0.2
* to 0.5 V for hundreds of us while the bias plates fell to vss, and a wake
* after 5 to 10 us of power-down took twice as long.
XMDIS   vddi  pd    vss   vss   sg13_lv_nmos w=4u    l=0.13u ng=1           $ 1.9 nF behind it empty within about 2 us

* ==============================================================================
* Rail filters and bypass
* ==============================================================================

* Two sections from the pin to the core: the header's channel into XCVDD, then
* XRISO into XCCORE. The header takes over part of the former 18 ohm Riso, so
* vddi sits where it did at ss_hot. XCVDD behind the header also damps the
* bond wire against the logic's decoupling, and moves that resonance below
* the band.
XCVDD   vss   vddh  vss   vss   sg13_lv_nmos w=20000u l=3u  ng=2000 $ 780 pF
XRISO   vddh  vddi  vss   rppd         w=30u     l=1.2u   b=0       $ 12.7 ohm, 0.27 mA/um at 8 mA (ff_cold)
XCCORE  vss   vddi  vss   vss   sg13_lv_nmos w=27000u l=3u  ng=2700 $ 1.0 nF, short L keeps channel ESR below 0.05 ohm

* The follower's drain has headroom to spare, so its rail takes a larger
* resistor and a smaller capacitor.
XRFOL   vddh  vddf  vss   rppd         w=6u      l=0.65u  b=0       $ 40 ohm with its heads, 0.7 mA/um at 4 mA
XCFOL   vss   vddf  vss   vss   sg13_lv_nmos w=2600u  l=3u  ng=260  $ 100 pF, corner near 40 MHz

.ends pail_bypass
