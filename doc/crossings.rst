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
with the project's rows for mu (1.02), in-band rejection (40 dB), the gain
step and the low-gain mode, standby (10 uA), headroom (0.15 V) and combiner
balance (0.9 to 1.1). The aggressor, mode, powerdown and settling benches were not run at the
crossings, because the aggressor, mode and powerdown benches take minutes a
corner and all four are transients of the same circuit whose small-signal,
standby and start-up figures are listed here.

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
     - 21.37
     - 18.33
     - 18.14
     - 16.92
     - 22.77
   * - S11, greatest (dB)
     - -9
     - -12.74
     - -12.30
     - -10.75
     - -12.36
     - -12.36
   * - NF, greatest (dB)
     - 4.0
     - 2.24
     - 3.16
     - 3.20
     - 3.53
     - 1.99
   * - mu, least
     - 1.02
     - 1.097
     - 1.119
     - 1.101
     - 1.119
     - 1.098
   * - Supply rejection, 20 to 200 MHz (dB)
     - 20
     - 30.84
     - 32.77
     - 29.73
     - 33.49
     - 30.89
   * - Supply rejection, 300 MHz to 1 GHz (dB)
     - 40
     - 46.23
     - 46.94
     - 46.52
     - 47.62
     - 46.62
   * - Gain step, least (dB)
     - 12
     - 15.04
     - 15.13
     - 14.67
     - 13.96
     - 15.18
   * - S11, low gain, greatest (dB)
     - -9
     - -14.56
     - -12.87
     - -12.11
     - -13.48
     - -13.37
   * - NF, low gain, greatest (dB)
     - 8.0
     - 3.06
     - 4.76
     - 4.72
     - 5.10
     - 2.65
   * - mu, low gain, least
     - 1.02
     - 1.100
     - 1.121
     - 1.103
     - 1.120
     - 1.100
   * - Standby, power_down high (uA)
     - 10
     - 0.000508
     - 2.56
     - 2.59
     - 0.0502
     - 0.0411
   * - Start-up, 20 us ramp (us)
     - 30
     - 15.97
     - 17.17
     - 16.28
     - 17.84
     - 15.13
   * - Start-up, zero-current state (us)
     - 30
     - 7.60
     - 2.79
     - 5.48
     - 2.89
     - 7.35
   * - Least Vds - Vdsat (V)
     - 0.15
     - 0.328
     - 0.179
     - 0.179
     - 0.164
     - 0.241
   * - Combiner gm ratio
     - 0.9 to 1.1
     - 1.021
     - 0.930
     - 0.927
     - 0.966
     - 1.011

With the 1 us ramp the bias starts in 1.27 us at ss_cold and 0.82 us at
ff_cold, and from the zero-current state in 7.51 us and 3.69 us, so the
start-up figure is 7.51 us and 3.69 us. Each case is counted at the last
upward crossing of 90% of its own settled current.

3. Reading
----------

The combiner's gm ratio is lowest hot and fast at low supply (0.93), where
the pmos sits deepest in weak inversion, and still inside its 10%. The
headroom is least at ss_hot with bcs passives (0.164 V),
because the lower rppd raises the reference current and the drop across
the header and XRISO. Standby is highest at ff, 85 C and 1.08 V
(2.59 uA), where the header's leakage is largest. No block stopped working or missed a row, so no crossing needed a
repair or a row of its own.
