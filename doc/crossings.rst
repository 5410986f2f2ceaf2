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
with the project's rows for mu (1.02), in-band rejection (30 dB), headroom
(0.15 V) and combiner balance (0.9 to 1.1). The aggressor and settling benches
were not run at the crossings, because the aggressor bench takes minutes a
corner and both are transients of the same circuit whose small-signal figures
are listed here.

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
     - 23.00
     - 20.58
     - 20.84
     - 18.66
     - 24.86
   * - S11, greatest (dB)
     - -9
     - -13.10
     - -12.89
     - -10.93
     - -12.77
     - -13.13
   * - NF, greatest (dB)
     - 4.0
     - 2.24
     - 3.15
     - 3.19
     - 3.49
     - 2.00
   * - mu, least
     - 1.02
     - 1.103
     - 1.121
     - 1.102
     - 1.122
     - 1.102
   * - Supply rejection, 20 to 200 MHz (dB)
     - 20
     - 32.41
     - 33.76
     - 32.03
     - 32.67
     - 33.61
   * - Supply rejection, 300 MHz to 1 GHz (dB)
     - 30
     - 36.27
     - 35.50
     - 35.53
     - 34.73
     - 37.13
   * - Start-up, 20 us ramp (us)
     - 30
     - 17.34
     - 17.91
     - 17.39
     - 18.41
     - 16.75
   * - Start-up, zero-current state (us)
     - 30
     - 7.85
     - 2.68
     - 5.30
     - 2.90
     - 7.30
   * - Least Vds - Vdsat (V)
     - 0.15
     - 0.379
     - 0.215
     - 0.204
     - 0.176
     - 0.284
   * - Combiner gm ratio
     - 0.9 to 1.1
     - 1.021
     - 0.931
     - 0.928
     - 0.965
     - 1.012

With the 1 us ramp the bias starts in 6.67 us at ss_cold and 2.06 us at
ff_cold, and from the zero-current state in 8.01 us and 3.64 us, so the
start-up figure is 8.01 us and 3.64 us. Each case is counted at the last
upward crossing of 90% of its own settled current.

3. Reading
----------

The combiner's gm ratio is lowest hot and fast at low supply (0.93), where
the pmos sits deepest in weak inversion, and still inside its 10%. The
headroom is least at ss_hot with bcs passives (0.176 V, the input pmos),
because the lower rppd raises the reference current and the drop across
Riso. No block stopped working or missed a row, so no crossing needed a
repair or a row of its own.
