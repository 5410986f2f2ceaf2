* ==============================================================================
* pail_driver.sp: nmos source-follower output driver
* ==============================================================================

.subckt pail_driver z out vbg vbs power_down vddf vss

* ------------------------------------------------------------------------------
* Follower
* ------------------------------------------------------------------------------
* The gate rests at vbg, the filtered vdd, so out sits one Vgs below the rail.
* Fingers are 10u wide because narrower ones raise the threshold in this kit and
* cost the sink its headroom at ss_hot. The drain is on vddf, a filtered rail of
* its own behind the power-down header: on the raw vdd, its drain was the main
* path of the supply's 864 and 912 MHz ripple to the output.
* z's load in this cell is XCcpl's top plate, in series with the gate's 68 fF
* of wiring (34 fF of it the vddf shield under the plate), and 13 fF of wiring
* on z itself. The gain step no longer hangs on z.
XMfol    vddf  gate  out  vss  sg13_lv_nmos w=100u l=0.2u ng=20  $ twenty fingers, ten drawn units of two
XCcpl    z     gate             cap_cmim     w=60u  l=60u        $ 5.4 pF, divider loss under 0.3 dB at bcs
XRbias   vbg   gate  vss        rhigh        w=0.5u l=18u  b=0   $ 60 kohm, 0.34 us with XCcpl for the wake-up; noise share under 0.3%
XMoff    gate  power_down vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ holds the follower off in power-down

* ------------------------------------------------------------------------------
* Sink
* ------------------------------------------------------------------------------
XMsink   out   vbs   vss  vss  sg13_lv_nmos w=200u l=0.5u ng=50  $ 60 uA per finger at tt, as the vbs unit

.ends pail_driver
