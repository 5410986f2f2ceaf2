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

7. Model and its agreement
--------------------------

The model (model/, Python with numpy) runs as the
command bench model of signoff/pail.toml at every corner. It simulates each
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

The same bench runs the whole circuit's .noise and prints nf_error_db, the
larger magnitude of the model's error at 400 and 900 MHz. The table below
gives both figures at each corner, from ``signoff run signoff/pail.toml``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model, 400 MHz
     - Transistors, 400 MHz
     - Model, 900 MHz
     - Transistors, 900 MHz
     - nf_error_db
   * - tt
     - 2.429 dB
     - 2.418 dB
     - 2.592 dB
     - 2.562 dB
     - 0.030 dB
   * - ss_cold
     - 2.396 dB
     - 2.385 dB
     - 2.599 dB
     - 2.568 dB
     - 0.032 dB
   * - ss_hot
     - 3.247 dB
     - 3.235 dB
     - 3.506 dB
     - 3.469 dB
     - 0.037 dB
   * - ff_cold
     - 1.855 dB
     - 1.846 dB
     - 1.955 dB
     - 1.931 dB
     - 0.025 dB

The model's noise figure over the band, against the transistors' (model
bench):

.. image:: img/model.png

IIP3 comes from each stage's Taylor coefficients a1 and a3. A DC sweep of
each stage holds its bias and supply pins at their levels (their bypass
holds them at RF) and moves each AC-coupled gate with its driving node. The
stage is loaded by the conductance that the rest of PAIL presents at its
output at 900 MHz. A polynomial fit gives the coefficients, each stage's
intercept is sqrt(4/3 |a1/a3|), and the cascade formula refers them to the
source through the network's gains at 900 MHz. The cascade adds the stages'
third-order products in phase and leaves out second-order products mixed
again by a later stage. The table below sets the model's IIP3 beside the
transistor two-tone (895 and 905 MHz at -40 dBm a tone, ``make linearity``,
doc/linearity.rst), both on the extracted core.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model
     - Transistors
     - Input stage alone
     - Combiner alone
     - Follower alone
   * - tt
     - -18.02 dBm
     - -18.79 dBm
     - -5.77 dBm
     - -14.72 dBm
     - -14.77 dBm
   * - ss_hot
     - -17.86 dBm
     - -18.28 dBm
     - -8.61 dBm
     - -14.63 dBm
     - -13.93 dBm

The model reads 0.8 dB and 0.4 dB above the transistors. The combiner and
the follower limit together. The three trades of gain for linearity that
were tried are in doc/failures.rst (note 8).

The planted fault reference_width (section 9) moves the model as the table
below shows, from the model bench of signoff/pail.toml run with the patch
applied (``signoff sim``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Model NF at 900 MHz, design
     - Model NF at 900 MHz, fault
     - Model IIP3, design
     - Model IIP3, fault
   * - tt
     - 2.592 dB
     - 3.530 dB
     - -18.02 dBm
     - -14.75 dBm
   * - ss_cold
     - 2.599 dB
     - 3.745 dB
     - -18.36 dBm
     - -15.84 dBm
   * - ss_hot
     - 3.506 dB
     - 4.757 dB
     - -17.86 dBm
     - -12.94 dBm
   * - ff_cold
     - 1.955 dB
     - 2.638 dB
     - -18.15 dBm
     - -15.83 dBm

With the fault the model still agrees with the transistors within 0.042 dB.
The intercept rises because the gain falls by 4 to 6 dB.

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
     - the specification's rows, project rows and three planted faults, on the extracted core
   * - signoff/pail_rc.toml
     - SIGNOFF PASS
     - S21, S11, NF and supply rejection with the margins, on the core extracted with resistance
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
     - nf (4.84 dB at ss_hot); it also moves the model (section 7)
   * - layout_finger
     - one pmos unit of inverter 2 left out of the layout
     - LVS of pail_input

The reference_width fault leaves S21 at 12.32 dB at ss_hot, above the 12 dB
row, so it is aimed at the noise figure, which it fails at ss_hot. It also
fails S11 at ss_hot and ss_cold (-8.11 and -8.44 dB). These figures come from
``signoff sim`` of the sparam and noise benches on a copy with the patch applied.

signoff/pending holds three open items. The stretch row iip3 is unmet: the
model's IIP3 at 900 MHz is at worst -18.36 dBm (ss_cold) against -10 dBm,
after three recorded attempts. The gain-step mode, which the specification
defers, is not built yet, and the model uses numpy only, not yet scipy and
scikit-rf (design review R21). The transistor two-tone of ``make linearity``, the
crossings of ``make crossings`` and the Touchstone files of ``make views``
(build/views/, S-parameters at each corner and the 50 ohm noise figure, no
noise parameters) run outside CI.
