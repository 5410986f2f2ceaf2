* ==============================================================================
* pail_driver.sp: nmos source-follower output driver
* ==============================================================================

.subckt pail_driver z out vbg vbs vdd vss

* ------------------------------------------------------------------------------
* Follower
* ------------------------------------------------------------------------------
* The gate rests at vbg, the filtered vdd, so out sits one Vgs below the rail.
* Fingers are 10u wide because narrower ones raise the threshold in this kit and
* cost the sink its headroom at ss_hot.
XMfol    vdd   gate  out  vss  sg13_lv_nmos w=90u  l=0.2u ng=9   $ out 0.43 V at ss_hot, gm + gmb 24 mS at tt
XCcpl    z     gate             cap_cmim     w=60u  l=60u        $ 5.4 pF, divider loss under 0.3 dB at bcs
XRbias   vbg   gate  vss        rhigh        w=0.5u l=73u  b=0   $ 240 kohm, noise and loading negligible

* ------------------------------------------------------------------------------
* Sink
* ------------------------------------------------------------------------------
XMsink   out   vbs   vss  vss  sg13_lv_nmos w=200u l=0.5u ng=50  $ 60 uA per finger at tt, as the vbs unit

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* The Metal5 bottom plate of XCcpl faces the gate, so its 32 fF is counted here.
XCw_gate gate  vss              cparasitic   c=40f

.ends pail_driver
