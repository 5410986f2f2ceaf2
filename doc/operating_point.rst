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
     - 0.347
     - 0.301
     - 0.224
     - 0.463
   * - xcomb.xmn
     - 0.316
     - 0.364
     - 0.302
     - 0.322
   * - xcomb.xmp
     - 0.366
     - 0.331
     - 0.256
     - 0.469
   * - xdrv.xmfol
     - 0.408
     - 0.475
     - 0.402
     - 0.404
   * - xdrv.xmsink
     - 0.351
     - 0.212
     - 0.208
     - 0.492

At the crossings (``make crossings``) the least margin is 0.171 V, at ss_hot
with bcs passives.

2. DC levels and currents
-------------------------

The levels below come from the same run, in the high-gain mode. z sits at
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
   * - vddi (V)
     - 1.091
     - 1.008
     - 0.985
     - 1.191
   * - z (V)
     - 0.513
     - 0.514
     - 0.511
     - 0.513
   * - out (V)
     - 0.567
     - 0.404
     - 0.447
     - 0.692
   * - input inverter current (mA)
     - 1.95
     - 1.18
     - 1.56
     - 2.49
   * - combiner current (mA)
     - 1.18
     - 0.71
     - 0.94
     - 1.51
   * - driver current (mA)
     - 3.33
     - 3.19
     - 2.74
     - 4.04
   * - combiner gm ratio
     - 1.00
     - 1.04
     - 0.96
     - 1.02

The peak swing of z at -40 dBm is not printed by any bench. From the
transient gain (21.8 to 26.2 dB over the corners in the aggressor bench) and
the driver's loss it is about 0.1 V peak, against at least 0.26 V of
headroom on the combiner devices.
