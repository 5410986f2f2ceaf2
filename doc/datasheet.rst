.. ==============================================================================
.. datasheet.rst: PAIL wideband LNA hard block
.. ==============================================================================

PAIL wideband LNA datasheet
===========================

1. Description and features
---------------------------

PAIL is a wideband low-noise amplifier hard block for the receiver of a
wearable medical radio SoC on IHP SG13G2. It amplifies 300 MHz to 1 GHz from
a 50 ohm source into a 50 ohm load and runs from sg13_lv devices on a 1.2 V
rail that it shares with the SoC's logic. The input stage is a pair of
identical shunt-feedback CMOS inverters on one node, each of which cancels
part of the other's channel noise (mutual noise canceling, chapter 2 of
"Cryogenic Microwave Electronics and Measurement Systems for Quantum
Computing Applications", master's thesis, National Taiwan University, 2024).
A complementary summer adds the two inverter outputs, an nmos source follower
drives the output, and a constant-gm bias block sets every current and
filters the core's own rail.

Features, each the worst figure over the four corners and ten mismatch
samples of the extracted blocks (section 4):

- S21 of 17.0 dB or more, flat within 2.8 dB (2.9 dB with wiring
  resistance), and S11 of -10.5 dB or less from 300 MHz to 1 GHz
- noise figure of 3.63 dB or less, 2.66 dB at the typical corner (290 K source)
- supply rejection of 39.4 dB or more from 20 to 200 MHz and 50.3 dB or
  more from 300 MHz to 1 GHz, with the bond wire (39.3 dB and 50.2 dB with
  wiring resistance)
- clock products of the logic on the shared rail at -119.5 dBm or less
  referred to the input, in 863 to 870 and 902 to 928 MHz
- 11.71 mW from 1.2 V at the typical corner
- a power-down that leaves 0.036 uA on the supply at tt and 0.051 uA or less
  at the four corners, and wakes within 1.92 us with 1.6 mV or less of
  droop on the shared rail
- bias start-up within 17.4 us of the start of a 20 us supply ramp
- unconditionally stable (mu at least 1.09 from 10 MHz to 10 GHz) in both modes
- a low-gain mode, 14.8 dB or more below the high-gain mode (14.4 dB with
  wiring resistance and mismatch), with NF of 7.43 dB or less and IIP3 of
  -8.1 dBm or more (model), settled within 18 ns of a gain_low edge
- a Python model of gain, noise and IIP3 whose noise figure agrees with the
  transistors within 0.04 dB in both modes

2. Block diagram and pins
-------------------------

Every rail of PAIL sits behind a power-down header in the bypass cell
pail_bypass, a 1000 um pmos of 2.1 ohm at tt, whose gate ramps over about
1 us. Behind it, vddh holds 780 pF; the input stage, the combiner and the
bias block run from vddi, 12.7 ohm and 1 nF further on, and the follower's
drain from vddf, 40 ohm and 100 pF further on. The gain step, in the
combiner, cuts the sources of most of the summing pair (section 6). The input stage, the
combiner, the driver and the bias block are drawn (section 8); pail_bypass,
whose 1.9 nF of MOS capacitance the SoC places under its own supply grid,
stays a schematic.

::

            [pail_input, drawn]                    [pail_combiner, drawn]        [pail_driver, drawn]
  rfin --Cin--> x --[inverter 1, Rf1]--> y1 --+
                |                             +--[summer a + b, Rz]--> z --[follower]--> out --Cout--+--> rfout
                x --[inverter 2, Rf2]--> y2 --+        |                                             |
                                     [footer and header of b, off with gain_low high]          1 kohm to vss
  [pail_bypass, schematic]
  vdd (die) --[header, power_down]-- vddh (780 pF) --+-- 12.7 ohm -- vddi (1 nF): core and bias
                                                     +-- 40 ohm ---- vddf (100 pF): follower's drain
  [pail_bias, drawn]  reference, replicas and plates of the bias lines vbp, vbc, vzr, vbg, vbs

The top-level subcircuit pail (netlist/pail.sp) has the pins listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - rfin
     - input
     - RF input, 50 ohm, DC-blocked by 30 pF on chip
   * - rfout
     - output
     - RF output, 50 ohm, DC-blocked by 7.5 pF and shunted by 1 kohm on
       chip. S22 is about -4 dB at 300 MHz and, at 1 GHz, worse than
       -10 dB at tt and ff_cold
   * - vdd
     - supply
     - 1.2 V, shared with logic; 780 pF on die behind the header's 2.1 ohm
       (tt) while PAIL is on
   * - vss
     - ground
     - exposed pad, which must join the board's ground directly. Every
       figure is simulated with vss on an ideal ground, and a few tenths of
       a nanohenry between vss and the board's ground take mu below 1 and
       S11 above -9 dB at ff_cold
   * - gain_low
     - input
     - 1.2 V CMOS from the SoC's logic, no static current; high selects the
       low-gain mode, low the high-gain mode that every row of section 4
       is signed off in
   * - power_down
     - input
     - 1.2 V CMOS from the SoC's logic, no static current; high turns PAIL
       off (section 6), low is the operation that every other row is
       signed off in

3. Operating conditions
-----------------------

Every figure in this datasheet is taken with the supply fed from an ideal
source at the package pin through 1.0 nH and 0.1 ohm of bond wire, with
50 ohm ports and vss on an ideal ground (pin vss, section 2). The corners
below are those of the specification, and each row holds at every one of
them. The mismatch samples are ten fixed seeds at tt, and with wiring
resistance twenty at tt and ss_hot (the gain step twenty at ss_cold and
ss_hot).

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd at the pin
     - Temperature
     - Resistors, capacitors
   * - tt
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.08 V
     - -20 C
     - wcs
   * - ss_hot
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - ff_cold
     - ff
     - 1.32 V
     - -20 C
     - bcs

The crossings that the locked corners leave out (ss at -20 C and 1.32 V, ff
at 85 C and 1.08 V, each passive extreme against the other process) are in
doc/crossings.rst, from the design before the driver and the bias block
were drawn; ``make crossings`` has not been run on this design. The
wake-up at three crossings is in section 6.

4. Electrical characteristics
-----------------------------

The table below gives every row of the sign-off with its limit and its
least, typical and greatest figure over the corners (and over the mismatch
samples for the mismatch rows, whose typical figure is their mean). Each
figure comes from the named ``signoff run`` on the circuits and layout of
this release, the developers' run that preceded its clean-clone CI run. "Extracted blocks" means that pail_input, pail_combiner,
pail_driver and pail_bias are simulated from their layout extracted by Magic
(capacitance only) and pail_bypass from its schematic. "Blocks with wiring
resistance" is the same with the four blocks extracted with resistance as
well (signoff/pail_rc.toml). The signoff table calls those runs "schematic"
because the bypass cell is one. "Block with wiring resistance" is a drawn
block alone, from its extraction with resistance. The rows of
signoff/pail_schematic.toml read device names, so they run on the
schematics. The model rows come from the model bench (section 7), which
simulates the same extracted blocks.

.. include:: characteristics.rst

Rows from psrr_inband to spur_915_stretch, the rows of signoff/pail_rc.toml,
input_gain, combiner_gain, headroom, combiner_balance and bias_noise are
the project's own budgets beside the specification's rows. The rows from
gain_step to mode_change are taken in the low-gain mode or across its edges,
and the rows from standby_typical to wake_current with power_down high or
across its fall (section 6). The stretch row iip3 gates nothing and is
open in signoff/pending (section 9); the stretch rows iip3_low_stretch,
spur_868_stretch and spur_915_stretch are met.

5. Typical curves
-----------------

Each curve below is drawn by ``make plots`` (doc/plots.py) from the run
folders of the last ``make signoff``, on the extracted blocks at all four
corners (the developers' run of this release).

S21 and S11 from 10 MHz to 10 GHz (sparam bench):

.. image:: img/sparam.png

Noise figure against a 290 K source (noise bench):

.. image:: img/noise.png

S21 in both modes and the gain step between them (lowgain bench):

.. image:: img/gain_step.png

Gain of a -40 dBm, 400 MHz tone while gain_low is high from 300 to 650 ns,
each point a DFT over the 10 ns window that ends there (mode bench):

.. image:: img/mode.png

Supply rejection: the least in-band S21 less the gain from the package pin to
rfout (psrr bench, with the logic's 100 pF on the rail). The limits are the
specification's 20 dB from 20 to 200 MHz and the project's 40 dB in band:

.. image:: img/psrr.png

Wake-up: the current into PAIL's vdd and the gain of a -40 dBm, 400 MHz
tone after power_down falls, each gain point a DFT over the 10 ns window
that ends there (powerdown bench):

.. image:: img/wake.png

PAIL's supply current during the 20 us supply ramp (startup bench). The
start-up figure is the last upward crossing of 90% of each run's own settled
current, marked on each curve:

.. image:: img/startup.png

Output spectrum of a -40 dBm, 400 MHz tone while the logic on the shared
rail toggles at 48 MHz (aggressor bench):

.. image:: img/aggressor.png

The same run gives the largest clock product at rfout in three radio bands,
referred to the input through the bench's own AC S21 at that frequency. It
is a DFT over 100 to 350 ns, whose 4 MHz bins hold whole periods of the tone
and of the clock. Harmonics of 48 MHz fall at 864 and 912 MHz, and the rows
spur_868 and spur_915 hold them to -105 dBm (-110 dBm as stretch rows). No
product of the tone and the clock falls in 402 to 405 MHz, whose only bin
(404 MHz) reads the floor. The table below gives them beside the gain
error, from ``signoff run signoff/pail.toml``, and the same products of the
design before its supply was rebuilt (commit 3dda9ac: the follower's drain on
the raw vdd, one 18 ohm, 1 nF section to vddi, no header), from the same
command's run of that design.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain error
     - 402 to 405 MHz
     - 863 to 870 MHz
     - 902 to 928 MHz
     - 863 to 870 MHz, before
     - 902 to 928 MHz, before
   * - tt
     - 0.063 dB
     - -137.2 dBm
     - -120.2 dBm
     - -125.0 dBm
     - -95.0 dBm
     - -99.1 dBm
   * - ss_cold
     - 0.053 dB
     - -132.7 dBm
     - -121.6 dBm
     - -125.8 dBm
     - -95.2 dBm
     - -98.6 dBm
   * - ss_hot
     - 0.066 dB
     - -137.4 dBm
     - -121.3 dBm
     - -125.6 dBm
     - -93.7 dBm
     - -97.0 dBm
   * - ff_cold
     - 0.060 dB
     - -137.1 dBm
     - -119.5 dBm
     - -124.9 dBm
     - -96.2 dBm
     - -100.9 dBm

The follower's drain moved from the raw vdd to a filtered rail of its own,
and the core's rail gained a second filter section behind the power-down
header (failure note 16). The table below gives the least supply rejection
in band, 300 MHz to 1 GHz, before (commit 3dda9ac) and after, on the
extracted blocks (``signoff run signoff/pail.toml``) and with wiring
resistance (``signoff run signoff/pail_rc.toml``, run on a copy of the
earlier design for its figures). Its worst frequency is 300 MHz at every
corner in both designs, the edge of the band nearest the bond wire's
resonance with the die's decoupling.

.. list-table::
   :header-rows: 1

   * - Corner
     - Extracted, before
     - Extracted blocks
     - With wiring resistance, before
     - With wiring resistance
   * - tt
     - 34.3 dB
     - 50.4 dB
     - 34.0 dB
     - 50.2 dB
   * - ss_cold
     - 33.5 dB
     - 50.6 dB
     - 33.3 dB
     - 50.4 dB
   * - ss_hot
     - 32.7 dB
     - 50.3 dB
     - 32.4 dB
     - 50.2 dB
   * - ff_cold
     - 35.7 dB
     - 50.7 dB
     - 35.4 dB
     - 50.6 dB

6. Modes
--------

PAIL has two gain modes, set by the pin gain_low, and a power-down, set by
the pin power_down. The high-gain mode with power_down low is the default
and the one in which every row of the specification is signed off.
The low-gain mode takes the gain down after the noise-canceling sum, so that
the input match and the cancellation stay as they are. It is meant for a
strong wanted signal or a nearby transmitter.

.. list-table::
   :header-rows: 1

   * - gain_low
     - Mode
     - Circuit
   * - low
     - high gain
     - footer and header on; all of the summing pair drives z
   * - high
     - low gain
     - footer and header off; the always-on part, 13% of the pair's width,
       drives z alone

The summing pair (pail_combiner.sp) is split into an always-on part (XMNa,
XMPa) and a switched part (XMNb, XMPb) whose sources reach vss and vddi
through a footer (200 um nmos) and a header (600 um pmos). Every gate keeps
its bias in both modes and no switch touches y1, y2 or z, so z has the same
load in both modes, the step is the ratio of the gm and is flat within 1 dB
over the band, and a mode change settles in under 20 ns. The switches'
on-resistance costs the high-gain mode 0.2 dB of S21 across the band, and a
two-inverter buffer on vddi drives them, so in high gain the footer's gate
sits at the filtered rail and the header's at vss. In low gain Rz and the
driver follow a summer of 13% of the gm, so the low-gain NF is higher than
in the design with a shunt on z. The follower's sink takes a
threshold-referenced current, Vgs across an rppd, which holds the output
current at ss_cold within 5% of tt (op bench of
signoff/pail_schematic.toml).

The table below gives both modes at every corner, from ``signoff run
signoff/pail.toml`` on the extracted blocks, over 300 MHz to 1 GHz. The step
is the high-gain S21 less the low-gain S21 at the same frequency, and its
flatness is the spread of that difference over the band. The mode-change
time runs from each gain_low edge at the pin until the gain of a -40 dBm,
400 MHz tone stays within 0.5 dB of the new mode's settled gain, and includes
the 10 ns DFT window.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - S21, high gain, least
     - 20.16 dB
     - 18.70 dB
     - 17.01 dB
     - 22.40 dB
   * - S21, high gain, flatness
     - 1.94 dB
     - 2.65 dB
     - 2.79 dB
     - 1.32 dB
   * - S21, low gain, least
     - 5.14 dB
     - 3.65 dB
     - 2.12 dB
     - 6.70 dB
   * - Gain step, least
     - 15.01 dB
     - 15.04 dB
     - 14.89 dB
     - 15.09 dB
   * - Gain step, flatness
     - 0.74 dB
     - 0.90 dB
     - 0.85 dB
     - 0.61 dB
   * - S11, low gain, greatest
     - -12.98 dB
     - -13.04 dB
     - -11.86 dB
     - -10.63 dB
   * - NF, high gain, greatest
     - 2.66 dB
     - 2.69 dB
     - 3.63 dB
     - 1.99 dB
   * - NF, low gain, greatest
     - 5.27 dB
     - 5.73 dB
     - 7.43 dB
     - 3.81 dB
   * - mu, low gain, least
     - 1.107
     - 1.098
     - 1.097
     - 1.119
   * - Mode change, gain_low rising
     - 14.9 ns
     - 17.4 ns
     - 17.4 ns
     - 14.9 ns
   * - Mode change, gain_low falling
     - 14.8 ns
     - 17.2 ns
     - 17.2 ns
     - 12.3 ns

With wiring resistance (signoff/pail_rc.toml) the gain step is 14.61 dB or
more at every corner and 14.44 dB in the worst of twenty samples at ss_cold
and ss_hot, the low-gain S11 at most -10.86 dB (ff_cold) and the low-gain
NF at most 7.51 dB (ss_hot). The table below sets the high-gain band with
wiring resistance against the design with the shunt on z (commit d3af882,
``signoff sim signoff/pail_rc.toml`` on a clone of it): the band's flatness
(greatest less least S21 from 300 MHz to 1 GHz), the least S21, the
greatest NF and S11, and the gain step.

.. list-table::
   :header-rows: 1

   * - With wiring resistance
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Flatness, before
     - 5.24 dB
     - 6.29 dB
     - 6.31 dB
     - 4.16 dB
   * - Flatness
     - 2.03 dB
     - 2.76 dB
     - 2.89 dB
     - 1.31 dB
   * - S21, least, before
     - 19.43 dB
     - 17.61 dB
     - 15.85 dB
     - 22.21 dB
   * - S21, least
     - 20.07 dB
     - 18.60 dB
     - 16.91 dB
     - 22.41 dB
   * - NF, greatest, before
     - 2.72 dB
     - 2.74 dB
     - 3.71 dB
     - 2.05 dB
   * - NF, greatest
     - 2.74 dB
     - 2.76 dB
     - 3.72 dB
     - 2.06 dB
   * - S11, greatest, before
     - -12.53 dB
     - -11.19 dB
     - -10.24 dB
     - -13.19 dB
   * - S11, greatest
     - -13.14 dB
     - -11.28 dB
     - -10.31 dB
     - -12.61 dB
   * - Gain step, least, before
     - 12.90 dB
     - 11.83 dB
     - 11.81 dB
     - 13.39 dB
   * - Gain step, least
     - 14.67 dB
     - 14.77 dB
     - 14.61 dB
     - 14.66 dB

The table below gives IIP3 at 900 MHz in both modes from the model
(section 7), ``signoff run signoff/pail.toml``, on the extracted blocks of
this design, beside the transistor two-tone of ``make linearity``
(doc/linearity.rst), which was last run on commit 8d7d9f0, the design with
the shunt on z, and has not been run on this one. The high-gain two-tone is
at -40 dBm a tone and the low-gain one at -30 dBm.

.. list-table::
   :header-rows: 1

   * - Corner
     - High gain, model
     - High gain, transistors (8d7d9f0)
     - Low gain, model
     - Low gain, transistors (8d7d9f0)
   * - tt
     - -17.15 dBm
     - -16.53 dBm
     - -3.78 dBm
     - -7.35 dBm
   * - ss_cold
     - -15.13 dBm
     - -14.61 dBm
     - -8.10 dBm
     - -8.37 dBm
   * - ss_hot
     - -16.32 dBm
     - -15.34 dBm
     - -6.16 dBm
     - -7.35 dBm
   * - ff_cold
     - -17.82 dBm
     - -17.54 dBm
     - -4.21 dBm
     - -7.75 dBm

The model's low-gain IIP3 read 2.3 dB below the transistors at ss_cold on
the earlier design, beyond the 1 dB it held at every other corner and mode,
because each of its stage runs is driven by clean tones and leaves out the
10 MHz difference product that one stage hands to the next (failure note
14). Whether that holds for this design needs the transistor two-tone,
which stays open in signoff/pending.

Power-down
~~~~~~~~~~

power_down high turns XMHDR, the header between the die's vdd and vddh, off
(pail_bypass.sp). Behind it sit every MOS bypass capacitor (780 pF on vddh,
the 1 nF core bypass on vddi and 100 pF on vddf), whose gates leak 35 uA a
nF at tt, the reference and every bias line. XMDIS, a 4 um nmos, empties
vddi, and vddh and vddf through their filters, within about 2 us, so every
wake-up starts from empty rails, as the bench's does after its supply ramp
(failure note 23). A pmos switch opens the follower's gate filter from vdd,
and an nmos holds the follower's gate at vss, which pulls rfout down by up
to 85 mV at ff_cold as PAIL enters power-down. Only the logic buffers of
power_down and gain_low stay on vdd, at their leakage. When power_down falls, the header's gate falls through 400 kohm
over about 1 us, so that the 1.9 nF behind it charge at a few mA above the
operating current, and the reference starts again as vddi rises, its
start-up leg armed (below).

.. list-table::
   :header-rows: 1

   * - power_down
     - State
     - Circuit
   * - low
     - on
     - header on, 2.1 ohm at tt and 2.9 ohm at ss_hot
   * - high
     - off
     - header off and rails emptied; follower's gate at vss; vbg's filter
       open from vdd

The table below gives the power-down figures at every corner. Standby is
the current into PAIL's vdd pin, without the bench's logic buffers, as the
mean over the last 2 us of a 20 us supply ramp from 0 V and a 10 us hold
with power_down high; its peak is the largest 1 us mean from the start of
the ramp, which shows that PAIL stays off through it (standby bench). The
wake-up time runs from the fall of power_down at the pin until the gain of
a -40 dBm, 400 MHz tone stays within 1 dB of its settled value, taken from
a second burst of the tone 18.5 us after the edge, and includes the 10 ns
DFT window. The droop is the die's vdd after the edge against its mean over
the microsecond before, with the logic idle, through the bench's 1 nH and
0.1 ohm bond wire. The current 20 us after the edge is set against a cold
start from the same supply ramp with power_down low (powerdown bench).
Every figure comes from ``signoff run signoff/pail.toml``, with all four
blocks simulated from their extracted layout. The extracted bias block has
no device names, so the deck reads the start-up leg's gate, startup_gate,
instead of its current.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Standby current
     - 0.0355 uA
     - 0.23 nA
     - 0.0505 uA
     - 0.0411 uA
   * - Standby, largest 1 us mean through the ramp
     - 0.295 uA
     - 0.0678 uA
     - 0.365 uA
     - 0.287 uA
   * - Wake-up to within 1 dB
     - 0.57 us
     - 1.92 us
     - 1.20 us
     - 0.39 us
   * - Droop of the die vdd
     - 1.07 mV
     - 0.74 mV
     - 0.82 mV
     - 1.62 mV
   * - Current 20 us after the edge
     - 9.756 mA
     - 7.006 mA
     - 7.798 mA
     - 12.410 mA
   * - Cold start at the same time
     - 9.756 mA
     - 7.005 mA
     - 7.798 mA
     - 12.409 mA
   * - Difference
     - 0.0029%
     - 0.0065%
     - 0.0023%
     - 0.0027%
   * - Start-up leg's gate, highest after the edge
     - 59 mV
     - 80 mV
     - 51 mV
     - 60 mV

The start-up leg's gate stays below 90 mV after every wake-up, far below
the leg's threshold: the reference starts from vddi's rise under the header
before the leg's gate rises, as it did when the schematic's leg current
read under 3 nA. The leg is armed at every wake-up all the same. In
power-down vddi, ref_gate_n and startup_gate fall to within 10 mV of vss,
the state that the startup bench starts from on its supply ramp, and its
zero-current case, at full supply, is started by the leg alone (the planted
fault startup_gate, which disables the leg, fails there at ss_cold). Once
started, the leg carries at most 0.0003% of the reference's current
(startup_leg row of signoff/pail_schematic.toml, on the schematic, which
reads device currents).

Standby is 0.051 uA or less at the four locked corners. At ff, 85 C and
1.32 V, inside the specified range but outside the locked corners, it is
3.12 uA (a scratch copy of the standby bench on the design before this
gain step), against 331 uA that the 1 nF core bypass alone would leak
there; with gain_low high in power-down it is 0.036 uA at tt and 0.041 uA
at ff_cold (schematic).

The bench wakes PAIL from a supply ramp. The table below gives the wake-up
at tt, ff_cold and the slowest crossing (ss, -20 C, 1.32 V) in that
sequence, after a run and 6 us of power-down, and with gain_low rising at
the same edge as power_down falls, from scratch copies of the powerdown
bench on the schematic (``signoff sim --schematic``); the wake-up is judged
against the settled gain of the mode that follows.

.. list-table::
   :header-rows: 1

   * - Wake-up to within 1 dB, schematic
     - tt
     - ss, -20 C, 1.32 V
     - ff_cold
   * - From the supply ramp (the bench)
     - 0.57 us
     - 0.74 us
     - 0.39 us
   * - After a run and 6 us of power-down
     - 0.53 us
     - 2.55 us
     - 1.32 us
   * - gain_low rising as power_down falls
     - 1.24 us
     - 2.62 us
     - 1.66 us

The slower wake-ups come from the inverters' pmos gates, which take their
bias through 100 kohm (design review R38 and failure note 23).

7. Model and its agreement
--------------------------

The model (model/, Python with numpy, scipy and scikit-rf) runs as the
command bench model of signoff/pail.toml at every corner, once in each mode. It simulates each
block of PAIL alone at its ports. The other blocks only set the DC levels,
through a 1 H choke at each port, while 1 F and a noiseless sense resistor
short the port for AC into a source of its own. Each block gives its
admittance matrix and the short-circuit noise current at each port from 300
MHz to 1 GHz. The top level less its blocks (DC blocks, output shunt, wire
loads) is measured the same way, and its noise is the thermal noise of its
admittance, 4kT Re(Y), since it is passive.

The blocks are joined by Kirchhoff's current law into one nodal matrix with
the 50 ohm source, the 50 ohm load and the bond wire. In the input stage,
the admittances split into each inverter's transconductance gm, output
conductance go and feedback admittance 1/Rf, so the thesis's equations 2.1
to 2.17 (sections 2.2.1 to 2.2.3) are the low-frequency limit of the same
network. The tests in tests/test_model.py check the network against them:
a lone shunt-feedback inverter (equations 2.1, 2.2 and 2.6 to 2.8), the pair
with a unity summer (2.15 and 2.16), a noiseless block, and a pair weighted
to equation 2.17, which cancels the core inverter's transistor noise
exactly. The feedback resistors' noise 4kT/Rf is split off each inverter's
short-circuit noise at its output, and the remainder is its transistors'.
The noise figure is referred to a 290 K source, as the noise bench forms it.
The two-port admittance at rfin and rfout, less the source and load
resistors, is turned into S-parameters by scikit-rf (skrf.network.y2s), and
the prediction is a scikit-rf network, which ``make views`` writes as
Touchstone beside the transistors' files. The nodal matrix is inverted by
scipy.linalg, and Boltzmann's constant and 0 C come from scipy.constants.
gain_low is held at its mode's level, as a supply is.

The same bench runs the whole circuit's .noise and prints nf_error_db, the
larger magnitude of the model's error at 400 and 900 MHz, and
nf_error_low_db in the low-gain mode (at most 0.032 dB). The table below
gives the high-gain figures at each corner, from ``signoff run
signoff/pail.toml``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model, 400 MHz
     - Transistors, 400 MHz
     - Model, 900 MHz
     - Transistors, 900 MHz
     - nf_error_db
   * - tt
     - 2.458 dB
     - 2.447 dB
     - 2.633 dB
     - 2.603 dB
     - 0.030 dB
   * - ss_cold
     - 2.433 dB
     - 2.423 dB
     - 2.654 dB
     - 2.622 dB
     - 0.032 dB
   * - ss_hot
     - 3.300 dB
     - 3.287 dB
     - 3.585 dB
     - 3.548 dB
     - 0.037 dB
   * - ff_cold
     - 1.871 dB
     - 1.863 dB
     - 1.977 dB
     - 1.952 dB
     - 0.025 dB

The model's noise figure over the band, against the transistors' (model
bench):

.. image:: img/model.png

IIP3 comes from a 900 MHz two-tone (895 and 905 MHz) of each stage in the
whole amplifier, with only that stage driven. The input stage is driven by
the source. The combiner's y1 and y2 pins and the follower's z pin hang on
their nets by 1 H, which keeps their DC levels, and take ideal tones through
1 F, at the amplitude and phase that the model's network gives them for the
source level of the transistors' two-tone (-40 dBm a tone in the high-gain
mode, -30 dBm in the low-gain mode). Each run gives the stage's IM3 ratio,
its IM3 over its fundamental per volt squared of drive, on both sides
(3 a3 / 4 a1 for a memoryless cubic). The ratios are referred to the source
by the square of each stage's input gain and added with their phases, and
the intercept is where their sum is one. An IM3 product within 20 dB of the
empty bins counts as a bound at that level, added in phase with the rest.
The table below gives each stage's share alone, referred to the source, in
both modes, from ``signoff run signoff/pail.toml``. Section 6 sets the
whole against the transistor two-tone.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input stage
     - Combiner
     - Follower
     - Input stage, low gain
     - Combiner, low gain
     - Follower, low gain
   * - tt
     - -3.17 dBm
     - -12.77 dBm
     - -15.03 dBm
     - -4.14 dBm
     - -2.35 dBm
     - 0.31 dBm
   * - ss_cold
     - -4.10 dBm
     - -10.05 dBm
     - -13.57 dBm
     - -3.57 dBm
     - -9.41 dBm
     - 1.77 dBm
   * - ss_hot
     - -3.87 dBm
     - -12.42 dBm
     - -13.84 dBm
     - -6.09 dBm
     - -1.55 dBm
     - 1.29 dBm
   * - ff_cold
     - -3.97 dBm
     - -13.55 dBm
     - -15.57 dBm
     - -3.53 dBm
     - 0.11 dBm
     - -0.07 dBm

In the high-gain mode the follower and the combiner limit together. In the
low-gain mode the combiner's summer of 13% of the gm limits at ss_cold and
the input stage elsewhere. The
model took its intercepts from DC sweeps before, which read 2 dB above the
transistors at ss_cold (doc/failures.rst, note 14). The four recorded
trades of gain, current and linearity are in notes 8 and 15.

The planted fault reference_width (section 9) moves the model as the table
below shows, from the model bench of signoff/pail.toml run with the patch
applied to a copy (``signoff sim``) of the design before the power-down
(commit 3dda9ac), in the high-gain mode. That run was not repeated on this
design.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model NF at 900 MHz, design
     - Model NF at 900 MHz, fault
     - Model IIP3, design
     - Model IIP3, fault
   * - tt
     - 2.610 dB
     - 3.545 dB
     - -16.90 dBm
     - -11.94 dBm
   * - ss_cold
     - 2.615 dB
     - 3.744 dB
     - -14.60 dBm
     - -8.43 dBm
   * - ss_hot
     - 3.539 dB
     - 4.784 dB
     - -15.71 dBm
     - -8.80 dBm
   * - ff_cold
     - 1.967 dB
     - 2.648 dB
     - -17.85 dBm
     - -13.46 dBm

With the fault the model still agrees with the transistors within 0.042 dB.
The intercept rises because the gain falls by 5 to 6 dB.

8. Layout
---------

All four blocks are drawn by Magic scripts from the PDK's device generators
(layout/core.tcl for the input stage and the combiner, layout/driver.tcl and
layout/bias.tcl), with every DC path within 0.75 of the kit's current
density limits at every corner, and each is signed off alone with zero DRC
errors, an LVS match, a LEF abstract whose pins a router can reach, and its
own row simulated with wiring resistance (doc/layout.rst). pail_bypass
stays a schematic. The table below gives each block's size, via cuts, total
wiring capacitance (capacitance-only extraction) and wiring resistors
(extraction with resistance), written by ``make stats``.

.. include:: blocks.rst

The next table gives each block's worst DC path against the kit's limit at
ff_cold, the worst corner (``make density``, doc/current_density.rst), and
its own row from its capacitance-only extraction and with its wiring
resistance, at ss_hot, the worst corner of every row (doc/layout.rst,
section 6). The LEF check of ``make lef`` passes on every pin of the four
abstracts.

.. list-table::
   :header-rows: 1

   * - Cell
     - Worst DC path, share of the limit
     - Row
     - c
     - rc
   * - pail_input
     - 0.685 (Metal3 drain track)
     - gain x to y1 at 900 MHz, at least 15.5 dB
     - 18.90 dB
     - 18.69 dB
   * - pail_combiner
     - 0.596 (Metal3 z track of the pmos b row)
     - gain y1 to z at 900 MHz, at least 7.2 dB
     - 7.73 dB
     - 7.73 dB
   * - pail_driver
     - 0.672 (Metal1 follower source strip)
     - gain z to rfout at 900 MHz, at least -7.5 dB
     - -7.41 dB
     - -7.496 dB
   * - pail_bias
     - 0.552 (Via2 of the reference's vss)
     - current from vddi, 0.9 to 2.0 mA
     - 1.168 mA
     - 1.147 mA

.. image:: img/pail_input.png
   :width: 45%

.. image:: img/pail_combiner.png
   :width: 45%

.. image:: img/pail_driver.png
   :width: 60%

.. image:: img/pail_bias.png
   :width: 60%

``make views`` writes the integrator's set into build/views/: the GDS, the
LEF and the netlist extracted with resistance of each drawn block, and a
Touchstone file of the whole amplifier at each corner in both modes, with a
noise block (NFmin, the optimum source reflection and Rn over 50 ohm from
300 MHz to 1 GHz). The noise parameters come from .noise with five source
impedances (50, 25 and 100 ohm, 50 ohm with 8 nH and with 5 pF in series;
bench/noise_params.sp, run from sweeps/views.toml), fitted at each
frequency to F = Fmin + Rn/Gs |Ys - Yopt|^2. The model's Touchstone files
carry S-parameters and the 50 ohm noise figure only. ``make views`` ran end
to end on commit 8d7d9f0, the design with the shunt on z, and has not been
run on this design, so the files and the table below are that design's. The
table gives the largest NFmin and Rn over 300 MHz to 1 GHz that its
noise-parameter runs printed.

.. list-table::
   :header-rows: 1

   * - Corner
     - NFmin, high gain
     - Rn, high gain
     - NFmin, low gain
     - Rn, low gain
   * - tt
     - 2.11 dB
     - 24.1 ohm
     - 3.36 dB
     - 30.2 ohm
   * - ss_cold
     - 2.04 dB
     - 24.7 ohm
     - 3.26 dB
     - 32.5 ohm
   * - ss_hot
     - 2.78 dB
     - 38.0 ohm
     - 4.64 dB
     - 54.7 ohm
   * - ff_cold
     - 1.64 dB
     - 16.1 ohm
     - 2.43 dB
     - 18.3 ohm

9. Verification status
----------------------

``make test`` runs the tests of the measurements, the model, the views, the
layout checks and this datasheet's table, then ``make density``, ``make
lef`` and ``signoff run`` on every configuration in signoff/. The last such
run's verdicts are printed by ``.ci/run``; the configurations judge the
following.

.. list-table::
   :header-rows: 1

   * - Configuration
     - What it judges
   * - signoff/pail.toml
     - the specification's rows, project rows in both modes, in power-down and on the clock products, and five planted faults, with all four drawn blocks extracted (capacitance only)
   * - signoff/pail_rc.toml
     - S21 with its margin and the band's flatness, S11, NF and supply rejection with the margins, S11 and NF over twenty mismatch samples at tt and ss_hot, the gain step (over twenty samples at ss_cold and ss_hot) and the low-gain S11 and NF, with all four drawn blocks extracted with resistance
   * - signoff/pail_input.toml, pail_combiner.toml, pail_driver.toml, pail_bias.toml
     - DRC, LVS, LEF and each block's own row with wiring resistance; pail_input also a layout fault
   * - signoff/pail_schematic.toml
     - headroom, combiner balance, bias resistor noise and the start-up leg's current, on schematics

Each planted fault is a patch under tests/faults/ that signoff applies to a
copy; the patches of drawn blocks change their layout scripts and are built
with ``make layout``. Each is caught as listed below.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - core_bypass_vdd
     - C_core on vdd instead of vddi (pail_bypass.sp)
     - psrr
   * - startup_gate
     - start-up pull-up's gate drawn on ref_gate_p (layout/bias.tcl)
     - startup (ss_cold, zero-current state)
   * - reference_width
     - reference rppd XRS drawn 4 um wide instead of 8 um (layout/bias.tcl)
     - nf (above 4.0 dB at ss_hot)
   * - header_gate
     - the header's gate riser drawn onto hg, the buffer's first inverter, instead of its second (layout/core.tcl)
     - gain_step (about -12 dB at tt: the pmos b part is off in high gain and on in low gain)
   * - vbg_switch
     - the follower's gate filter drawn from vdd, its power-down switch left open (layout/bias.tcl)
     - standby_typical (15 uA at tt, through the filter and the gate's pull-down)
   * - layout_finger
     - one pmos unit of inverter 2 left out of the layout (layout/core.tcl)
     - LVS of pail_input

signoff/pending lists every open item, and CI prints it. The stretch row
iip3 is unmet (the model's IIP3 at 900 MHz against -10 dBm, after four
recorded attempts), and the model's low-gain agreement with a transistor
two-tone of this design is open (section 6). The stretch row
iip3_low_stretch is met. The
findings of the design reviews that are still open stand there too: the
antenna on vbp (R32), the bias block's matching (R35), the power's margin
over mismatch (R42), the time of CI (R43) and the combiner's balance at a
hot fast crossing (R44). The kit's full KLayout deck with antenna rules was
run on all four drawn blocks and shows only the rules on the whole die's
density, and in pail_bias Ant.b as well (R32); signoff does not run it. The
transistor two-tone of ``make linearity``, the crossings of ``make
crossings`` and ``make views`` were not run on this design: doc/linearity.rst
and the views are those of commit 8d7d9f0, and doc/crossings.rst those of
the design before the driver and the bias block were drawn. ``make stats``
ran on this design.
