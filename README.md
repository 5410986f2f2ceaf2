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
pin gain_low switches a shunt onto z, which takes the gain down by 14 dB or
more after the noise-canceling sum, so the input match and the cancellation
stay as they are.

## 1. Block diagram

```
              +------------- drawn core (vddi) ------------------+
rfin --Cin--> x --[inverter 1, Rf1]--> y1 --+                     |
              |                             +--[combiner, Rz]--> z +--[follower]--> out --Cout--+--> rfout
              x --[inverter 2, Rf2]--> y2 --+                     |    |                       |
              +---------------------------------------------------+   [gain step to vzr,      1 kohm to vss
                                                                        gain_low high]
vdd (die) --[bias: Riso 18 ohm, C_core 1 nF, damped bypass]-- vddi ; bias lines vbp, vbc, vzr, vbg, vbs
```

The blocks are hand-written SPICE subcircuits in netlist/, one a file, with
the reason for each size beside the device. The input stage and the
combiner are drawn by layout/core.tcl and signed off from their extracted
layout; the driver and the bias block are schematics.

| Block | File | Ports |
|---|---|---|
| Top level | pail.sp | rfin rfout vdd vss gain_low |
| Input stage | pail_input.sp | x y1 y2 vbp vddi vss |
| Combining stage | pail_combiner.sp | y1 y2 z vbc vzr vddi vss |
| Output driver and gain step | pail_driver.sp | z out vbg vbs vzr gain_low vdd vss |
| Bias block | pail_bias.sp | vbp vbc vzr vbg vbs vddi vdd vss |

The combiner's pmos bias pin vbc is fed from the bias block's line of the
same name, a diode of its own that runs the combiner pmos at lower overdrive
than the inverters' pmos, so that the combiner's two gm agree within 5%.
The follower's sink takes a threshold-referenced current, a Vgs across an
rppd, so that it rises where the constant-gm current falls: 3.33 mA at tt and
3.19 mA at ss_cold (op bench of `signoff run signoff/pail_schematic.toml`).

## 2. Results

The datasheet, doc/datasheet.rst, gives every row with its least, typical
and greatest figure, the typical curves, the model and its agreement, the
layout and the verification status.

The table below gives the worst figure over the corners tt, ss_cold, ss_hot
and ff_cold and ten fixed-seed mismatch samples at tt. The extracted figures
come from `signoff run signoff/pail.toml`, which simulates the input stage
and the combiner from their extracted layout (capacitance only) and the
driver and bias block from their schematics. The column "With wiring
resistance" comes from `signoff run signoff/pail_rc.toml`, the same with
the drawn cells extracted with resistance as well, which holds the AC rows
to the same limits and margins. The schematic figures come from
a run of the same configuration with its two [[cell]] layout entries taken
out, so that every block is a schematic and the drawn blocks carry no wire
load. The last three rows come from
`signoff run signoff/pail_schematic.toml` on the schematics, because they
read device names. The two model rows come from the model bench of
`signoff run signoff/pail.toml`, which simulates the extracted core.

| Row | Limit | Extracted core | With wiring resistance | Corner | Schematic |
|---|---|---|---|---|---|
| S21, 300 MHz to 1 GHz | at least 12 dB | 18.81 dB | 18.68 dB | ss_hot | 19.52 dB |
| S11, 300 MHz to 1 GHz | at most -9 dB (project row -10 dB) | -10.52 dB | -10.23 dB | ss_hot | -11.34 dB |
| NF, 300 MHz to 1 GHz, 290 K source | at most 4.0 dB (project row 3.8 dB) | 3.54 dB | 3.66 dB | ss_hot | 3.46 dB |
| NF at tt | at most 3.5 dB | 2.61 dB | 2.72 dB | tt | 2.56 dB |
| Supply rejection, 20 to 200 MHz | at least 20 dB | 30.83 dB | 30.65 dB | ss_hot | 31.65 dB |
| Supply rejection, 300 MHz to 1 GHz (project row) | at least 30 dB | 34.75 dB | | ss_hot | 35.53 dB |
| Stability factor mu, 10 MHz to 10 GHz | above 1 (project row 1.02) | 1.104 | | ss_hot | 1.104 |
| Ringing 20 to 40 ns after a 1 ns pulse | at most -20 dB | -51.6 dB | | ss_hot | -51.8 dB |
| Start-up, 20 us ramp and zero-current state | at most 30 us | 18.1 us | | ss_cold | 18.1 us |
| Power at 1.2 V | at most 12 mW | 10.95 mW | | tt | 10.95 mW |
| Gain error, logic toggling | at most 1 dB | 0.17 dB | | ss_cold | 0.18 dB |
| Transient gain, logic toggling | at least 12 dB | 22.2 dB | | ss_hot | 22.4 dB |
| S21, mismatch samples | at least 12 dB | 21.76 dB | | tt sample 10 | 22.35 dB |
| NF, mismatch samples | at most 4.0 dB | 2.67 dB | | tt sample 10 | 2.62 dB |
| Model NF against the transistors, 400 and 900 MHz | at most 0.5 dB | 0.037 dB | | ss_hot | |
| IIP3 at 900 MHz, model (stretch, open) | at least -10 dBm | -18.36 dBm | | ss_cold | |
| Least Vds - Vdsat of a signal device (project row) | at least 0.15 V | | | ss_hot | 0.22 V |
| Combiner nmos gm over pmos gm (project row) | 0.9 to 1.1 | | | ss_hot | 0.957 |
| Gate bias resistors' share of output noise (project row) | at most 2% | | | ff_cold | 0.33% |

S11 and NF are the rows nearest their limits at ss_hot. The project rows
s11_margin (at most -10 dB) and nf_margin (at most 3.8 dB) hold 1 dB and
0.2 dB of margin on them at every corner, both on the extracted core and
with wiring resistance. The wiring resistance costs at most 0.11 dB of NF
and 0.35 dB of S11 at any corner. The start-up figure is counted against
each run's own settled current. The schematic's start-up figure comes from
`signoff sim signoff/pail.toml startup --schematic`, after that change.

Each drawn block is also signed off alone, with zero DRC errors, an LVS
match, its LEF abstract and one row of its own, simulated with its wiring
resistance (doc/layout.rst). Every path of the drawn core that carries DC
current lies within the kit's current density limits at every corner, at
worst 0.88 of the limit (`make density`, doc/current_density.rst). The
table below gives each block's figures, from
`signoff run signoff/pail_input.toml` and
`signoff run signoff/pail_combiner.toml`. The wiring capacitance is that of
the capacitance-only extraction simulated by `signoff run signoff/pail.toml`.

| Cell | Area | Wiring capacitance | Row | Worst |
|---|---|---|---|---|
| pail_input | 11838 um2 | 289.0 fF | gain x to y1 at 900 MHz, at least 15.5 dB | 16.93 dB, ss_hot |
| pail_combiner | 5029 um2 | 117.3 fF | gain y1 to z at 900 MHz, at least 7.2 dB | 9.31 dB, ss_hot |

Four planted faults are caught by `signoff run`: C_core on vdd instead of
vddi fails the supply rejection row, the start-up pull-up's gate on the
wrong node fails the start-up row (at ss_cold, from the zero-current state),
the reference resistor drawn 1 um wide instead of 2 um fails the noise
figure row at ss_hot and moves the model, and one pmos unit of inverter 2
left out of the layout fails LVS of pail_input. The crossings of the operating range are in doc/crossings.rst.

The operating points behind the headroom row are in doc/operating_point.rst,
the layout in doc/layout.rst, the reviews in doc/design_review.rst and the
design failures met on the way in doc/failures.rst, and the transistor
two-tone in doc/linearity.rst. The curves in doc/img and the datasheet's
table (doc/characteristics.rst) are drawn by `make datasheet` from the last
`make signoff`, on the extracted core.

## 3. Use

PAIL needs the `signoff` sign-off command, ngspice 45 and Magic with the IHP
SG13G2 PDK under $PDK_ROOT, GNU make and Python 3 with its venv module. The
Python packages in requirements.txt are installed into build/venv by
`make venv`, which every target below calls. Only a run that ends with
SIGNOFF PASS is signed off. Every configuration ends with SIGNOFF PASS. The
stretch row iip3 is unmet and gates nothing, so it stands open under a key
of the project's own in signoff/pending, which CI prints. The same list holds
the two parts of the specification not built yet: the gain-step mode, which
the specification defers, and the model's use of scipy and scikit-rf (it
uses numpy only).

Main job, every bench of the whole circuit at the typical corner with a
results table:

    make

Tests and sign-off (this is what CI runs):

    make test

`make test` runs the tests of the measurements and the model, draws the core (`make layout`),
checks the DC current density of its paths at every corner (`make density`, which writes
doc/current_density.rst) and runs `signoff run` on every configuration in signoff/. `bash .ci/run`
installs what is missing first and prints the pending list and each
configuration's run time. Outside CI, `make crossings` runs the crossings
of the operating range, `make linearity` the transistor two-tone at tt and
ss_hot, `make views` writes Touchstone files of each corner into build/views/,
and `make layout-plot` draws the layout pictures.
