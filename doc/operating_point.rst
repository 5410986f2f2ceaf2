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
The table below comes from ``signoff run signoff/pail.toml`` on the schematic
(op bench), in volts, with the margin Vds - Vdsat per corner. Device
parameters are read from schematics only; once a block is drawn its table
will come from ``signoff sim --schematic``.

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
     - 0.354
     - 0.305
     - 0.230
     - 0.472
   * - xcomb.xmn
     - 0.300
     - 0.367
     - 0.298
     - 0.293
   * - xcomb.xmp
     - 0.354
     - 0.305
     - 0.230
     - 0.472
   * - xdrv.xmfol
     - 0.408
     - 0.458
     - 0.399
     - 0.408
   * - xdrv.xmsink
     - 0.349
     - 0.288
     - 0.221
     - 0.472

2. DC levels
------------

The levels below come from the same run. z sits at the replica inverter's
level, and the output one follower Vgs below the filtered supply.

.. list-table::
   :header-rows: 1

   * - Node
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - vddi (V)
     - 1.100
     - 1.014
     - 0.993
     - 1.202
   * - z (V)
     - 0.498
     - 0.518
     - 0.508
     - 0.485
   * - out (V)
     - 0.566
     - 0.451
     - 0.455
     - 0.680
   * - input inverter current (mA)
     - 1.98
     - 1.20
     - 1.57
     - 2.52
   * - driver current (mA)
     - 3.37
     - 1.95
     - 2.56
     - 4.47

The peak swing of z at -40 dBm is not printed by any bench yet. From the
transient gain (21.8 to 26.2 dB over the corners) and the driver's loss it is
about 0.1 V peak, against at least 0.29 V of nmos headroom at z.
