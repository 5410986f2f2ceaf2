# PAIL wideband LNA

PAIL is a wideband low-noise amplifier hard block for the receiver of a
wearable medical radio SoC on IHP SG13G2. It amplifies 300 MHz to 1 GHz from a
50 ohm source into a 50 ohm load, from sg13_lv devices on a 1.2 V rail that it
shares with the SoC's logic. The input stage is a pair of identical
shunt-feedback CMOS inverters on one node, whose channel noise each cancels
in the other's output (mutual noise canceling, after chapter 2 of
"Cryogenic Microwave Electronics and Measurement Systems for Quantum Computing
Applications", National Taiwan University, 2024). A complementary summer adds
the two outputs, a source follower drives the 50 ohm output, and a
constant-gm bias block feeds every current and filters the core's rail. A
pin gain_low cuts the sources of most of the summer's pair, which takes the
gain down by 14 dB or more after the noise-canceling sum, so the input match
and the cancellation stay as they are and the summing node keeps its load.
The high-gain band is flat within 3 dB from 300 MHz to 1 GHz at every
corner. A pin power_down cuts every rail behind a header and empties it,
which leaves at most 0.05 uA on the supply at tt. PAIL wakes within 1.9 us
of power_down falling at the four corners, and within 2.7 us after a short
power-down or with gain_low changing at the same edge at the slowest
crossing (schematic runs, datasheet section 6).
The core and the follower sit behind two filter sections each, which keep
the logic's clock products in 863 to 928 MHz below the -118 dBm noise floor
of a 200 kHz channel, referred to the input.

## 1. Block diagram

```
          [pail_input, drawn]                    [pail_combiner, drawn]        [pail_driver, drawn]
rfin --Cin--> x --[inverter 1, Rf1]--> y1 --+
              |                             +--[summer a + b, Rz]--> z --[follower]--> out --Cout--+--> rfout
              x --[inverter 2, Rf2]--> y2 --+        |                                             |
                                   [footer and header of b, off with gain_low high]          1 kohm to vss
[pail_bypass, schematic]
vdd (die) --[header, power_down]-- vddh (780 pF) --+-- 12.7 ohm -- vddi (1 nF): core and bias
                                                   +-- 40 ohm ---- vddf (100 pF): follower's drain
[pail_bias, drawn]  reference, replicas and plates of the bias lines vbp, vbc, vzr, vbg, vbs
```

The blocks are hand-written SPICE subcircuits in netlist/, one a file, with
the reason for each size beside the device. The input stage and the
combiner are drawn by layout/core.tcl, the driver by layout/driver.tcl and
the bias block by layout/bias.tcl, and all four are signed off from their
extracted layout. The bypass cell, the rail filters and the power-down
header stay a schematic outside the drawn blocks.

| Block | File | Ports |
|---|---|---|
| Top level | pail.sp | rfin rfout vdd vss gain_low power_down |
| Input stage | pail_input.sp | x y1 y2 vbp vddi vss |
| Combining stage and gain step | pail_combiner.sp | y1 y2 z vbc vzr gain_low vddi vss |
| Output driver | pail_driver.sp | z out vbg vbs power_down vddf vss |
| Bias block | pail_bias.sp | vbp vbc vzr vbg vbs vddi power_down vdd vss |
| Bypass, rail filters and power-down header | pail_bypass.sp | vddi vddf power_down vdd vss |

The combiner's pmos bias pin vbc is fed from the bias block's line of the
same name, a diode of its own that runs the combiner pmos at lower overdrive
than the inverters' pmos, so that the combiner's two gm agree within 5%.
The follower's sink takes a threshold-referenced current, a Vgs across an
rppd, so that it rises where the constant-gm current falls: 3.32 mA at tt and
3.17 mA at ss_cold (op bench of `signoff run signoff/pail_schematic.toml`).
The bypass cell holds the power-down header, which feeds every rail, and
the rails' filters: the core's rail has two sections (the header's channel
into 780 pF, then 12.7 ohm into 1 nF), and the follower's drain a rail of
its own behind 40 ohm and 100 pF. In power-down a small nmos empties the
rails, so that every wake-up starts from the state that the bench verifies.

The gain step splits the summer's pair into an always-on part, 13% of its
width, and a part whose sources a footer and a header cut when gain_low is
high. Every gate keeps its bias and no switch touches y1, y2 or z, so the
step is the ratio of the gm, flat within 1 dB over the band, and settles in
tens of nanoseconds. The output DC block, 7.5 pF into the 50 ohm load, is a
high-pass near 300 MHz that levels the band at no cost in noise. S22 is
about -4 dB at 300 MHz and, at 1 GHz, worse than -10 dB at tt and ff_cold.

## 2. Results

The datasheet, doc/datasheet.rst, gives every row with its least, typical
and greatest figure, the typical curves, the model and its agreement, the
layout and the verification status.

The table below gives the worst figure over the corners tt, ss_cold, ss_hot
and ff_cold and ten fixed-seed mismatch samples at tt, in the high-gain
mode unless the row says otherwise, from `signoff run` of each
configuration on the circuits and layout of this release, the developers'
run that preceded its clean-clone CI run. The
extracted figures come from `signoff run signoff/pail.toml`, which simulates
all four drawn blocks from their layout extracted with capacitance only, and
the bypass cell from its schematic. The column "With wiring resistance"
comes from `signoff run signoff/pail_rc.toml`, the same with the four blocks
extracted with resistance as well, which holds the AC rows to the same
limits and margins. The model rows come from the model bench of
`signoff run signoff/pail.toml`, which simulates the same extracted blocks.
The last three rows come from `signoff run signoff/pail_schematic.toml` on
the schematics, because they read device names.

| Row | Limit | Extracted blocks | With wiring resistance | Corner |
|---|---|---|---|---|
| S21, 300 MHz to 1 GHz | at least 12 dB (project row 15 dB) | 17.01 dB | 16.91 dB | ss_hot |
| S21 flatness, greatest less least, 300 MHz to 1 GHz (project row) | at most 3 dB | 2.79 dB | 2.89 dB | ss_hot |
| S11, 300 MHz to 1 GHz | at most -9 dB (project row -10 dB) | -10.52 dB | -10.31 dB | ss_hot |
| NF, 300 MHz to 1 GHz, 290 K source | at most 4.0 dB (project row 3.8 dB) | 3.63 dB | 3.72 dB | ss_hot |
| NF at tt | at most 3.5 dB | 2.66 dB | 2.74 dB | tt |
| Supply rejection, 20 to 200 MHz | at least 20 dB | 39.46 dB | 39.30 dB | ss_hot |
| Supply rejection, 300 MHz to 1 GHz (project rows) | at least 40 dB | 50.34 dB | 50.21 dB | ss_hot |
| Clock products, 863 to 870 MHz, referred to the input (project row; -110 dBm stretch) | at most -105 dBm | -119.5 dBm | | ff_cold |
| Clock products, 902 to 928 MHz, referred to the input (project row; -110 dBm stretch) | at most -105 dBm | -124.9 dBm | | ff_cold |
| Stability factor mu, 10 MHz to 10 GHz | above 1 (project row 1.02) | 1.096 | 1.096 | ss_hot |
| Ringing 20 to 40 ns after a 1 ns pulse | at most -20 dB | -67.1 dB | | ss_hot |
| Start-up, 20 us ramp and zero-current state | at most 30 us | 17.4 us | | ss_hot |
| Power at 1.2 V | at most 12 mW | 11.71 mW | | tt |
| Gain error, logic toggling | at most 1 dB | 0.066 dB | | ss_hot |
| Transient gain, logic toggling | at least 12 dB | 19.73 dB | | ss_hot |
| S21, mismatch samples | at least 12 dB | 19.89 dB | | tt sample 1 |
| NF, mismatch samples | at most 4.0 dB | 2.67 dB | | tt sample 9 |
| S11, twenty mismatch samples with wiring resistance (project row) | at most -10 dB | | -10.22 dB | ss_hot sample 12 |
| NF, twenty mismatch samples with wiring resistance (project row) | at most 3.8 dB | | 3.75 dB | ss_hot sample 12 |
| Model NF against the transistors, 400 and 900 MHz | at most 0.5 dB | 0.037 dB | | ss_hot |
| IIP3 at 900 MHz, model (stretch, open) | at least -10 dBm | -17.82 dBm | | ff_cold |
| Gain step, high-gain S21 less low-gain S21 (project rows) | at least 12 dB | 14.89 dB | 14.61 dB (14.44 dB, twenty samples) | ss_hot |
| S11, low gain (project rows) | at most -9 dB and -10 dB | -10.63 dB | -10.86 dB | ff_cold |
| NF, low gain (project row) | at most 8 dB | 7.43 dB | 7.51 dB | ss_hot |
| mu, low gain (project row) | at least 1.02 | 1.097 | | ss_hot |
| IIP3 at 900 MHz, low gain, model (project row; -10 dBm stretch, met) | at least -12 dBm | -8.10 dBm | | ss_cold |
| Model NF against the transistors, low gain (project row) | at most 0.5 dB | 0.032 dB | | ss_cold |
| Gain settled within 0.5 dB after a gain_low edge (project row) | at most 1 us | 17.4 ns | | ss_hot |
| Standby current, power_down high (project rows) | at most 1 uA at tt, 10 uA at every corner | 0.036 uA at tt, 0.0505 uA | | tt, ss_hot |
| Standby through a supply ramp from 0 V, largest 1 us mean (project row) | at most 10 uA | 0.37 uA | | ss_hot |
| Wake-up: 400 MHz tone within 1 dB after power_down falls (project row) | at most 5 us | 1.92 us | | ss_cold |
| Droop of the die vdd at wake-up, logic idle (project row) | at most 25 mV | 1.62 mV | | ff_cold |
| Supply current 20 us after wake-up against a cold start (project row) | within 2% | 0.007% | | ss_cold |
| Least Vds - Vdsat of a signal device (project row) | at least 0.15 V | 0.195 V (schematic) | | ss_hot |
| Combiner nmos gm over pmos gm (project row) | 0.9 to 1.1 | 0.949 (schematic) | | ss_hot |
| Gate bias resistors' share of output noise (project row) | at most 2% | 0.34% (schematic) | | ff_cold |

S11 and NF are the rows nearest their limits at ss_hot. The project rows
s11_margin (at most -10 dB) and nf_margin (at most 3.8 dB) hold 1 dB and
0.2 dB of margin on them at every corner, both on the extracted blocks and
with wiring resistance, where they also hold over twenty mismatch samples
at tt and ss_hot. The project rows s21_flatness and s21_flatness_rc hold
the high-gain band within 3 dB from 300 MHz to 1 GHz at every corner, and
s21_margin 15 dB of least S21. Before the gain step left z (commit d3af882)
the band fell 6.15 dB at ss_hot (6.31 dB with wiring resistance), S21 read
15.99 dB, and the supply rejection from 20 to 200 MHz 29.5 dB; the smaller
output DC block now also keeps the supply's low-frequency ripple off
rfout. The low-gain NF rose from 5.2 to 7.4 dB at ss_hot, because in low
gain Rz and the driver follow a summer of 13% of the gm. The transistor
two-tone of `make linearity` (doc/linearity.rst) was last run on commit
8d7d9f0, before this gain step, and has not been run on this design. The
datasheet's section 6 gives both modes and the power-down at every corner.

Each drawn block is also signed off alone, with zero DRC errors, an LVS
match, its LEF abstract and one row of its own, simulated with its wiring
resistance (doc/layout.rst). Every path that carries DC current lies within
0.75 of the kit's current density limits at every corner, at worst 0.685
(ff_cold) (`make density`, doc/current_density.rst), and every pin of the
four LEF abstracts can be reached and carries its current (`make lef`). The
table below gives each block's own row at ss_hot, its worst corner, from
`signoff run` of its configuration (wiring resistance), and its size and
wiring capacitance from `make stats`.

| Cell | Size | Wiring capacitance | Row | Worst |
|---|---|---|---|---|
| pail_input | 111.2 x 107.6 um | 526.4 fF | gain x to y1 at 900 MHz, at least 15.5 dB | 18.69 dB |
| pail_combiner | 107.9 x 53.2 um | 422.3 fF | gain y1 to z at 900 MHz, at least 7.2 dB | 7.73 dB |
| pail_driver | 129.5 x 61.2 um | 325.3 fF | gain z to rfout at 900 MHz, at least -7.5 dB | -7.496 dB |
| pail_bias | 341.0 x 309.2 um | 710.0 fF | current from vddi, 0.9 to 2.0 mA | 1.147 mA |

Six planted faults are caught by `signoff run`: C_core on vdd instead of
vddi fails the supply rejection row, the start-up pull-up's gate on the
wrong node fails the start-up row (at ss_cold, from the zero-current state),
the reference resistor drawn 4 um wide instead of 8 um fails the noise
figure row at ss_hot and moves the model, the header of the gain step
driven from the buffer's first inverter instead of its second fails the
gain step, the follower's gate filter fed
from vdd without its power-down switch fails the standby row at tt, and one
pmos unit of inverter 2 left out of the layout fails LVS of pail_input. The crossings of the operating range are in doc/crossings.rst.

The operating points behind the headroom row are in doc/operating_point.rst,
the layout in doc/layout.rst, the reviews in doc/design_review.rst and the
design failures met on the way in doc/failures.rst, and the transistor
two-tone in doc/linearity.rst. The curves in doc/img and the datasheet's
table (doc/characteristics.rst) are drawn by `make datasheet` from the last
`make signoff`, on the extracted blocks.

## 3. Use

PAIL needs the `signoff` sign-off command, ngspice 45 and Magic with the IHP
SG13G2 PDK under $PDK_ROOT, GNU make and Python 3 with its venv module. The
Python packages in requirements.txt are installed into build/venv by
`make venv`, which every target below calls. Only a run that ends with
SIGNOFF PASS is signed off. Every configuration ends with SIGNOFF PASS. The
stretch row iip3 is unmet and gates nothing, so it stands open under a key
of the project's own in signoff/pending, which CI prints; the stretch row
iip3_low_stretch is met with this gain step. The same list holds the
model's low-gain IIP3, not yet set against a transistor two-tone of this
design, and the findings of the design reviews that are
still open: the antenna on vbp, the bias block's matching, the power's
margin over mismatch, the time of CI and the combiner's balance at a hot
fast crossing. The last clean-clone run of `bash .ci/run` on 8 cores that
finished took 4609 s (commit d3af882, before the gain step left z); the
specification aims at 30 minutes.

Main job, every bench of the whole circuit at the typical corner with a
results table:

    make

Tests and sign-off (this is what CI runs):

    make test

`make test` runs the tests of the measurements, the model and the layout
checks, draws the four blocks (`make layout`), checks the DC current density
of their paths at every corner against 0.75 of the kit's limits (`make
density`, which writes doc/current_density.rst), checks that every pin of
their LEF abstracts can be reached and carries its current (`make lef`), and
runs `signoff run` on every configuration in signoff/. `bash .ci/run`
installs what is missing first and prints the pending list and each
configuration's run time. Outside CI, `make crossings` runs the crossings
of the operating range, `make linearity` the transistor two-tone in both
modes at the four corners, `make stats` the size, vias and extracted wiring
of each block (doc/blocks.rst), `make views` writes the integrator's set
into build/views/ (GDS, LEF and the netlist extracted with resistance of
each block, and Touchstone files of each corner and mode with noise
parameters), and `make layout-plot` draws the layout pictures.
