.. ==============================================================================
.. design_review.rst: faults found in the plan and what covers them
.. ==============================================================================

PAIL design review
==================

1. Findings
-----------

The plan was reviewed before design work by reviewers who had no part in it
and worked from the specification and the plan alone, by hand calculation.
A second reading of the plan added the cases D1 to D3. Every finding below
was accepted. The table gives the failing case, its severity, the fix and the
run that now covers it. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The combiner had no load, so z over y was the pair's intrinsic gain
       (about 23 dB). At -40 dBm z swung 0.39 V and clipped at the ss
       corners, failing the aggressor row.
     - serious
     - Both combiner currents are mirrors and an rppd Rz from z to vzr (the
       replica inverter's output) loads z and sets its DC level.
     - sparam and aggressor at every corner; op prints z's DC level.
   * - R2
     - Headroom was checked at ss_cold, but the constant-gm current rises
       1.3 to 1.7 times at 85 C and a rsil Riso dropped 0.18 V, so the
       pmos entered triode at ss_hot.
     - serious
     - Riso is rppd, every signal device keeps Vds - Vdsat of 0.15 V at
       ss_hot and ss_cold, and the inverter nmos uses L = 0.3 um, whose
       lower threshold lowers y.
     - op at every corner (row headroom, project's own); sparam at ss_hot.
   * - R3
     - The follower's stack (Vgs with body effect plus the sink's Vdsat)
       did not fit under 1.08 V.
     - serious
     - The follower's gate is biased from the filtered die supply (vbg),
       so the output sits at vdd less one Vgs and the sink keeps its
       headroom. The replica follower of the plan could not reach the
       needed gate voltage (see the failure notes).
     - op at every corner; sparam at ss_cold and ss_hot.
   * - R4
     - The start-up figure could pass a dead reference or a leg that never
       turns off.
     - serious
     - Only the aggressor bench carries logic. start_us is the last upward
       crossing by PAIL's own supply current of 90% of that run's settled
       current (R22), and a leg still carrying over 1% of the reference
       current at 40 us counts as not started.
     - startup at every corner; the planted start-up fault is not built yet
       and is listed as open.
   * - R5
     - Supply rejection was budgeted at the wrong points, and a large
       undamped vdd bypass resonates with the bond wire inside 20 to
       200 MHz.
     - moderate
     - At most 100 pF of undamped bypass on vdd; rejection is judged end to
       end at rfout.
     - psrr at every corner, printing the frequency of its worst point.
   * - R6
     - The settling figure read the aggressor's ringing.
     - moderate
     - Only the aggressor bench carries the logic.
     - settling at every corner.
   * - R7
     - mu cannot exceed 1/abs(S22), about 1.008 at 10 MHz, because of Cout.
     - moderate
     - mu is budgeted at 1.2 from 100 MHz up, and S12 at -65 dB or less
       below 100 MHz.
     - sparam prints mu_min, its frequency and the largest S12 below
       100 MHz.
   * - R8
     - Gate coupling of 1 pF and bias resistors of 20 kohm cost 1.4 dB of
       gain and 0.65 dB of noise figure.
     - moderate
     - Only the pmos gates are coupled, with 4 pF and 100 kohm or more.
     - noise prints the bias resistors' share of the output noise at
       300 MHz.
   * - R9
     - The CI budget was set against the wrong limit.
     - moderate
     - CI is budgeted at 30 minutes and only the aggressor bench toggles
       the logic.
     - .ci/run prints the run time of each configuration.
   * - D1
     - At 85 C .noise runs the 50 ohm source at 358 K, so a noise figure
       formed from the total output noise over the source's share reads
       about 0.5 dB low, and the nf row could pass while missing 4.0 dB.
     - serious
     - The noise bench makes both port resistors noiseless and forms
       F = 1 + inoise^2 / (4 k 290 K Rs), so the figure is referred to a
       290 K source at every corner. The model must use the same
       definition.
     - noise at every corner; the measurement's tests check the 290 K
       reference.
   * - D2
     - A bias that starts and then collapses still has a last upward
       crossing, so start_us could pass a dead amplifier.
     - serious
     - A figure is given only if the supply current stays above the
       threshold from that crossing to 40 us and ends within 10% of the
       corner's operating current.
     - startup at every corner; the measurement's tests include a start
       that collapses.
   * - D3
     - Signed differences let a gain loss pass a one-sided maximum.
     - moderate
     - gain_error_db is the magnitude of transient gain less AC S21. The
       model's nf_error_db must be the larger magnitude of the 400 and
       900 MHz errors.
     - aggressor at every corner; the model bench is not built yet and is
       listed as open.

2. Review of the first circuit
------------------------------

The first circuit was reviewed against the specification and the plan by
reading its netlists and benches and by short schematic runs at the four
corners and at the crossings. No binding row failed. The cases below were
repaired; each failing case is the one that was shown by a run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - With the logic's 100 pF of decoupling on the die's vdd, the 1 nH bond
       wire and about 170 pF resonated at 401 MHz at ss_hot. Supply-to-output
       gain rose from -17 to -6.5 dB and in-band rejection fell to 25.5 dB
       (psrr bench with the logic's decoupling added).
     - moderate
     - The vdd bypass is 195 pF in series with an rppd of about 3 ohm, near
       sqrt(L/C) of the whole rail. In-band rejection is 35.5 dB at ss_hot.
     - psrr at every corner, with the logic's decoupling on the rail, prints
       psrr_inband_min_db over 300 MHz to 1 GHz; project row psrr_inband,
       at least 30 dB.
   * - R11
     - With the start-up leg's drain cut, the reference still started on the
       20 us and 400 us ramps at every corner, so a dead leg passed.
     - moderate
     - The startup bench adds a case at full supply from the zero-current
       state (reference and start-up gates held at 0 V by initial
       conditions, then released). start_us is the slower of the two cases.
       With the leg disabled the zero-current case stays dead at ss_cold
       (failure note 6), and a case that does not start gives the run's
       length, 40 us.
     - startup at every corner; planted fault startup_gate (the pull-up's
       gate on ref_gate_p), caught by the startup row at ss_cold.
   * - R12
     - The combiner's nmos and pmos gm differed by 22% (ss_hot) to 33%
       (ff_cold), so inverter 1's noise was 41% of the output noise at
       300 MHz and inverter 2's 17%.
     - moderate
     - The combiner pmos is biased from its own diode (bias line vbc, three
       reference units into five pmos units) at lower overdrive, with
       L = 0.15 um to keep its gate load on y2 small. The gm ratio lies
       between 0.96 and 1.04 at the four corners.
     - op in the schematic configuration prints combiner_gm_ratio; project
       row combiner_balance, 0.9 to 1.1, also at the crossings.
   * - R13
     - XCZ (16,900 um2), XCBG, XCBP and XCBS (6,400 to 6,724 um2) exceeded
       the kit's largest MIM plate, 5625 um2 (rule MIM.g).
     - moderate
     - Every MIM is one plate of 75 x 75 um or less; the four are split into
       plates of 57 to 65 um.
     - Read in the netlists; the drawn cells' MIMs pass the kit's DRC deck.
   * - R14
     - At 10 MHz S12 is -106 dB, so mu is 1/abs(S22), and abs(S22) was
       0.9966 behind Cout at ff_cold: mu 1.003.
     - moderate
     - A 1 kohm rppd shunt on rfout gives the output port loss at low
       frequency. mu is at least 1.10 from 10 MHz at every corner, and S21
       moved by 0.2 dB.
     - sparam at every corner; project row mu_margin, at least 1.02, also at
       the crossings.
   * - R15
     - The op bench and the noise bench's bias-resistor share read device
       names, which extraction renumbers.
     - moderate
     - Both figures run in a configuration of their own on the schematics
       (pail_schematic, kind models, the same four corners). The extraction
       is capacitance only, so the DC operating point is the extracted
       core's too. Every locked row runs on the extracted core.
     - signoff run of pail_schematic: rows headroom, combiner_balance and
       bias_noise.
   * - R16
     - With the distribution's Python first on PATH, .ci/run stopped at
       pip's externally-managed-environment error.
     - low
     - Python packages go into a venv under build/ (make venv), with
       python3-venv installed where the venv module lacks ensurepip, and
       every Python call of make runs from it.
     - .ci/run.

3. Review of the drawn core and the model
-----------------------------------------

The drawn core, the model and the datasheet were reviewed on copies of the
design, by runs at the corners, the crossings and 50 mismatch samples. No row
of the specification failed. The table gives the findings R17 to R23. R19 to
R21 were closed with the gain-step mode, which reworked the output stage and
the model.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - Every via stack of the drawn core was one cut a level, each rail had
       about 40 ohm to its devices and x about 30 ohm. Extracted with
       resistance, the core read NF 6.32 dB and S11 -6.3 dB at tt, and the
       current density was 3 to 9 times the kit's limits.
     - serious
     - The core is redrawn with via arrays at every level, Metal4 and
       Metal5 supply plates over each row fed by Metal5 trunks at both row
       ends, gate walls and TopMetal1 fingers on x, tap rows on both sides
       of the input nmos row, guard rings and ports on Metal5 or TopMetal1
       (failure notes 9 to 12). Each drawn block's own row and a project
       configuration of the AC benches run on the core extracted with
       resistance.
     - signoff run of pail_rc (s21, s11, nf, psrr and both margins at the
       four corners), pail_input and pail_combiner (rc extraction, lef);
       ``make density`` fails on any path above the kit's limit.
   * - R18
     - The layout document gave x 42.8 fF, the wiring alone, but the pmos
       coupling MIMs' bottom plates load x through 4 pF as well.
     - moderate
     - The layout document gives what x carries from the extraction, the
       bottom plates' capacitance to the supplies included.
     - The layout document, section 5, from ``signoff extract``.
   * - R19
     - The model's IIP3 at ss_cold reads 2 dB above a transistor two-tone
       on the extracted core (-18.56 against -20.53 dBm).
     - moderate
     - The DC sweeps missed the follower's second-order products at the
       difference frequency, worst at ss_cold's low current (failure note
       14). Each stage's IM3 now comes from a 900 MHz two-tone of that stage
       driven at its own inputs, added with its phase, in both modes.
     - The model bench of pail (iip3, iip3_low) against ``make linearity``
       at the four corners in both modes (doc/linearity.rst).
   * - R20
     - The follower's sink current follows the constant-gm bias, 3.35 mA at
       tt and 1.94 mA at ss_cold, so the output clips at -10.7 dBm and
       OIP3 is 0 dBm at ss_cold.
     - moderate
     - The sink takes a threshold-referenced current, Vgs/R, which rises
       where the constant-gm current falls: 3.33 mA at tt and 3.19 mA at
       ss_cold (failure note 15).
     - The op bench of pail_schematic (driver current at the four corners,
       doc/operating_point.rst) and the power row.
   * - R21
     - requirements.txt and the datasheet name scipy and scikit-rf for the
       model, which imports numpy only.
     - low
     - The model builds its prediction as a scikit-rf network, takes its
       physical constants from scipy.constants and inverts its nodal matrix
       with scipy.linalg. ``make views`` writes the model's Touchstone files
       in both modes beside the transistors'.
     - tests/test_model.py and tests/test_views.py; ``make views``.
   * - R22
     - Start-up was counted at half the typical current, 84% of the ss_cold
       final current, so the figure was mostly ramp time.
     - low
     - Each case (the 20 us ramp and the zero-current state) is counted at
       the last upward crossing of 90% of its own current, averaged over
       the run's last microsecond, once the run has settled within 10% of
       the corner's operating current with the leg off. start_us is
       17.5 to 18.1 us over the corners.
     - startup at every corner; planted fault startup_gate, still caught
       at ss_cold from the zero-current state.
   * - R23
     - pail_combiner's bias port was named vbp but carries vbc.
     - low
     - The port is named vbc in the netlist and in the layout.
     - lvs of pail_combiner.

4. Review of the supply and the drawn core's abstracts
------------------------------------------------------

A later review, on copies of the design with the gain step, ran the clock
aggressor with wiring resistance, the kit's full KLayout decks on the drawn
core and a reading of its LEF abstracts. It gives the findings R24 to R29.
R28 and R29 are closed with the power-down mode, which rebuilt the core's
supply. R24 to R27 are repairs of the drawn core and its abstracts, closed
with the drawing of the driver and the bias block.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - In pail_input's LEF abstract the supply pins are 4 x 2 um labels
       under the Metal5 and TopMetal1 obstructions, so a router cannot reach
       them, and the whole cell's 5.0 mA at ff_cold enters one 2 um pin
       edge, 1.25 times the Metal5 limit.
     - serious
     - Each LEF abstract is written by layout/abstract.py: a pin is the
       whole metal under its label (a supply pin its strap, trunks and
       plates), and every other shape is an obstruction exactly as drawn.
       layout/lef_check.py fails a pin with no 0.5 um landing free of
       obstruction on its layer and the one above, or a supply pin whose
       widest rectangle carries less than its entry path's current; its own
       tests give it a good pin and a buried one. Each supply pin's entry is
       a path of the current-density table.
     - ``make lef`` in CI on all four abstracts, and tests/test_lef.py.
   * - R25
     - Every matched row of the input stage ends on inverter 1, behind one
       dummy finger.
     - moderate
     - Two dummy fingers close each end of every transistor row, and
       doc/layout.rst (section 4) states each row's order.
     - LVS of every block configuration; the layout document.
   * - R26
     - The Metal3 drain tracks beside the risers carry 0.88 of their
       current limit at ff_cold.
     - low
     - The tracks are 1.1 um wide; the worst path is now 0.69 of its limit
       at ff_cold, in the core and in the driver.
     - ``make density`` in CI, which fails a path above 0.75 of its limit
       at any corner.
   * - R27
     - The MIM bottom plates on g1, g2 and gp face the substrate without a
       shield, and Rz is 0.75 square of rppd, set by its contact heads.
     - low
     - A Metal1 comb on vddi under the plates of g1, g2 and gp, in the
       extraction that every row simulates (0.09 dB of S11 at ss_hot with
       wiring resistance); Rz three parallel units of 2.3 squares between
       two dummies.
     - pail.toml and pail_rc.toml from the extracted blocks, with S11 and NF
       over ten mismatch samples at ss_hot; LVS of pail_combiner.
   * - R28
     - The 48 MHz clock's harmonics reach the input at -95 to -100 dBm in
       863 to 870 and 902 to 928 MHz, about 20 dB above a 200 kHz
       channel's noise floor; the follower's drain on the raw vdd is the
       main path.
     - serious
     - The follower's drain moves to vddf, a rail of its own (40 ohm and
       100 pF) behind the power-down header, and vddi gains a second
       section: the header into 780 pF, then 12.7 ohm into 1 nF. The clock
       products fall to -120 dBm or below (failure note 16).
     - spur_868, spur_915 and their stretch rows in pail at every corner;
       psrr_inband_rc (at least 40 dB) in pail_rc.
   * - R29
     - With wiring resistance, S11 at ss_hot holds 0.1 dB of margin in the
       worst of ten mismatch samples.
     - moderate
     - pail_rc holds the S11 and NF margin rows over ten mismatch samples
       at tt and ss_hot, and the supply changes were judged there first.
     - s11_margin_mismatch_rc and nf_margin_mismatch_rc in pail_rc.

5. Review of the drawn periphery and the modes
----------------------------------------------

A review of the design with all four blocks drawn, the gain step and the
power-down header ran six corners outside CI, twenty mismatch samples at
ss_hot with wiring resistance, the model at ss_hot and the kit's full
KLayout decks with antenna rules on pail_driver and pail_bias. It gives the
findings R30 to R38. R30, R31, R34, R36, R37 and R38 are closed below, with
the flat band, the gain step moved into the combiner and the redrawn driver.
R32, R33 and R35 (antennas, block densities and the bias block's matching)
are open, and no row of the specification fails on them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R37
     - The model's combiner two-tone at ss_hot stops at its first 10 fs
       step: the 1 F tone capacitors add about 1e14 S to the matrix and the
       sparse solver loses its precision, so model_nf has no figure there.
     - moderate
     - The model's stage two-tone decks alone solve with KLU, which breaks
       .noise and so stays out of its block and noise decks and of every
       configuration's options (failure note 20).
     - model_nf, model_nf_low and iip3_low in pail at every corner;
       tests/test_model.py checks which decks use KLU.
   * - R30
     - In high gain S21 fell 6.15 dB from 300 MHz to 1 GHz at ss_hot (5.05 dB
       at tt, capacitance extraction; 6.31 dB with wiring resistance): the
       gain step's 900 um switch hung its drain junction 20 ohm from z, the
       node that sets the upper pole, and the input stage's y nodes droop
       another 4 dB.
     - serious
     - The step moved into the combiner: gain_low cuts the sources of 87%
       of the summing pair through a footer and a header, so z keeps its
       load in both modes and the step is the ratio of the gm. Rz went from
       212 to 181 ohm, and the output DC block from 20 to 7.5 pF, a
       high-pass near 300 MHz that costs no noise (failure notes 21 and 22).
       With wiring resistance at ss_hot the band is 2.89 dB from flat, its
       least S21 16.90 dB and z over y1 falls 0.7 dB.
     - s21_flatness and s21_margin in pail, s21_flatness_rc and
       s21_margin_rc in pail_rc, every corner; gain_step_rc and
       gain_step_mismatch_rc.
   * - R31
     - Twenty samples at ss_hot with wiring resistance read NF up to
       3.767 dB against the 3.8 dB project row and S11 up to -10.12 dB
       against -10 dB, while CI drew ten.
     - moderate
     - The margin rows of pail_rc draw twenty samples at tt and ss_hot, and
       the redesign of R30 was judged there first: the worst of twenty
       reads NF 3.75 dB and S11 -10.20 dB.
     - nf_margin_mismatch_rc and s11_margin_mismatch_rc in pail_rc.
   * - R34
     - In the driver, 2.9 of the follower's 4.18 mA at ff_cold ran through a
       0.772 um Metal4 band into the out riser, with no row in the
       current-density table.
     - moderate
     - The driver is redrawn without the step: the out riser, 3.5 um of
       Metal4, spans the follower's whole Metal5 plate through one array of
       70 Via4 cuts, and vddf leaves the follower at both row ends. Every
       segment from a device to its pin has a path.
     - ``make density`` in CI: the riser 0.576, its plate 0.423 and its
       Via4 array 0.144 of their limits at ff_cold.
   * - R36
     - XCcpl's bottom plate lay on the follower's gate with no shield.
     - low
     - A Metal1 comb on vddf under the plate. It adds 34 fF to the gate and
       0.015 dB of loss at 900 MHz.
     - pail_driver's extraction and its driver_gain row.
   * - R38
     - At ss, -20 C, 1.32 V the wake-up overshot (27.3 against 25.8 dB,
       11.1 against 9.0 mA) and took 2.91 us.
     - low
     - vbp's filter was the slow line: 20 kohm into 9.8 pF held vbp 0.2 V
       low 0.8 us into the wake-up, and the input pmos gates followed it
       through 100 kohm. XRF is now 5 kohm (pole near 3 MHz). The bench's
       wake-up on the extracted blocks reads 0.57, 1.92, 1.20 and 0.39 us
       at tt, ss_cold, ss_hot and ff_cold (0.55, 1.44, 0.98 and 1.66 us
       before, with the shunt on z). On the schematic the wake-up from the
       bench's sequence takes 0.57 us (tt),
       0.74 us (ss at -20 C and 1.32 V) and 0.39 us (ff_cold). After 6 us
       of power-down it takes 0.53, 2.55 and 1.32 us, and with gain_low
       rising as power_down falls 1.24, 2.62 and 1.66 us.
     - wake in pail at every corner; the crossings above are runs of a
       scratch configuration on the schematic, recorded in the datasheet.

6. Review of the modes
----------------------

The gain step, the threshold-referenced sink, the power-down header with its
rail filters and the drawn driver and bias block were reviewed on copies of
the design before the flat-band work, by three reviewers who had no part in
them and worked side by side, each on one kind of fault: steady operation in
each mode, limits and mode changes, and the plan's budgets. Each read the
specification, the plan, the netlists, benches and layout scripts, then ran
short schematic and extracted runs and the kit's full KLayout deck on copies.
They report the findings R39 to R47. The review found R32 (the antenna on
vbp) again; it stays with R32 above. The faults that the reviewers suspected
but did not show are listed after the table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R39
     - The old step's switch had 0.145 V of overdrive at ss_cold, so its
       resistance followed vzr's mismatch (4.2 to 9.7 ohm over ten samples)
       and the step spread from 12.83 to 13.53 dB there; with wiring
       resistance it read 11.81 dB at ss_hot.
     - moderate
     - The step is now the ratio of the summing pair's gm, which no switch
       resistance sets (R30): 14.43 dB or more with wiring resistance.
     - gain_step_rc at every corner and gain_step_mismatch_rc over twenty
       samples at ss_cold and ss_hot, in pail_rc.
   * - R40
     - With gain_low high in power-down, the old step's 270 um2 gate sat at
       vdd and leaked: standby 0.127 against 0.035 uA at tt, 2.86 uA at ff,
       85 C, 1.08 V. The standby bench holds gain_low low.
     - low
     - The step's gate on the raw vdd is gone. The new step's buffer runs on
       vddi, which the header cuts and XMDIS empties in power-down.
     - standby and standby_typical in pail (gain_low low). A scratch copy
       of the standby bench with gain_low high reads 0.036 uA at tt and
       0.041 uA at ff_cold on the schematic; it is not a bench of CI.
   * - R41
     - The datasheet gave a standby of 0.05 uA or less at every corner,
       while ff, 85 C, 1.32 V reads 3.12 uA, inside the specified range.
     - low
     - The datasheet gives the standby at the locked corners and names the
       hot fast crossing's figure.
     - doc/datasheet.rst, section 6.
   * - R42
     - Power is 11.76 mW against 12 mW at tt. Over ten samples on the
       extracted blocks it reads 11.20 to 11.81 mW (sigma 0.21 mW), and on
       the schematic five of ten samples exceed 12 mW. The bias block draws
       1.32 mA against the plan's 0.5 mA.
     - serious
     - Open: the replicas of the bias block (vzr, vbc and vbs) at one unit
       each instead of three save about 0.85 mW. This belongs with the
       bias block's redraw for R35.
     - signoff/pending (power_margin).
   * - R43
     - A clean-clone CI takes 77 minutes against the specification's aim of
       30; the aggressor, mode and power-down benches alone take some 150
       CPU-minutes.
     - serious
     - Open: shorter windows, fewer devices in the extracted transients and
       benches that share no work.
     - signoff/pending (ci_time).
   * - R44
     - At ff, 85 C, 1.32 V, inside the range but no locked corner, the
       combiner's gm ratio is 0.9095 nominal and falls to 0.879 over ten
       samples; 6 of 40 samples at four such crossings fall outside 0.9 to
       1.1.
     - moderate
     - Open: the vbc diode at a lower current density, or a longer
       combiner pmos.
     - signoff/pending (combiner_balance_crossing).
   * - R45
     - A wake-up after a short power-down was slower than the bench's, which
       wakes from a supply ramp: after 8 us of power-down at ss, -20 C,
       1.32 V it took 5.08 us against the 5 us row, because vddi stayed at
       0.2 to 0.5 V while the bias plates fell to vss.
     - serious
     - XMDIS empties vddi, and through the rail filters vddh and vddf, in
       power-down, so every wake-up starts from empty rails; with R38's
       fix it takes 2.55 us after 6 us of power-down on the schematic
       (failure note 23).
     - A scratch run of the sequence (run, 6 us of power-down, wake) at tt,
       ss at -20 C and 1.32 V, and ff_cold, recorded in the datasheet; the
       locked wake row still judges the bench's sequence.
   * - R46
     - Entering power-down, XMoff pulls the follower's gate to vss while the
       sink still runs, and rfout dips by 85 mV at ff_cold.
     - low
     - None: the output is not in use while power_down is high.
     - Stated in the datasheet's section 6.
   * - R47
     - The wake-up draws 12.6 against 9.8 mA at tt 1 us after the edge.
     - low
     - Partly R38's: the vbp line now settles within the wake-up. The vdd
       droop stays at 2.1 mV or less.
     - wake_droop and wake_current in pail.

Suspected and not shown: the sink's unit current is a difference of three
mirrored currents, which amplifies the pmos mismatch about 2.7 times
(no run); power_down held at an intermediate level drives XMoff and XMSG
from the pin without a buffer (no run).
