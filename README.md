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
constant-gm bias block feeds every current and filters the core's rail.

## 1. Block diagram

```
              +------------------- core (vddi) ------------------+
rfin --Cin--> x --[inverter 1, Rf1]--> y1 --+                     |
              |                             +--[combiner, Rz]--> z +--[follower]--> out --Cout--> rfout
              x --[inverter 2, Rf2]--> y2 --+                     |
              +---------------------------------------------------+
vdd (die) --[bias: Riso 18 ohm, C_core 1 nF]-- vddi ; bias lines vbp, vzr, vbg, vbs
```

The blocks are hand-written SPICE subcircuits in netlist/, one a file, with
the reason for each size beside the device.

| Block | File | Ports |
|---|---|---|
| Top level | pail.sp | rfin rfout vdd vss |
| Input stage | pail_input.sp | x y1 y2 vbp vddi vss |
| Combining stage | pail_combiner.sp | y1 y2 z vbp vzr vddi vss |
| Output driver | pail_driver.sp | z out vbg vbs vdd vss |
| Bias block | pail_bias.sp | vbp vzr vbg vbs vddi vdd vss |

## 2. Results

The table below gives the worst figure over the corners tt, ss_cold, ss_hot
and ff_cold and ten fixed-seed mismatch samples at tt. Every figure comes from
`signoff run signoff/pail.toml` on the schematic with estimated wire loads;
nothing is drawn or extracted yet, and no figure comes from the model.

| Row | Limit | Worst | Corner |
|---|---|---|---|
| S21, 300 MHz to 1 GHz | at least 12 dB | 18.8 dB | ss_hot |
| S11, 300 MHz to 1 GHz | at most -9 dB | -10.7 dB | ss_hot |
| NF, 300 MHz to 1 GHz, 290 K source | at most 4.0 dB | 3.64 dB | ss_hot |
| NF at tt | at most 3.5 dB | 2.73 dB | tt |
| Supply rejection, 20 to 200 MHz | at least 20 dB | 31.1 dB | ss_hot |
| Stability factor mu, 10 MHz to 10 GHz | above 1 | 1.003 (at 10 MHz) | ff_cold |
| Ringing 20 to 40 ns after a 1 ns pulse | at most -20 dB | -51.7 dB | ss_hot |
| Start-up from a 20 us ramp | at most 30 us | 17.8 us | ss_cold |
| Power at 1.2 V | at most 12 mW | 10.7 mW | tt |
| Gain error, logic toggling | at most 1 dB | 0.17 dB | ss_cold |
| Transient gain, logic toggling | at least 12 dB | 21.8 dB | ss_hot |
| Least Vds - Vdsat of a signal device | at least 0.15 V | 0.22 V | ss_hot |
| Model NF against the transistors | at most 0.5 dB | not built | |
| IIP3 at 900 MHz, model (stretch) | at least -10 dBm | not built | |

The operating points behind the headroom row are in doc/operating_point.rst,
the review of the plan in doc/design_review.rst and the design failures met on
the way in doc/failures.rst. The curves are in doc/img (drawn by
`make plots` from the same run).

## 3. Use

PAIL needs the `signoff` sign-off command, ngspice 45 with the IHP SG13G2
kit under $PDK_ROOT, GNU make and Python 3 with the packages in
requirements.txt. Only a run that ends with SIGNOFF PASS is signed off. Until
the drawn core, the model and the planted faults exist, the run ends with
SIGNOFF OPEN and prints what is open from signoff/pending.

Main job, every bench at the typical corner with a results table:

    make

Tests and sign-off (this is what CI runs):

    make test

`make test` runs the measurement tests and `signoff run` on every
configuration in signoff/. `bash .ci/run` installs the Python packages first
and prints the pending list and each configuration's run time.
