.. ==============================================================================
.. operating_point.rst: Vds - Vdsat of the signal devices at every corner
.. ==============================================================================

PAIL operating point
====================

1. Headroom
-----------

Every signal device must keep Vds - Vdsat of at least 0.15 V. The op bench
reads Vds, the model's Vdsat (PSP vdss) and the drain current at the end of a
1 us transient, so a silently failed operating point cannot hide a dead bias.
It reads device names, which extraction renumbers, so it runs on the
schematics in ``signoff run signoff/pail_schematic.toml``. The drawn core is
extracted with capacitance only, so its DC operating point is the
schematic's. The table below gives the margin Vds - Vdsat in volts from that
run.

.. list-table::
   :header-rows: 1

   * - Device
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - xin.xmn1, xin.xmn2
     - 0.300
     - 0.367
     - 0.298
     - 0.293
   * - xin.xmp1, xin.xmp2
     - 0.355
     - 0.302
     - 0.228
     - 0.477
   * - xcomb.xmn
     - 0.317
     - 0.364
     - 0.303
     - 0.324
   * - xcomb.xmp
     - 0.374
     - 0.333
     - 0.259
     - 0.482
   * - xdrv.xmfol
     - 0.258
     - 0.322
     - 0.266
     - 0.238
   * - xdrv.xmsink
     - 0.344
     - 0.206
     - 0.201
     - 0.483

At the crossings (``make crossings``) the least margin is 0.164 V, at ss_hot
with bcs passives.

2. DC levels and currents
-------------------------

The levels below come from the same run, in the high-gain mode. vddh is the
rail behind the power-down header, vddf the follower's own rail behind
40 ohm and vddi the core's behind 12.7 ohm. z sits at
the replica inverter's level, and the output one follower Vgs below the
filtered supply. The driver current is the sink's threshold-referenced
current, which holds at ss_cold within 5% of tt. The
combiner's gm ratio is its nmos gm over its pmos gm, held between 0.9 and 1.1
by the row combiner_balance.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - vddh, behind the header (V)
     - 1.179
     - 1.061
     - 1.057
     - 1.301
   * - vddf, the follower's drain (V)
     - 1.047
     - 0.925
     - 0.941
     - 1.150
   * - vddi (V)
     - 1.101
     - 1.011
     - 0.990
     - 1.208
   * - z (V)
     - 0.515
     - 0.515
     - 0.512
     - 0.516
   * - out (V)
     - 0.560
     - 0.398
     - 0.440
     - 0.684
   * - input inverter current (mA)
     - 1.98
     - 1.19
     - 1.57
     - 2.54
   * - combiner current (mA)
     - 1.20
     - 0.71
     - 0.94
     - 1.54
   * - driver current (mA)
     - 3.33
     - 3.18
     - 2.73
     - 4.05
   * - combiner gm ratio
     - 1.00
     - 1.04
     - 0.96
     - 1.02

The peak swing of z at -40 dBm is not printed by any bench. From the
transient gain (21.8 to 26.2 dB over the corners in the aggressor bench) and
the driver's loss it is about 0.1 V peak, against at least 0.26 V of
headroom on the combiner devices.
