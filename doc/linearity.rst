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

The figures are from ``make linearity``, which runs the linearity bench of
sweeps/linearity.toml with ``signoff sim`` at tt and ss_hot, two of the
locked corners. In that configuration the drawn blocks (pail_input and
pail_combiner) are simulated from their extracted layout, capacitance only,
and pail_driver and pail_bias from their schematics. The table below gives
the IIP3 per tone of the extracted core.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - IIP3, 895 and 905 MHz (dBm)
     - -18.79
     - -18.28
   * - IIP3, 395 and 405 MHz (dBm)
     - -21.54
     - -21.55

The stretch row iip3_transistors (at least -10 dBm at 900 MHz) is missed
by about 9 dB at both corners. It gates nothing.

3. Model
--------

The model bench of signoff/pail.toml computes IIP3 at 900 MHz from each
stage's Taylor coefficients and the cascade formula (datasheet, section 6).
The table below sets its figures beside the two-tone, both from the extracted
core.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model (signoff run)
     - Two-tone, 895 and 905 MHz
     - Model less two-tone
   * - tt
     - -18.02 dBm
     - -18.79 dBm
     - 0.77 dB
   * - ss_hot
     - -17.86 dBm
     - -18.28 dBm
     - 0.42 dB

The two agree within 1 dB at these two corners. The design review found the
model 2 dB above a two-tone at ss_cold (finding R19), which stays open. The model's cascade leaves out the second-order
products that a later stage mixes again, and its DC sweeps hold neither the
coupling capacitors' loss nor the stages' roll-off at 900 MHz. How much of
the difference each accounts for was not measured.
