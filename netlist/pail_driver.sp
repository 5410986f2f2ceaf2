* ==============================================================================
* pail_driver.sp: gain step and nmos source-follower output driver
* ==============================================================================

.subckt pail_driver z out vbg vbs vzr gain_low power_down vddf vdd vss

* ------------------------------------------------------------------------------
* Follower
* ------------------------------------------------------------------------------
* The gate rests at vbg, the filtered vdd, so out sits one Vgs below the rail.
* Fingers are 10u wide because narrower ones raise the threshold in this kit and
* cost the sink its headroom at ss_hot. The drain is on vddf, a filtered rail of
* its own behind the power-down header: on the raw vdd, its drain was the main
* path of the supply's 864 and 912 MHz ripple to the output.
XMfol    vddf  gate  out  vss  sg13_lv_nmos w=100u l=0.2u ng=20  $ twenty fingers, ten drawn units of two
XCcpl    z     gate             cap_cmim     w=60u  l=60u        $ 5.4 pF, divider loss under 0.3 dB at bcs
XRbias   vbg   gate  vss        rhigh        w=0.5u l=18u  b=0   $ 60 kohm, 0.34 us with XCcpl for the wake-up; noise share under 0.3%
XMoff    gate  power_down vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ holds the follower off in power-down

* ------------------------------------------------------------------------------
* Sink
* ------------------------------------------------------------------------------
XMsink   out   vbs   vss  vss  sg13_lv_nmos w=200u l=0.5u ng=50  $ 60 uA per finger at tt, as the vbs unit

* ------------------------------------------------------------------------------
* Gain step
* ------------------------------------------------------------------------------
* A shunt from z to vzr in parallel with Rz. Both ends sit at vzr's level, so no
* DC flows, but the switch sees only vdd - 0.51 V of gate drive with body effect
* and is far from linear. The rppd in series takes most of the shunt's voltage,
* and the gate resistor lets the gate follow the channel at RF, which also puts
* the overlap capacitances in series in the off state.
XRstep   z     step_s   vss       rppd         w=26u  l=1.8u b=0  $ 20 ohm
XMstep   step_s step_g  vzr  vss  sg13_lv_nmos w=900u l=0.3u ng=90 $ 8 ohm at ss_hot; L = 0.3u gives the least on-resistance per width at ss
XRgate   step  step_g   vss       rppd         w=0.5u l=9.5u b=0  $ 5 kohm, 12 ns with the switch's gate, settled within a two-tone's 100 ns

* Local buffer on the die's vdd, so the switch's gate swings rail to rail
XMbufp1  step_n gain_low vdd  vdd  sg13_lv_pmos w=2u   l=0.13u ng=1
XMbufn1  step_n gain_low vss  vss  sg13_lv_nmos w=1u   l=0.13u ng=1
XMbufp2  step   step_n   vdd  vdd  sg13_lv_pmos w=4u   l=0.13u ng=1
XMbufn2  step   step_n   vss  vss  sg13_lv_nmos w=2u   l=0.13u ng=1

.ends pail_driver
