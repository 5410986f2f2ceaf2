.. ==============================================================================
.. failures.rst: design failures met on the way, cause and fix
.. ==============================================================================

PAIL design failures
====================

Each note gives what failed, its cause and the fix. Figures come from
``signoff sim`` runs on the schematic at the named corner.

1. Input pmos in triode at ss_hot
---------------------------------

With the inverter nmos at L = 0.2 um, y sat at 0.59 V at ss_hot while vddi
fell to 0.93 V, so the input pmos kept only 0.07 V of Vds - Vdsat (the kit's
PSP Vdsat is about 0.22 V in moderate inversion, well above the square-law
estimate). The nmos threshold falls with length in this kit, so the inverter
and combiner nmos moved to L = 0.3 um, which lowers y by about 70 mV, and
Riso was cut from 25 to 18 ohm. The supply rejection kept more than 10 dB of
margin at 20 MHz.

2. Follower gate bias above the rail
------------------------------------

The plan biased the follower's gate from a replica follower fed from vddi. The
sink's Vdsat from the kit's model is about 0.2 V, not 0.1 V, so keeping its
headroom needs the output near 0.4 V. With the follower's Vgs and body effect
at ss_hot the gate then needs about 1.16 V, above the 1.08 V supply, and a
replica cannot be fed from vddi at all (its pmos feed had 5 mV of headroom at
tt). The gate is now biased from the die's vdd through a 20 kohm, 10 pF
low-pass in the bias block, so the output sits one Vgs below vdd. Ripple
from 20 to 200 MHz reaches the gate only through the bias resistor against the
coupling capacitor.

3. Input match and noise at ss_hot
----------------------------------

The constant-gm reference's rppd resistor is 10% high at the wcs corner, so
the pair's gm fell while Rf rose, and S11 reached -8.9 dB at 1 GHz at ss_hot
with Rf at 1.5 kohm. The capacitance at x leaves the input conductance at
1 GHz as the lever, so Rf was cut to 1.2 kohm and the unit current raised from
50 to 60 uA to win back the noise figure.
