.. ==============================================================================
.. linearity.rst: two-tone IIP3 of the PAIL transistors
.. ==============================================================================

PAIL linearity
==============

1. Two-tone test
----------------

The input third-order intercept of the whole circuit is found from a
two-tone transient on the transistors. The testbench (bench/linearity.sp)
drives PAIL from a 50 ohm source into a 50 ohm load, with the supply through
the same 1 nH and 0.1 ohm bond wire as every bench, with gain_low held low
from a logic buffer. Each tone has -40 dBm of available power (6.325 mV peak
EMF). The first run places the tones at 895 and 905 MHz and the second at
395 and 405 MHz, in the same deck. bench/linearity_low.sp is the same with
gain_low held high and each tone at -30 dBm (20 mV peak EMF): at -40 dBm the
low-gain IM3 products stand too close to the empty bins for a figure, and
at -30 dBm every stage is still more than 20 dB below its intercept.

Each run lasts 300 ns. The DFT window is the last 200 ns, after 100 ns of
settling, and holds a whole number of periods of 5 MHz. Every tone, both
IM3 products (885 and 915 MHz, 385 and 415 MHz) and the empty bins halfway
between them therefore fall on a bin of the rectangular window. The input
IP3 of each side, in dB, is::

    IIP3 = P_tone + (P_fundamental - P_IM3) / 2

where P_tone is the available power of the neighbouring tone, computed from
the simulated source EMF. The lower IM3 product is taken
against the lower tone and the upper product against the upper tone, and
the lower of the two sides is the figure. The measurement fails unless each
IM3 product stands at least 20 dB above the largest of the empty bins.

The maximum time step is 8 ps. Halving it to 4 ps moved every figure by at
most 0.002 dB at both corners, and the IM3 products stand more than 60 dB
above the empty bins. A 500 ns run at tt with its window 200 ns later moved
the figures by 0.001 dB, so 100 ns of settling is enough. A run at -34 dBm
a tone (tt, 900 MHz) dropped the gain by 0.7 dB and raised the IM3 products
by 19.4 dB for the 6 dB step, so IIP3 read 1.1 dB lower there. The figures
below are at -40 dBm a tone. With all four blocks extracted, one run of the
deck takes 15 to 30 minutes on one thread of a busy machine.

2. Results
----------

The figures are from ``make linearity``, which runs the linearity and
linearity_low benches of sweeps/linearity.toml with ``signoff sim`` at the
four corners of the locked limits file, on commit 8d7d9f0. In that
configuration the four drawn blocks are simulated from their extracted
layout, capacitance only, and pail_bypass from its schematic. The table
below gives the IIP3 per tone pair of the extracted blocks. In that run the
low-gain runs at ss_cold and ff_cold ran past their time-out (30 minutes,
three times the default bench's 10) on a machine busy with other
simulations. They were run again with the bench's minutes raised to 40, by
``signoff sim sweeps/linearity.toml linearity_low --corner ss_cold,ff_cold``,
which gives their figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - High gain, 895 and 905 MHz (dBm)
     - -16.53
     - -14.61
     - -15.34
     - -17.54
   * - High gain, 395 and 405 MHz (dBm)
     - -20.82
     - -19.68
     - -20.33
     - -21.18
   * - Low gain, 895 and 905 MHz (dBm)
     - -7.35
     - -8.37
     - -7.35
     - -7.75
   * - Low gain, 395 and 405 MHz (dBm)
     - -8.93
     - -9.82
     - -9.72
     - -9.09

The stretch row iip3_transistors (at least -10 dBm at 900 MHz) is missed by
4.6 to 7.5 dB. The low-gain row iip3_low_transistors (at least -12 dBm) is
met at every corner. Both are stretch rows there and gate nothing.

3. Model
--------

The model bench of signoff/pail.toml computes IIP3 at 900 MHz from a
two-tone of each stage alone and adds the stages with their phases
(datasheet, section 7). The table below sets its figures beside the
two-tone, both from the extracted blocks, the model from the clean-clone
run of ``bash .ci/run`` on commit 8d7d9f0.

.. list-table::
   :header-rows: 1

   * - Corner
     - High gain, model
     - High gain, two-tone
     - Difference
     - Low gain, model
     - Low gain, two-tone
     - Difference
   * - tt
     - -16.47 dBm
     - -16.53 dBm
     - 0.06 dB
     - -7.27 dBm
     - -7.35 dBm
     - 0.08 dB
   * - ss_cold
     - -13.91 dBm
     - -14.61 dBm
     - 0.70 dB
     - -10.62 dBm
     - -8.37 dBm
     - -2.25 dB
   * - ss_hot
     - -15.18 dBm
     - -15.34 dBm
     - 0.16 dB
     - -8.09 dBm
     - -7.35 dBm
     - -0.74 dB
   * - ff_cold
     - -17.59 dBm
     - -17.54 dBm
     - -0.05 dB
     - -8.00 dBm
     - -7.75 dBm
     - -0.25 dB

The two agree within 1 dB at every corner and mode but one: the low-gain
mode at ss_cold, where the model is 2.3 dB pessimistic. Its cause, the 10 MHz
product that each stage hands to the next and that the stage runs leave
out, is in doc/failures.rst (note 14). The miss is open in signoff/pending.
