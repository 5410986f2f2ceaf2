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
samples of the extracted core (section 4):

- S21 of 16.7 dB or more and S11 of -10.5 dB or less from 300 MHz to 1 GHz
- noise figure of 3.59 dB or less, 2.63 dB at the typical corner (290 K source)
- supply rejection of 29.6 dB or more from 20 to 200 MHz, with the bond wire
- 11.27 mW from 1.2 V at the typical corner
- bias start-up within 17.8 us of the start of a 20 us supply ramp
- unconditionally stable (mu at least 1.10 from 10 MHz to 10 GHz) in both modes
- a low-gain mode, 13.9 dB or more below the high-gain mode, with NF of
  5.21 dB or less and IIP3 of -10.8 dBm or more (model), settled within
  48 ns of a gain_low edge
- a Python model of gain, noise and IIP3 whose noise figure agrees with the
  transistors within 0.06 dB in both modes

2. Block diagram and pins
-------------------------

The drawn core (input stage and combiner) runs from vddi, which the bias
block feeds from the die's vdd through an 18 ohm rppd and holds with a 1 nF
MOS capacitor. The follower draws from vdd directly. The gain step, in the
driver block, is a switched shunt from z to vzr (section 6).

::

                +------------- drawn core (vddi) ------------------+
  rfin --Cin--> x --[inverter 1, Rf1]--> y1 --+                     |
                |                             +--[combiner, Rz]--> z +--[follower]--> out --Cout--+--> rfout
                x --[inverter 2, Rf2]--> y2 --+                     |    |                       |
                +---------------------------------------------------+   [gain step to vzr,      1 kohm to vss
                                                                          gain_low high]
  vdd (die) --[bias: Riso 18 ohm, C_core 1 nF, damped bypass]-- vddi ; bias lines vbp, vbc, vzr, vbg, vbs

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
     - RF output, 50 ohm, DC-blocked by 20 pF and shunted by 1 kohm on chip
   * - vdd
     - supply
     - 1.2 V, shared with logic; bypassed on die by 195 pF behind about 3 ohm
   * - vss
     - ground
     - exposed pad
   * - gain_low
     - input
     - 1.2 V CMOS from the SoC's logic, no static current; high selects the
       low-gain mode, low the high-gain mode that every row of section 4
       is signed off in

3. Operating conditions
-----------------------

Every figure in this datasheet is taken with the supply fed from an ideal
source at the package pin through 1.0 nH and 0.1 ohm of bond wire, with
50 ohm ports and ideal ground. The corners below are those of the
specification, and each row holds at every one of them. The mismatch samples
are ten fixed seeds at tt.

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
doc/crossings.rst. Every row holds there too.

4. Electrical characteristics
-----------------------------

The table below gives every row of the sign-off with its limit and its
least, typical and greatest figure over the corners (and over the mismatch
samples for the mismatch rows, whose typical figure is their mean). Each
figure comes from the named ``signoff run`` of this release. "Extracted
core" means that pail_input and pail_combiner are simulated from their
layout extracted by Magic (capacitance only) and pail_driver and pail_bias
from their schematics. "Core with wiring resistance" is the same with the
drawn cells extracted with resistance as well (signoff/pail_rc.toml). The signoff table calls those runs "schematic"
because two of the four cells are. "Extracted block" is a drawn block alone,
from its extraction. The rows of signoff/pail_schematic.toml read device
names, so they run on the schematics. The model rows come from the model
bench (section 7), which simulates the same extracted core.

.. include:: characteristics.rst

Rows from psrr_inband to mode_change, the rows of signoff/pail_rc.toml,
input_gain, combiner_gain, headroom, combiner_balance and bias_noise are
the project's own budgets beside the specification's rows. The rows from
gain_step to mode_change are taken in the low-gain mode or across its edges.
The stretch rows iip3 and iip3_low_stretch gate nothing and are open in
signoff/pending (section 9).

5. Typical curves
-----------------

Each curve below is drawn by ``make plots`` (doc/plots.py) from the run
folders of the last ``make signoff``, on the extracted core at all four
corners.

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
rfout (psrr bench, with the logic's 100 pF on the rail):

.. image:: img/psrr.png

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
and of the clock. Harmonics of 48 MHz fall at 864 and 912 MHz. No product of
the tone and the clock falls in 402 to 405 MHz, whose only bin (404 MHz)
reads the floor. These figures have no row. The table below gives them
beside the gain error, from ``signoff run signoff/pail.toml``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain error
     - 402 to 405 MHz
     - 863 to 870 MHz
     - 902 to 928 MHz
   * - tt
     - 0.095 dB
     - -134.2 dBm
     - -95.0 dBm
     - -99.1 dBm
   * - ss_cold
     - 0.077 dB
     - -130.5 dBm
     - -95.2 dBm
     - -98.6 dBm
   * - ss_hot
     - 0.089 dB
     - -134.8 dBm
     - -93.7 dBm
     - -97.0 dBm
   * - ff_cold
     - 0.095 dB
     - -134.2 dBm
     - -96.2 dBm
     - -100.9 dBm

6. Modes
--------

PAIL has two modes, set by the pin gain_low. The high-gain mode is the
default and the one in which every row of the specification is signed off.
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
     - switch off; z loaded by Rz alone
   * - high
     - low gain
     - 20 ohm rppd and a 900 um switch in series shunt z to vzr

The switch (pail_driver.sp) sits between z and vzr, whose DC levels are
equal, so no DC flows and the follower's level does not move. Its gate is
driven by a two-inverter buffer on the die's vdd through 5 kohm, so that at
RF it follows the channel. vzr carries eight MIM plates (50 pF), because it
returns the shunt's current. The follower's sink takes a threshold-referenced
current, Vgs across an rppd, which holds the output current at ss_cold
within 5% of tt: 3.33 mA at tt, 3.19 mA at ss_cold, 2.74 mA at ss_hot and
4.04 mA at ff_cold (op bench of signoff/pail_schematic.toml).

The table below gives both modes at every corner, from ``signoff run
signoff/pail.toml`` on the extracted core, over 300 MHz to 1 GHz. The step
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
     - 20.19 dB
     - 18.52 dB
     - 16.72 dB
     - 22.89 dB
   * - S21, low gain, least
     - 5.00 dB
     - 4.64 dB
     - 2.85 dB
     - 7.08 dB
   * - Gain step, least
     - 15.18 dB
     - 13.87 dB
     - 13.86 dB
     - 15.82 dB
   * - Gain step, flatness
     - 1.86 dB
     - 2.54 dB
     - 2.52 dB
     - 1.27 dB
   * - S11, low gain, greatest
     - -13.98 dB
     - -13.30 dB
     - -11.97 dB
     - -11.42 dB
   * - NF, high gain, greatest
     - 2.63 dB
     - 2.65 dB
     - 3.59 dB
     - 1.98 dB
   * - NF, low gain, greatest
     - 3.75 dB
     - 3.70 dB
     - 5.21 dB
     - 2.70 dB
   * - mu, low gain, least
     - 1.111
     - 1.103
     - 1.104
     - 1.122
   * - Mode change, gain_low rising
     - 32.4 ns
     - 47.4 ns
     - 42.4 ns
     - 22.4 ns
   * - Mode change, gain_low falling
     - 14.8 ns
     - 12.2 ns
     - 14.7 ns
     - 17.3 ns

With wiring resistance (signoff/pail_rc.toml) the low-gain S11 is at most
-11.74 dB and the low-gain NF at most 5.38 dB, both at ss_hot or ff_cold.
The switch's off-state capacitance on z costs the high-gain mode about
1.5 dB of S21 at ss_hot, and leaves the combiner's own row in
signoff/pail_combiner.toml at 7.33 dB against its 7.2 dB at ss_hot.

The table below gives IIP3 at 900 MHz in both modes: the model (section 7)
from ``signoff run signoff/pail.toml`` and the transistor two-tone from
``make linearity`` (doc/linearity.rst), both on the extracted core. The
high-gain two-tone is at -40 dBm a tone and the low-gain one at -30 dBm.

.. list-table::
   :header-rows: 1

   * - Corner
     - High gain, model
     - High gain, transistors
     - Low gain, model
     - Low gain, transistors
   * - tt
     - -16.90 dBm
     - -16.95 dBm
     - -8.22 dBm
     - -7.56 dBm
   * - ss_cold
     - -14.60 dBm
     - -15.24 dBm
     - -10.76 dBm
     - -8.25 dBm
   * - ss_hot
     - -15.71 dBm
     - -15.86 dBm
     - -8.18 dBm
     - -7.46 dBm
   * - ff_cold
     - -17.85 dBm
     - -17.80 dBm
     - -8.37 dBm
     - -7.97 dBm

The model reads the low-gain mode 2.5 dB below the transistors at ss_cold,
beyond the 1 dB it holds at every other corner and mode. Each of its stage
runs is driven by clean tones, so it leaves out the 10 MHz difference
product that one stage hands to the next. A split of the transistor
two-tone at ss_cold by stage (doc/failures.rst, note 14) puts the stage at
z, which holds the switch, at -8.92 dBm against the model's -10.44 dBm, and
the follower at -1.54 dBm against +1.07 dBm. The miss is open in
signoff/pending.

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
nf_error_low_db in the low-gain mode (at most 0.053 dB). The table below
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
     - 2.439 dB
     - 2.428 dB
     - 2.610 dB
     - 2.580 dB
     - 0.030 dB
   * - ss_cold
     - 2.403 dB
     - 2.392 dB
     - 2.615 dB
     - 2.583 dB
     - 0.032 dB
   * - ss_hot
     - 3.261 dB
     - 3.249 dB
     - 3.539 dB
     - 3.502 dB
     - 0.037 dB
   * - ff_cold
     - 1.863 dB
     - 1.854 dB
     - 1.967 dB
     - 1.942 dB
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
     - -3.07 dBm
     - -12.31 dBm
     - -14.89 dBm
     - -4.64 dBm
     - -4.77 dBm
     - 0.83 dBm
   * - ss_cold
     - -3.59 dBm
     - -8.75 dBm
     - -13.32 dBm
     - -5.16 dBm
     - -10.44 dBm
     - 1.07 dBm
   * - ss_hot
     - -3.90 dBm
     - -11.38 dBm
     - -13.41 dBm
     - -6.01 dBm
     - -4.65 dBm
     - 0.94 dBm
   * - ff_cold
     - -4.15 dBm
     - -13.61 dBm
     - -15.62 dBm
     - -4.21 dBm
     - -5.40 dBm
     - 0.77 dBm

In the high-gain mode the follower and the combiner limit together. The
model took its intercepts from DC sweeps before, which read 2 dB above the
transistors at ss_cold (doc/failures.rst, note 14). The four recorded
trades of gain, current and linearity are in notes 8 and 15.

The planted fault reference_width (section 9) moves the model as the table
below shows, from the model bench of signoff/pail.toml run with the patch
applied to a copy (``signoff sim``), in the high-gain mode.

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

The input stage and the combiner are drawn by layout/core.tcl from the PDK's
device generators, with every DC path drawn within the kit's current density
limits, and signed off alone with zero DRC errors, an LVS match and their LEF
abstracts, their own rows simulated with wiring resistance
(doc/layout.rst). The table below gives their size and their wiring
capacitance in the capacitance-only extraction.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Wiring capacitance
   * - pail_input
     - 11838 um2
     - 289.0 fF
   * - pail_combiner
     - 5029 um2
     - 117.3 fF

.. image:: img/pail_input.png

.. image:: img/pail_combiner.png

9. Verification status
----------------------

``make test`` runs the tests of the measurements, the model, the views,
the current-density check and this datasheet's table, then ``make
density`` and ``signoff run`` on every configuration in signoff/. The last such run ended as below.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Verdict
     - What it judges
   * - signoff/pail.toml
     - SIGNOFF PASS
     - the specification's rows, project rows in both modes and four planted faults, on the extracted core
   * - signoff/pail_rc.toml
     - SIGNOFF PASS
     - S21, S11, NF and supply rejection with the margins, and the low-gain S11 and NF, on the core extracted with resistance
   * - signoff/pail_input.toml
     - SIGNOFF PASS
     - DRC, LVS, LEF, the input stage's gain with wiring resistance and a layout fault
   * - signoff/pail_combiner.toml
     - SIGNOFF PASS
     - DRC, LVS, LEF and the combiner's gain with wiring resistance
   * - signoff/pail_schematic.toml
     - SIGNOFF PASS
     - headroom, combiner balance and bias resistor noise, on schematics

Each planted fault is a patch under tests/faults/ that signoff applies to a
copy. Each is caught as listed below.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - core_bypass_vdd
     - C_core on vdd instead of vddi
     - psrr
   * - startup_gate
     - start-up pull-up's gate on ref_gate_p
     - startup (ss_cold, zero-current state)
   * - reference_width
     - reference rppd XRS 1 um wide instead of 2 um
     - nf (4.88 dB at ss_hot); it also moves the model (section 7)
   * - gain_polarity
     - gain-step switch's gate resistor fed from the buffer's first inverter
     - s21 (the default mode becomes the low-gain one)
   * - layout_finger
     - one pmos unit of inverter 2 left out of the layout
     - LVS of pail_input

The reference_width fault also leaves S21 at 11.68 dB at ss_hot, below the
12 dB row, and S11 at -8.38 dB at ss_hot and -8.75 dB at ss_cold. These
figures come from ``signoff sim`` of the sparam and noise benches on a copy
with the patch applied.

signoff/pending holds four open items. The stretch row iip3 is unmet: the
model's IIP3 at 900 MHz is at worst -17.85 dBm (ff_cold) against -10 dBm,
after four recorded attempts. The stretch row iip3_low_stretch is unmet at
ss_cold alone (-10.76 dBm against -10 dBm). At that corner the model's
low-gain IIP3 reads 2.5 dB below the transistor two-tone (section 6). The
gain step and the sink reference have not had the design review that the
specification asks for architecture changes. The transistor two-tone of
``make linearity``, the crossings of ``make crossings`` and the Touchstone
files of ``make views`` (build/views/, S-parameters and the 50 ohm noise
figure of each corner and mode, transistors and model, no noise parameters)
run outside CI.
