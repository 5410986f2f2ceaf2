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
stay as they are. A pin power_down cuts every rail behind a header, which
leaves at most 0.05 uA on the supply at tt, and wakes PAIL within 2 us; the
core and the follower sit behind two filter sections each, which keep the
logic's clock products in 863 to 928 MHz below -119.5 dBm referred to the
input, under the -118 dBm noise floor of a 200 kHz channel.

## 1. Block diagram

```
          [pail_input, drawn]                    [pail_combiner, drawn]  [pail_driver, drawn]
rfin --Cin--> x --[inverter 1, Rf1]--> y1 --+
              |                             +--[combiner, Rz]--> z --+--[follower]--> out --Cout--+--> rfout
              x --[inverter 2, Rf2]--> y2 --+                        |                            |
                                                          [gain step to vzr, gain_low high]    1 kohm to vss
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
| Combining stage | pail_combiner.sp | y1 y2 z vbc vzr vddi vss |
| Output driver and gain step | pail_driver.sp | z out vbg vbs vzr gain_low power_down vddf vdd vss |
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
its own behind 40 ohm and 100 pF.

## 2. Results

The datasheet, doc/datasheet.rst, gives every row with its least, typical
and greatest figure, the typical curves, the model and its agreement, the
layout and the verification status.

The table below gives the worst figure over the corners tt, ss_cold, ss_hot
and ff_cold and ten fixed-seed mismatch samples at tt, in the high-gain
mode unless the row says otherwise, from one clean-clone run of `bash .ci/run`
on commit 8d7d9f0, whose circuits and layout are those of this release. The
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
| S21, 300 MHz to 1 GHz | at least 12 dB | 15.99 dB | 15.85 dB | ss_hot |
| S11, 300 MHz to 1 GHz | at most -9 dB (project row -10 dB) | -10.41 dB | -10.24 dB | ss_hot |
| NF, 300 MHz to 1 GHz, 290 K source | at most 4.0 dB (project row 3.8 dB) | 3.62 dB | 3.71 dB | ss_hot |
| NF at tt | at most 3.5 dB | 2.65 dB | 2.72 dB | tt |
| Supply rejection, 20 to 200 MHz | at least 20 dB | 29.54 dB | 29.25 dB | ss_hot |
| Supply rejection, 300 MHz to 1 GHz (project rows) | at least 40 dB | 46.40 dB | 46.18 dB | tt |
| Clock products, 863 to 870 MHz, referred to the input (project row; -110 dBm stretch) | at most -105 dBm | -119.6 dBm | | ff_cold |
| Clock products, 902 to 928 MHz, referred to the input (project row; -110 dBm stretch) | at most -105 dBm | -125.0 dBm | | ff_cold |
| Stability factor mu, 10 MHz to 10 GHz | above 1 (project row 1.02) | 1.099 | | ss_cold |
| Ringing 20 to 40 ns after a 1 ns pulse | at most -20 dB | -54.6 dB | | ss_hot |
| Start-up, 20 us ramp and zero-current state | at most 30 us | 17.2 us | | ss_cold |
| Power at 1.2 V | at most 12 mW | 11.76 mW | | tt |
| Gain error, logic toggling | at most 1 dB | 0.097 dB | | ff_cold |
| Transient gain, logic toggling | at least 12 dB | 21.53 dB | | ss_hot |
| S21, mismatch samples | at least 12 dB | 19.11 dB | | tt sample 1 |
| NF, mismatch samples | at most 4.0 dB | 2.69 dB | | tt sample 1 |
| S11, mismatch samples with wiring resistance (project row) | at most -10 dB | | -10.13 dB | ss_hot sample 6 |
| NF, mismatch samples with wiring resistance (project row) | at most 3.8 dB | | 3.77 dB | ss_hot sample 1 |
| Model NF against the transistors, 400 and 900 MHz | at most 0.5 dB | 0.037 dB | | ss_hot |
| IIP3 at 900 MHz, model (stretch, open) | at least -10 dBm | -17.59 dBm | | ff_cold |
| Gain step, high-gain S21 less low-gain S21 (project row) | at least 12 dB | 13.29 dB | 11.81 dB (no row, open) | ss_hot |
| S11, low gain (project rows) | at most -9 dB and -10 dB | -11.47 dB | -11.55 dB | ff_cold, ss_hot |
| NF, low gain (project row) | at most 8 dB | 5.23 dB | 5.05 dB | ss_hot |
| mu, low gain (project row) | at least 1.02 | 1.101 | | ss_cold |
| IIP3 at 900 MHz, low gain, model (project row; -10 dBm stretch, open) | at least -12 dBm | -10.62 dBm | | ss_cold |
| Model NF against the transistors, low gain (project row) | at most 0.5 dB | 0.051 dB | | tt |
| Gain settled within 0.5 dB after a gain_low edge (project row) | at most 1 us | 49.8 ns | | ss_cold |
| Standby current, power_down high (project rows) | at most 1 uA at tt, 10 uA at every corner | 0.035 uA at tt, 0.050 uA | | tt, ss_hot |
| Standby through a supply ramp from 0 V, largest 1 us mean (project row) | at most 10 uA | 0.36 uA | | ss_hot |
| Wake-up: 400 MHz tone within 1 dB after power_down falls (project row) | at most 5 us | 1.66 us | | ff_cold |
| Droop of the die vdd at wake-up, logic idle (project row) | at most 25 mV | 1.76 mV | | ff_cold |
| Supply current 20 us after wake-up against a cold start (project row) | within 2% | 0.006% | | ss_cold |
| Least Vds - Vdsat of a signal device (project row) | at least 0.15 V | 0.195 V (schematic) | | ss_hot |
| Combiner nmos gm over pmos gm (project row) | 0.9 to 1.1 | 0.957 (schematic) | | ss_hot |
| Gate bias resistors' share of output noise (project row) | at most 2% | 0.34% (schematic) | | ff_cold |

S11 and NF are the rows nearest their limits at ss_hot. The project rows
s11_margin (at most -10 dB) and nf_margin (at most 3.8 dB) hold 1 dB and
0.2 dB of margin on them at every corner, both on the extracted blocks and
with wiring resistance, where they also hold over ten mismatch samples at
tt and ss_hot. With wiring resistance the gain step reads 11.81 dB at
ss_hot and 11.83 dB at ss_cold, below the 12 dB of the low-gain budget; no
row holds it there yet, and it stands open in signoff/pending. Before the
supply was rebuilt (commit 3dda9ac) the clock products read -93.7 dBm (863
to 870 MHz) and -97.0 dBm (902 to 928 MHz) at ss_hot, and the in-band supply
rejection 32.7 dB, 32.4 dB with wiring resistance; the datasheet's section 5
gives every corner before and after. The gain step's switch costs the
high-gain mode about 1.5 dB of S21 at ss_hot through its off-state
capacitance on z. The transistor two-tone of `make linearity` reads IIP3 at
900 MHz of -14.61 to -17.54 dBm in the high-gain mode and
-7.35 to -8.37 dBm in the low-gain mode (doc/linearity.rst). The datasheet's
section 6 gives both modes and the power-down at every corner.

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
| pail_input | 111.2 x 107.6 um | 529.7 fF | gain x to y1 at 900 MHz, at least 15.5 dB | 16.82 dB |
| pail_combiner | 95.6 x 53.2 um | 236.8 fF | gain y1 to z at 900 MHz, at least 7.2 dB | 7.61 dB |
| pail_driver | 154.5 x 61.2 um | 415.7 fF | gain z to rfout at 900 MHz, at least -7.5 dB | -7.26 dB |
| pail_bias | 341.0 x 309.2 um | 712.0 fF | current from vddi, 0.9 to 2.0 mA | 1.147 mA |

Six planted faults are caught by `signoff run`: C_core on vdd instead of
vddi fails the supply rejection row, the start-up pull-up's gate on the
wrong node fails the start-up row (at ss_cold, from the zero-current state),
the reference resistor drawn 4 um wide instead of 8 um fails the noise
figure row at ss_hot and moves the model, the gain-step switch driven from
the wrong polarity of gain_low fails S21, the follower's gate filter fed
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
stretch rows iip3 and iip3_low_stretch are unmet and gate nothing, so they
stand open under keys of the project's own in signoff/pending, which CI
prints. The same list holds the model's low-gain IIP3 at ss_cold, 2.3 dB
below the transistor two-tone, the gain step with wiring resistance, below
12 dB at ss_hot and ss_cold, and the design review that the gain step, the
new sink reference, the power-down header and the drawn blocks have not had
yet. A clean-clone run of `bash .ci/run` on 8 cores took 5446 s (commit
8d7d9f0), while other simulations shared the machine; the specification
aims at 30 minutes.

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
