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
run, on the circuits of this release.

.. list-table::
   :header-rows: 1

   * - Device
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - xin.xmn1, xin.xmn2
     - 0.300
     - 0.366
     - 0.298
     - 0.293
   * - xin.xmp1, xin.xmp2
     - 0.353
     - 0.301
     - 0.226
     - 0.474
   * - xcomb.xmna, xcomb.xmnb
     - 0.334
     - 0.385
     - 0.319
     - 0.341
   * - xcomb.xmpa, xcomb.xmpb
     - 0.355
     - 0.311
     - 0.242
     - 0.462
   * - xdrv.xmfol
     - 0.272
     - 0.337
     - 0.280
     - 0.252
   * - xdrv.xmsink
     - 0.337
     - 0.198
     - 0.195
     - 0.477

At the crossings (``make crossings``, on the design before the driver and
the bias block were drawn) the least margin was 0.164 V, at ss_hot with bcs
passives; it has not been run on this design.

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
     - 1.056
     - 1.301
   * - vddf, the follower's drain (V)
     - 1.047
     - 0.925
     - 0.941
     - 1.150
   * - vddi (V)
     - 1.097
     - 1.008
     - 0.986
     - 1.204
   * - z (V)
     - 0.529
     - 0.533
     - 0.525
     - 0.531
   * - out (V)
     - 0.554
     - 0.391
     - 0.434
     - 0.677
   * - input inverter current (mA)
     - 1.96
     - 1.18
     - 1.55
     - 2.51
   * - combiner current (mA)
     - 1.11
     - 0.65
     - 0.87
     - 1.43
   * - driver current (mA)
     - 3.32
     - 3.17
     - 2.72
     - 4.03
   * - combiner gm ratio
     - 0.99
     - 1.02
     - 0.95
     - 1.01

The peak swing of z at -40 dBm is not printed by any bench. From the
transient gain (19.7 to 23.3 dB over the corners in the aggressor bench) and
the driver's loss it is about 0.1 V peak, against at least 0.24 V of
headroom on the combiner devices.
