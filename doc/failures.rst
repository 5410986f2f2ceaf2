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

4. Combiner weights from the nmos length
----------------------------------------

The combiner's nmos gm exceeded its pmos gm by 22% (ss_hot) to 33%
(ff_cold). The first repair lengthened the combiner nmos (L = 0.5 and 0.8 um)
so that it ran at higher overdrive from the same gate voltage y1. Its
threshold then tracks temperature unlike the inverter nmos that sets y1, and
the gm ratio spread from 0.98 to 1.16 over the corners at L = 0.5 um, worse
than the 10% allowed. The nmos was left at L = 0.3 um, and the pmos moved to
its own bias line instead (note 5).

5. Wide combiner pmos loads y2
------------------------------

Running the combiner pmos at 3/5 of the vbp current density from its own
diode (vbc) equalised gm within 5%, but at L = 0.2 um the pmos grew to 150 um
and its gate, coupled from y2, loaded inverter 2 more than the combiner nmos
loads inverter 1. S11 at ss_hot rose from -10.7 to -9.6 dB (schematic, with
wire loads). The pmos and its diode moved to L = 0.15 um at the same W/L, which
cuts the gate area by 44%. S11 came back to -10.5 dB and the gm ratio stayed
between 0.96 and 1.04 (``signoff sim`` of the sparam bench and an operating
point deck at the four corners).

6. Reference starts without its leg
-----------------------------------

The constant-gm reference has a loop gain near 4 in weak inversion, so device
leakage starts it without the start-up leg: on the 20 us ramp at every corner,
and from the zero-current state at tt (10 us), ss_hot (6 us) and ff_cold
(15 us). Only at ss_cold does the zero-current state stay dead for the 40 us
run (``signoff sim`` of the startup bench with the leg's pull-up gate on
ref_gate_p). The start-up row therefore sees a dead leg at ss_cold only, where
the zero-current case gives no start. The design was not changed for it,
because a reference that also starts by leakage is not a fault.

7. A dead start gave no figure, so the fault was not caught
-----------------------------------------------------------

The startup measurement first refused to give a figure for a run that did not
start. The sign-off's fault check counts only a failing figure as a catch,
never a run without one, so the planted start-up fault stood uncaught. A case
that has not started by the end of its run now gives the run's length (40 us)
as its start time, a lower bound that fails the 30 us limit, and the reason is
printed beside it.
