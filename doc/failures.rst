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

8. IIP3 short of the stretch row
--------------------------------

The model puts the input IP3 at 900 MHz at -18.2 dBm at tt and -18.0 dBm at
ss_hot (model bench on the extracted core), against the stretch row's
-10 dBm. It splits the intercept by stage: alone, the input stage would reach
-5.8 dBm at tt and -8.6 dBm at ss_hot, the combiner -14.9 and -14.8 dBm, the
follower -15.0 and -14.2 dBm. The combiner and the follower limit together,
and both are driven hard because z sits 8 dB above y. Three trades of gain for
linearity were tried on the schematic with the model, sparam and noise benches
and the power bench (``signoff sim ... --schematic``). The reference design
gives -18.5 dBm at tt and -18.4 dBm at ss_hot there, with S21 at least
19.5 dB and NF at most 3.46 dB at ss_hot.

The table below gives each attempt's figures. IIP3 is the model's, S21 and NF
are the worst over 300 MHz to 1 GHz.

=========================================== ============ ============ ============ =========== ==========
Attempt                                     IIP3 tt      IIP3 ss_hot  S21 ss_hot   NF ss_hot   Power tt
=========================================== ============ ============ ============ =========== ==========
Reference design                            -18.5 dBm    -18.4 dBm    19.5 dB      3.46 dB     10.95 mW
1. Rz cut to two thirds (XRZ 6 um wide)     -16.0 dBm    -16.1 dBm    17.0 dB      3.51 dB     not run
2. Rz halved (XRZ 8 um wide)                -14.1 dBm    -14.5 dBm    15.1 dB      3.57 dB     not run
3. Follower and sink 20% wider, Rz kept     -18.0 dBm    -18.1 dBm    20.2 dB      3.46 dB     11.76 mW
=========================================== ============ ============ ============ =========== ==========

None of the three is taken into the design. Attempts 1 and 2 gain 2.4 and
4.0 dB of intercept, but they move z over y from the 8 dB of the
architecture's gain plan to about 5 and 3 dB. With the drawn combiner redrawn
for attempt 2 (DRC and LVS clean), the combiner's own row in
pail_combiner.toml reads 4.42 dB at ss_hot against its 7.2 dB, and that row is
not eased. Attempt 3 buys 0.4 dB for 0.8 mW, leaving 0.24 mW of the 12 mW
row. No trade reaches the row in any case: the input stage alone reaches only
-8.6 dBm at ss_hot, and matching and noise fix its gain and current. With it
in place, -10 dBm needs the combiner and the follower together at -4 dBm or
better, 9 dB past attempt 2, with no more than 2.6 dB of S21 left to spend
there. The stretch row stays open in signoff/pending with the design's own
figure.

9. Single via cuts in the first drawn core
------------------------------------------

The first drawing of the core joined every metal level by one via cut, and
its rails climbed to Metal4 and back down at one point. Each rail had about
40 ohm from its pin to the devices and node x about 30 ohm, and the current
density on those paths was 3 to 9 times the kit's limits. The
capacitance-only sign-off could not see it. Extracted with resistance
(``parasitics = "rc"``), the core read NF 6.32 dB and S11 -6.3 dB at tt. The
core was redrawn for its currents (the layout document, section 3), and the
AC benches now run on the core extracted with resistance as well
(signoff/pail_rc.toml).

10. Long via strips lumped by the resistance extraction
-------------------------------------------------------

The redrawn core first joined its supply bands, plates and gate walls by via
strips that ran the length of a row. Magic's resistance extraction treats
each such strip as one contact, so the current was modelled as running along
one metal to the strip's middle and only there between levels. The rails
read 1.2 to 1.3 ohm and node x 2.75 ohm from their ports (a nodal solve of
the extracted resistor network, port to the active devices' terminals), and
NF on the core
extracted with resistance was 0.24 dB above the capacitance-only figure at
tt from the input stage alone. Every long strip is now split into arrays
about 1.4 um long with 0.5 um between them (2.3 um for TopVia1). The rails
fell to 0.6 to 0.8 ohm and x to 0.45 ohm.

11. Gate straps fed from one end
--------------------------------

Node x first reached the 40 nmos gates through a Metal2 bar at the row's
left end and two Metal1 and Metal2 straps 0.56 um wide and 30 um long, about
1.3 ohm to the middle gates. x now drops onto two gate walls, Metal2 to
Metal5 over each strap, from TopMetal1 fingers that run the row's length. The
pmos gate straps first met their MIMs below the nmos row, and g2 climbed
17 um on Metal3, 8.7 ohm from its MIM to the gates. The pmos row now lies
level with the gap between the MIMs, so each strap meets its own plate's
edge, 3.5 ohm on both. Merging one net at a time in the extracted netlist
showed the share of each before the change (NF at tt): g1 and g2 0.046 dB,
vss 0.048 dB, vddi 0.022 dB and x 0.009 dB.

12. Supply metal loaded the drains
----------------------------------

The first version of the redrawn core put full-height Metal2 on every source
strip, 1.23 um drain tracks 0.25 um from the supply bands and a Metal4 plate
over the whole row. y1 carried 75 fF of wiring against 33 fF in the first
drawing, x 108 fF against 43 fF, and S11 at ss_hot on the capacitance-only
core fell from -10.96 to -10.18 dB, 0.18 dB from the project's margin row.
Runs on the schematic with added wire load put the cost at 0.29 dB of S11 for
30 fF on each y and 0.24 dB for 50 fF on x at ss_hot. Sources now reach
Metal2 only in the bands, the drain tracks are 0.85 um wide and 0.53 um from
the bands, Metal4 covers the bands only, under a Metal5 plate over the whole
row, and the walls over the x gate straps stand 0.6 um from the supply
plates. y1 carries 50 fF, x 91 fF, and S11 at ss_hot is -10.52 dB with
capacitance only and -10.23 dB with resistance.

13. Gain-step switch distorting the low-gain mode
-------------------------------------------------

The first gain step was a 200 um nmos switch at L = 0.3 um from z to vzr,
its gate driven straight from the local buffer. Both of its ends sit at
vzr's 0.51 V, so its gate drive is only vdd less 0.51 V, with body effect,
and at ss_cold it conducts little above threshold. The step met its rows,
but the transistor two-tone in the low-gain mode (895 and 905 MHz, -40 dBm a
tone) read IIP3 -16.80 dBm at ss_cold against the -12 dBm budget, while the
model of the time, which took the switch as linear, read -10.87 dBm.
Splitting the two-tone's IM3 at y1, z and out by stage put nearly all of it
at z. Runs at ss_cold on copies of the design, each a whole-circuit two-tone
in the low-gain mode, found the cause. The table below gives them. The rows
down to the 20 kohm gate are at -40 dBm a tone and the last two at -30 dBm.

================================================================ ============ ==========
Change at ss_cold                                                IIP3         Least step
================================================================ ============ ==========
First switch, 200 um at L = 0.3 um                               -16.80 dBm   14.9 dB
Switch replaced by an ideal 25 ohm resistor                      -5.55 dBm    not run
vzr held at 10 MHz by an ideal 1 uF                              -12.06 dBm   not run
300 um at L = 1 um                                               -14.39 dBm   12.5 dB
260 um at L = 0.5 um                                             -15.39 dBm   15.0 dB
Gate through 20 kohm                                             -15.43 dBm   14.9 dB
13 ohm rppd in series, 600 um switch, gate through 20 kohm       -8.25 dBm    15.9 dB
13 ohm rppd in series, 600 um switch, gate through 5 kohm        -10.83 dBm   15.7 dB
20 ohm rppd in series, 900 um switch, gate through 5 kohm        -8.21 dBm    13.9 dB
================================================================ ============ ==========

The switch's own nonlinearity dominates, and vzr, whose 50 pF is about
300 ohm at the 10 MHz difference frequency, makes it worse. The rppd in
series takes most of the shunt's voltage, and the wider switch keeps the
shunt between about 25 and 30 ohm. The gate resistor lets the gate follow
the channel's midpoint at RF and puts the switch's two overlap capacitances
in series in the off state. With 20 kohm the gate's 50 ns time constant was
still settling after 100 ns, and at -30 dBm the tones' gain drifted through
the two-tone's window until the empty bins reached 5.3e-5 V, within 20 dB
of the IM3 products, so the two-tone gave no figure. 5 kohm settles in
12 ns. The last line was taken into the design. It costs high-gain S21 at
ss_hot 1.5 dB against the first switch, 16.72 dB against 18.26 dB on the
extracted core.

14. Model IIP3 from DC sweeps, 2 dB optimistic at ss_cold
---------------------------------------------------------

The model took each stage's intercept from the Taylor coefficients of a DC
sweep, with the stage loaded by the conductance that the rest of PAIL shows
at 900 MHz. On the committed design before this change it read -18.36 dBm at
ss_cold, where the transistor two-tone read -20.28 dBm. To place the error,
the two-tone was rerun with v(y1), v(z) and v(out) saved, and the IM3 that
each stage adds was split off at its output: the IM3 at a node less the IM3
of the node before it, carried by the stage's own gain. The table below sets
each stage's share, referred to the source, beside the model's figure for
the same stage alone.

======================= ============================ ============================
Stage                   tt, split / sweep            ss_cold, split / sweep
======================= ============================ ============================
Input stage             -3.38 / -5.77 dBm            -4.23 / -5.88 dBm
Combiner                -14.48 / -14.72 dBm          -12.36 / -12.55 dBm
Follower                -16.64 / -14.77 dBm          -19.50 / -16.69 dBm
Whole amplifier         -18.76 / -18.02 dBm          -20.25 / -18.36 dBm
======================= ============================ ============================

The follower's sweep was 1.9 dB optimistic at tt and 2.8 dB at ss_cold,
where its current had fallen to 1.94 mA. Driven alone at z by ideal tones,
the follower reached an intercept of 0.953 V at z at ss_cold against 1.105 V
from its sweep, and 1.509 V against 1.656 V at tt. Its second-order products
at the 10 MHz difference frequency see the out node behind Cout, a far
higher impedance than the 900 MHz load of the sweep, and they mix again in
the follower. The input stage's sweep erred the other way, so at tt the two
errors cancelled in part. In the low-gain mode a DC sweep cannot see the
switch's distortion or its bootstrapped gate at all (note 13). Loading the
sweeps by the magnitude of each load admittance instead moved the model the
wrong way (-17.89 dBm at ss_cold).

The model now takes each stage's IM3 from a 900 MHz two-tone of the whole
amplifier in which only that stage is driven, at its own inputs, by ideal
tones at the level that the network gives it. The stages' IM3 ratios are
added with their phases (the datasheet, section 7). With the sink current
of note 15 the model and the transistor two-tone agree within 0.64 dB at
every corner in the high-gain mode, and within 0.72 dB in the low-gain mode
at tt, ss_hot and ff_cold. At ss_cold in the low-gain mode the model reads
-10.76 dBm against -8.25 dBm. The same split of the transistor two-tone
there (-30 dBm a tone) gives the input stage -5.16 dBm, the stage at z,
which holds the switch, -8.92 dBm and the follower -1.54 dBm, against the
model's -5.16, -10.44 and +1.07 dBm. Each stage run is driven by clean
tones and leaves out the 10 MHz product that the stage before hands on,
which z carries in strength in the low-gain mode because vzr is soft there.
A model that carries each stage's second-order products into the next
stage's drive was not built. The miss stays open in signoff/pending.

15. Output current that follows the constant-gm bias
----------------------------------------------------

The follower's sink mirrored the constant-gm reference, so its current fell
to 58% of tt at ss_cold (3.35 mA at tt, 1.94 mA at ss_cold). That capped the
output swing there and made the follower the part that limits IIP3 at the
cold corner. The sink unit now takes a threshold-referenced current: a wide
nmos diode and an rppd share three reference units, a copy of the diode's
part is pulled away from three more units at vbs, and the sink unit gets
exactly the resistor's current, Vgs/R, which rises where the constant-gm
current falls. The table below gives the sink current at each corner
(op bench of ``signoff run signoff/pail_schematic.toml``), before and after.

============= ============= ============= ============= =============
Sink current  tt            ss_cold       ss_hot        ff_cold
============= ============= ============= ============= =============
Before        3.36 mA       1.94 mA       2.55 mA       4.45 mA
After         3.33 mA       3.19 mA       2.74 mA       4.04 mA
============= ============= ============= ============= =============

ss_cold holds 95.8% of tt. Power at tt is 11.27 mW against 12 mW, and the
least headroom is 0.208 V at ss_hot. As a fourth attempt at the stretch
row iip3 it raises the intercept at ss_cold most. The table below gives
IIP3 at 900 MHz in the high-gain mode with the gain step in place, from the
model bench of ``signoff run signoff/pail.toml`` and the transistor
two-tone of ``make linearity``, both on the extracted core.

============= ============= ============= ============= =============
IIP3          tt            ss_cold       ss_hot        ff_cold
============= ============= ============= ============= =============
Model         -16.90 dBm    -14.60 dBm    -15.71 dBm    -17.85 dBm
Transistors   -16.95 dBm    -15.24 dBm    -15.86 dBm    -17.80 dBm
============= ============= ============= ============= =============

The row is still missed by 7.8 dB at ff_cold, where the combiner and the
follower limit together, for the reasons of note 8. It stays open in
signoff/pending with its figure.

16. Clock harmonics through the follower's drain and the rail resonance
-----------------------------------------------------------------------

With the logic's 48 MHz clock on the shared rail, the harmonics at 864 and
912 MHz reached the input at -93.7 to -100.9 dBm over the corners (aggressor
bench of ``signoff run signoff/pail.toml``), and the least in-band supply
rejection with wiring resistance was 32.4 dB at ss_hot, at 300 MHz. Runs of
the psrr bench at ss_hot with wiring resistance, each with one path fed from
an ideal clean source, split the supply gain from the pin to rfout:

======================================== ========= ========= =========
Supply gain at ss_hot, with resistance    300 MHz   400 MHz   912 MHz
======================================== ========= ========= =========
As built                                   -15.9 dB  -18.4 dB  -35.1 dB
Follower's drain clean                     -18.0 dB  -21.9 dB  -45.7 dB
vddi clean                                 -25.8 dB  -25.4 dB  -37.4 dB
======================================== ========= ========= =========

Two causes: the follower's drain on the raw vdd, which passes the ripple
through the follower's output conductance, and the bond wire's resonance
with the die's decoupling near 290 MHz, which the single 18 ohm, 1 nF section
of vddi passed. The fix has two parts. The follower's drain moved to vddf,
a rail of its own behind 40 ohm and 100 pF. The power-down header took over
part of Riso and feeds 780 pF (the damped bypass, now behind the header,
which damps it), then 12.7 ohm into the 1 nF core bypass. A header of
2000 um with 390 pF left the in-band rejection at 36.5 dB at ss_hot; halving
the header's width and doubling the capacitor gave 46.8 dB, with vddi at
ss_hot within 5 mV of where it was. The table below gives the figures
before (the committed design) and after, from ``signoff run
signoff/pail_rc.toml`` and the aggressor bench.

================================ ============= ============= ============= =============
Figure                           tt            ss_cold       ss_hot        ff_cold
================================ ============= ============= ============= =============
863 to 870 MHz, before           -95.0 dBm     -95.2 dBm     -93.7 dBm     -96.2 dBm
863 to 870 MHz, after            -120.4 dBm    -121.8 dBm    -121.5 dBm    -119.6 dBm
902 to 928 MHz, before           -99.1 dBm     -98.6 dBm     -97.0 dBm     -100.9 dBm
902 to 928 MHz, after            -125.3 dBm    -126.1 dBm    -125.9 dBm    -125.0 dBm
In-band rejection, rc, before    34.0 dB       33.3 dB       32.4 dB       35.4 dB
In-band rejection, rc, after     46.6 dB       46.8 dB       46.8 dB       46.8 dB
================================ ============= ============= ============= =============

The clock products are referred to the input, from the aggressor bench on
the extracted core (capacitance only). With wiring resistance, S11 at
ss_hot reads -10.33 dB (-10.28 dB before) and -10.18 dB in the worst of ten
mismatch samples (-10.20 dB before); NF reads 3.69 dB (3.70 dB) and
3.72 dB in the worst sample (3.77 dB). The follower's drain now sits 132 mV
below the die's vdd at tt, which costs 0.4 dB of the model's IIP3 at
ff_cold (-18.27 against -17.85 dBm) and no row.

17. Wake-up slowed by vbp tied to vddi
--------------------------------------

In the first power-down circuit, the tone's gain at ss_cold was still
rising 0.5 dB a microsecond 6 us after power_down fell (powerdown bench).
The bench's first form took the settled gain from the last 300 ns of the
wake-up burst itself and read 4.4 us, because that tail was not settled; it
now takes the settled gain from a second burst 18.5 us after the edge. vbp and
vbc were held by MIM plates to vddi, so that they followed the rail. At a
wake-up vddi rises by a volt in a few hundred nanoseconds, and vbp followed
it to 0.79 V against its 0.36 V, before the reference had started. The
input pmos gates g1 and g2 follow vbp through 100 kohm against 4 pF, which
the inverter's gain multiplies, so they took several microseconds to come
back. The plates now go to vss: the supply rejection moved by less than
0.05 dB in band, because at RF the gates follow x through their coupling
capacitors, not vbp. With the header's ramp resistor doubled to 400 kohm,
vddi rises over about 1 us, and the wake-up at ss_cold fell to 1.32 us.

18. Follower source strips over the Metal1 limit
------------------------------------------------

The first drawn driver kept the follower's ten 10 um fingers, now five units
of two. ``make density`` read 1.35 times the Metal1 limit at ff_cold (1.11
at tt) on each source strip: a strip carries half of two fingers' current
to each supply band, 0.33 mA at tt, through 0.3 um of Metal1 that the
0.58 um finger pitch allows, and its drain strip 1.03 times the limit. The
follower is now twenty fingers of 5 um (w = 100 um), which halves each
strip's current; its worst path is 0.67 of the limit. The narrower fingers
raise the threshold a little: the least Vds - Vdsat at ss_hot fell from
0.212 V to 0.195 V (op bench of signoff/pail_schematic.toml, schematic),
against 0.15 V, and the driver's gain at ss_hot moved by less than 0.05 dB.

19. Reference mismatch and wiring in series with XRS
----------------------------------------------------

Once all four blocks were drawn, NF at ss_hot with wiring resistance read
3.86 dB in mismatch sample 5 against the 3.8 dB project row (nominal
3.68 dB; ``signoff run signoff/pail_rc.toml``). The samples draw anew for
every device once the netlist changes, so the worst of ten moved from
sample 1 (3.72 dB) to sample 5. An operating point of that sample showed
vbp 28 mV above nominal and PAIL's supply current 8% low: the reference's
one-finger XMP4 (5 x 0.2 um) sets vbp for every pmos mirror, and its
threshold mismatch moves every core current. Three attempts, each on a copy
with ten samples at ss_hot with wiring resistance:

- 4.7% more reference current (XRS 16.8 um long): nominal 3.65 dB, worst
  sample 3.82 dB, and 11.58 mW at tt.
- The combiner's balance moved by 7% either way through XMCD: NF moved by
  0.002 dB on the schematic, so the balance is not the cause.
- The reference at four times its width and current (XMP4 four units, XMP3
  sixteen, XMN1 and XMN2 64 um each, XRS 8 um wide, 580 ohm), which halves
  its mismatch: the spread of the ten samples fell from 0.18 dB to 0.04 dB,
  but the nominal NF rose to 3.75 dB, with S11 at -10.20 dB. XRS is now a
  quarter of its resistance, and the Metal4 tracks and via drops in series
  with it in the drawn bias block took the reference current down by
  several percent.

The fix keeps the fourfold reference and gives XRS straps of its own to
XMP4's vddi bar and XMP3's ref_degen bar, so that the channel only adds
paths in parallel. With the bias block's supply tracks then widened to
2 um, ``signoff run signoff/pail_rc.toml`` reads NF 3.71 dB nominal and
3.77 dB in the worst sample at ss_hot, and S11 -10.24 dB and -10.12 dB. It
costs 0.37 mW at tt (11.76 mW against 12 mW, power bench of ``signoff run
signoff/pail.toml``).

20. The model's two-tone stops at ss_hot
----------------------------------------

With the driver and the bias block simulated from their layout, the model
bench's combiner two-tone at ss_hot stopped at its first 10 fs step with
'timestep too small' on node gain_low, so model_nf, model_nf_low and
iip3_low had no figure there. The node named was only where the solver gave
up. Each driven input of a stage deck hangs on a 1 H choke and takes its
tones through 1 F, which adds about 1e14 S to the matrix, and the sparse
solver lost its precision (source currents of -1.5 kA in the log). Holding
the logic inputs through 1 kohm instead of ideal sources had cured tt but
not ss_hot. The stage two-tone decks now solve with ``.option klu``, which
passes the whole run at every corner and is also faster (39 s against 48 s
for the first 30 ns of the tt combiner run). KLU breaks .noise, so it stays
out of the model's block decks, its whole-circuit noise deck and every
configuration's options. ``signoff sim signoff/pail.toml model`` at the four
corners reads model_nf 0.025 to 0.037 dB and model_nf_low 0.041 to
0.051 dB.

21. The gain step's switch set the band's top
---------------------------------------------

With the gain step on z, a 900 um switch behind 20 ohm, the high-gain S21
fell 6.31 dB from 300 MHz to 1 GHz at ss_hot with wiring resistance, and the
863 to 928 MHz bands got 4 to 6 dB less gain than the implant band. The
switch's drain junction was the largest load on z, the node that sets the
upper pole, and a shunt deep enough for a 12 dB step cannot shrink: any
resistance put in front of the junction has to come off the switch. The step
moved to the summing pair instead. gain_low cuts the sources of 87% of each
half through a footer and a header, so z sees the same load in both modes
and the step is the ratio of the gm, 14.4 dB or more with wiring resistance.
z over y1 then falls only 0.7 dB across the band at ss_hot. The rest of the
droop is the input stage's: y over x falls 4.1 dB, mostly from the
combiner's gate and Miller load on y1 and y2, and widening the input stage's
band raises S11 at 1 GHz. The output DC block went from 20 to 7.5 pF, a
high-pass with the load near 300 MHz that costs no noise. This first attempt
left the band 3.10 dB from flat at ss_hot with wiring resistance (2.96 dB at
ss_cold) and S11 at -10.11 dB, 0.01 dB from its margin row in the worst of
twenty samples. A smaller output DC block flattens further but takes the
driver's own gain row below -7.5 dB at 900 MHz (6.9 pF gave -7.54 dB). The
second attempt lowered Rz from 212 to 181 ohm, which raises z's pole and
lowers the Miller load on the y nodes: 2.89 dB from flat at ss_hot, S11
-10.30 dB nominal and -10.20 dB in the worst of twenty samples, NF 3.75 dB
in the worst sample, and the least S21 16.90 dB. 171 ohm took the
combiner's own gain row below 7.2 dB.

22. A gate-switched gain step that did not settle
-------------------------------------------------

The step was first drawn on the summing pair's gates: the switched part's
gates were AC-coupled and took their bias through 20 kohm from vzr and vbc
in high gain, and from the rails in low gain. The mode bench, whose window
is 350 ns after each edge, found the gain 2.35 dB from settled at its end
after gain_low fell (schematic, tt). Bringing the gates back from the rails
took 1.7 pC from vbc, which sits behind 20 kohm in the bias block: vbc rose
from 0.50 to 0.66 V, the pmos half came up late, and the nmos half pulled z
and vzr down while it did. A local diode in place of vbc left vbc still but
not the imbalance. Cutting the sources instead keeps every gate at its bias,
and both halves turn on within about 10 ns. The footer and header cost 0.2 dB
of S21 and 0.014 dB of NF at ss_hot through their on-resistance; half their
width cost 0.35 and 0.02 dB.

23. A slow wake-up after a short power-down
-------------------------------------------

The power-down bench wakes PAIL from a supply ramp with power_down high,
which leaves every rail and plate at vss. After a run and a short
power-down, vddi stayed at 0.2 to 0.5 V for hundreds of microseconds while
vbp, the input pmos gates and the combiner's gp fell to vss, and the wake-up
at ss, -20 C, 1.32 V took 5.08 us after 8 us of power-down, against the 5 us
row (schematic). The overshoot of the wake-up itself (R38) came from vbp's
filter: 20 kohm into 9.8 pF held vbp 0.2 V low 0.8 us after the edge, and
the inverters' pmos gates followed it through 100 kohm. XMDIS now empties
vddi, and vddh and vddf through their filters, while power_down is high,
and XRF is 5 kohm. The bench's sequence then takes 0.74 us at that crossing
and the run-and-power-down sequence 2.55 us. 25 kohm for XRB1 and XRB2 took
the latter to 1.58 us but the bench's own sequence from 0.74 to 1.48 us, and
added 0.01 dB of NF, so they stay at 100 kohm.

24. Supply bands at the narrow-line space from the drain tracks
---------------------------------------------------------------

The supply bands of a transistor row were placed from the contacted width of
its fingers alone. In pail_input's pmos row (5 um fingers) that put the
Metal3 bands, 0.77 um wide, 0.21 um from the outer drain tracks, 1.1 um
wide, over the row's 37.5 um. That is the narrow-line space; beside a line
wider than 0.39 um over a run of more than 1 um the kit asks 0.24 um
(M3.e). The kit's KLayout deck, in signoff's drc and in its own runner with
antennas, reported nothing there: its Mn.e is a separation of the metal
from its own wide part, and the same separation in KLayout's Python module
returned no pair on that layout, where a flat space check at 0.24 um found
the two. The bands now stand the wide-line space plus a grid step, 0.245 um,
off the outer track wherever the contacted width would put them nearer; in
that row they are 0.735 um wide, with the same via cuts. The same flat space
check, at 0.22 um beside Metal1 wider than 0.3 um and 0.24 um beside Metal2
to Metal5 wider than 0.39 um, finds nothing in the four blocks. That check
is a one-off script on KLayout's Python module, not one of the project's
checks.
