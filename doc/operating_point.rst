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
     - 0.351
     - 0.303
     - 0.227
     - 0.468
   * - xcomb.xmn
     - 0.317
     - 0.364
     - 0.303
     - 0.322
   * - xcomb.xmp
     - 0.370
     - 0.334
     - 0.259
     - 0.474
   * - xdrv.xmfol
     - 0.408
     - 0.458
     - 0.399
     - 0.408
   * - xdrv.xmsink
     - 0.350
     - 0.289
     - 0.222
     - 0.473

At the crossings (``make crossings``) the least margin is 0.176 V, at ss_hot
with bcs passives.

2. DC levels and currents
-------------------------

The levels below come from the same run. z sits at the replica inverter's
level, and the output one follower Vgs below the filtered supply. The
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
     - 1.096
     - 1.012
     - 0.990
     - 1.197
   * - z (V)
     - 0.514
     - 0.515
     - 0.512
     - 0.514
   * - out (V)
     - 0.567
     - 0.451
     - 0.455
     - 0.681
   * - input inverter current (mA)
     - 1.97
     - 1.19
     - 1.57
     - 2.51
   * - combiner current (mA)
     - 1.19
     - 0.71
     - 0.94
     - 1.52
   * - driver current (mA)
     - 3.36
     - 1.94
     - 2.55
     - 4.45
   * - combiner gm ratio
     - 1.00
     - 1.04
     - 0.96
     - 1.02

The peak swing of z at -40 dBm is not printed by any bench. From the
transient gain (22.4 to 26.9 dB over the corners in the aggressor bench) and
the driver's loss it is about 0.1 V peak, against at least 0.26 V of
headroom on the combiner devices.
