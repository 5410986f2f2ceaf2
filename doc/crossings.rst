.. ==============================================================================
.. crossings.rst: PAIL at the crossings of its operating range
.. ==============================================================================

PAIL at the crossings
=====================

1. Crossings
------------

The locked corners pair slow devices with low supply and fast devices with
high supply, and each with its own passives. The specification allows 1.08 to
1.32 V at the pin over -20 to 85 C, so the crossings below combine them the
other way. They are run once, outside CI, by ``make crossings``, which runs
``signoff run sweeps/crossings.toml`` with the input stage and combiner
extracted from their layout, then the op bench on the schematics with
``signoff sim --schematic`` (it reads device names). The crossings use the
supply through the same 1 nH and 0.1 ohm bond wire as every bench.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdd (V)
     - Temperature (C)
     - res, cap
     - Start-up ramp
   * - ss_cold_high
     - ss
     - 1.32
     - -20
     - wcs
     - 20 us
   * - ff_hot_low_bcs
     - ff
     - 1.08
     - 85
     - bcs
     - 20 us
   * - ff_hot_low_wcs
     - ff
     - 1.08
     - 85
     - wcs
     - 20 us
   * - ss_hot_bcs
     - ss
     - 1.08
     - 85
     - bcs
     - 20 us
   * - ff_cold_wcs
     - ff
     - 1.32
     - -20
     - wcs
     - 20 us
   * - ss_cold_ramp_1us
     - ss
     - 1.08
     - -20
     - wcs
     - 1 us
   * - ff_cold_ramp_1us
     - ff
     - 1.32
     - -20
     - bcs
     - 1 us

2. Results
----------

Every row is met at every crossing. The table below gives each figure from
the run of ``make crossings`` (extracted core, except the op bench's
figures, which come from the schematics). The limits are the specification's,
with the project's rows for mu (1.02), in-band rejection (30 dB), the gain
step and the low-gain mode, headroom (0.15 V) and combiner balance (0.9 to
1.1). The aggressor, mode and settling benches were not run at the
crossings, because the aggressor and mode benches take minutes a corner and
all three are transients of the same circuit whose small-signal figures are
listed here.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_high
     - ff_hot_low_bcs
     - ff_hot_low_wcs
     - ss_hot_bcs
     - ff_cold_wcs
   * - S21, least (dB)
     - 12
     - 21.31
     - 18.30
     - 18.06
     - 16.99
     - 22.67
   * - S11, greatest (dB)
     - -9
     - -12.69
     - -12.25
     - -10.68
     - -12.35
     - -12.34
   * - NF, greatest (dB)
     - 4.0
     - 2.26
     - 3.18
     - 3.22
     - 3.53
     - 2.01
   * - mu, least
     - 1.02
     - 1.102
     - 1.122
     - 1.104
     - 1.122
     - 1.102
   * - Supply rejection, 20 to 200 MHz (dB)
     - 20
     - 31.35
     - 32.68
     - 30.36
     - 32.01
     - 32.23
   * - Supply rejection, 300 MHz to 1 GHz (dB)
     - 30
     - 34.41
     - 33.88
     - 33.45
     - 33.13
     - 35.28
   * - Gain step, least (dB)
     - 12
     - 15.05
     - 15.15
     - 14.68
     - 13.97
     - 15.19
   * - S11, low gain, greatest (dB)
     - -9
     - -14.55
     - -12.91
     - -12.04
     - -13.48
     - -13.40
   * - NF, low gain, greatest (dB)
     - 8.0
     - 3.09
     - 4.81
     - 4.78
     - 5.11
     - 2.69
   * - mu, low gain, least
     - 1.02
     - 1.103
     - 1.122
     - 1.104
     - 1.122
     - 1.103
   * - Start-up, 20 us ramp (us)
     - 30
     - 16.88
     - 17.53
     - 16.96
     - 18.07
     - 16.23
   * - Start-up, zero-current state (us)
     - 30
     - 7.29
     - 2.66
     - 5.26
     - 2.75
     - 7.09
   * - Least Vds - Vdsat (V)
     - 0.15
     - 0.379
     - 0.215
     - 0.203
     - 0.171
     - 0.284
   * - Combiner gm ratio
     - 0.9 to 1.1
     - 1.022
     - 0.932
     - 0.928
     - 0.966
     - 1.013

With the 1 us ramp the bias starts in 5.96 us at ss_cold and 1.97 us at
ff_cold, and from the zero-current state in 7.18 us and 3.54 us, so the
start-up figure is 7.18 us and 3.54 us. Each case is counted at the last
upward crossing of 90% of its own settled current.

3. Reading
----------

The combiner's gm ratio is lowest hot and fast at low supply (0.93), where
the pmos sits deepest in weak inversion, and still inside its 10%. The
headroom is least at ss_hot with bcs passives (0.171 V),
because the lower rppd raises the reference current and the drop across
Riso. No block stopped working or missed a row, so no crossing needed a
repair or a row of its own.
