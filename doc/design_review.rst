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
       crossing of half the typical current by PAIL's own supply current,
       and a leg still carrying over 1% of the reference current at 40 us
       gives no figure.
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
