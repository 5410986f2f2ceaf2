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
below are at -40 dBm a tone. One run of the deck takes about 2.5 minutes on
one thread.

2. Results
----------

The figures are from ``make linearity``, which runs the linearity and
linearity_low benches of sweeps/linearity.toml with ``signoff sim`` at the
four corners of the locked limits file. In that configuration the drawn
blocks (pail_input and pail_combiner) are simulated from their extracted
layout, capacitance only, and pail_driver and pail_bias from their
schematics. The table below gives the IIP3 per tone of the extracted core.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - High gain, 895 and 905 MHz (dBm)
     - -17.13
     - -15.26
     - -15.95
     - -18.17
   * - High gain, 395 and 405 MHz (dBm)
     - -21.05
     - -19.92
     - -20.55
     - -21.46
   * - Low gain, 895 and 905 MHz (dBm)
     - -7.42
     - -8.28
     - -7.39
     - -7.82
   * - Low gain, 395 and 405 MHz (dBm)
     - -8.98
     - -9.75
     - -9.73
     - -9.14

The stretch row iip3_transistors (at least -10 dBm at 900 MHz) is missed by
5.3 to 8.2 dB. The low-gain row iip3_low_transistors (at least -12 dBm) is
met at every corner. Both are stretch rows there and gate nothing.

3. Model
--------

The model bench of signoff/pail.toml computes IIP3 at 900 MHz from a
two-tone of each stage alone and adds the stages with their phases
(datasheet, section 7). The table below sets its figures beside the
two-tone, both from the extracted core.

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
     - -17.11 dBm
     - -17.13 dBm
     - 0.02 dB
     - -7.28 dBm
     - -7.42 dBm
     - 0.14 dB
   * - ss_cold
     - -14.66 dBm
     - -15.26 dBm
     - 0.60 dB
     - -10.63 dBm
     - -8.28 dBm
     - -2.35 dB
   * - ss_hot
     - -15.81 dBm
     - -15.95 dBm
     - 0.14 dB
     - -7.96 dBm
     - -7.39 dBm
     - -0.57 dB
   * - ff_cold
     - -18.27 dBm
     - -18.17 dBm
     - -0.09 dB
     - -7.96 dBm
     - -7.82 dBm
     - -0.13 dB

The two agree within 1 dB at every corner and mode but one: the low-gain
mode at ss_cold, where the model is 2.4 dB pessimistic. Its cause, the 10 MHz
product that each stage hands to the next and that the stage runs leave
out, is in doc/failures.rst (note 14). The miss is open in signoff/pending.
