.. ==============================================================================
.. layout.rst: floorplan, matching and parasitics of the drawn core
.. ==============================================================================

PAIL core layout
================

1. Design
---------

The drawn core consists of two cells, pail_input and pail_combiner, drawn by
one Magic script, ``layout/core.tcl``, from the PDK's device generators
(sg13_lv_nmos, sg13_lv_pmos, rppd, rhigh and cap_cmim). Devices are placed
by hand and joined by drawn straps and vias. ``make layout`` writes
``build/layout/pail_input.gds`` and ``build/layout/pail_combiner.gds`` in
about one second. Magic leaves EXTBlock off both poly resistors and nSD off
rhigh, so ``layout/fix_gds.py`` adds them and flattens each cell. Every
device size is set in the table at the top of the script, so a size change
in a schematic is a one-line edit there. The finger width is w/ng of the
schematic, and the number of fingers of each device must be even.

The ports are labelled on metal in the top cell as listed below. The
substrate is tapped by vss only, and every nwell is tapped by vddi.

.. list-table::
   :header-rows: 1

   * - Cell
     - Port
     - Layer
     - Place
   * - pail_input
     - x
     - Metal2
     - bar left of the nmos row
   * - pail_input
     - y1, y2
     - Metal3
     - right edge, level with the nmos row
   * - pail_input
     - vbp
     - Metal2
     - left edge, between the bias resistors
   * - both
     - vddi, vss
     - Metal1
     - ntap row on top, ptap row below
   * - pail_combiner
     - y1, y2
     - Metal3
     - left edge, at the same heights as in pail_input
   * - pail_combiner
     - z
     - Metal4
     - strap from the drains to Rz
   * - pail_combiner
     - vbp, vzr
     - Metal2
     - lower ends of XRBC and XRZ

2. Floorplan
------------

In pail_input the two 52 x 52 um MIMs are stacked on the left, with the
rhigh bias resistors outside them. The pmos row, the nmos row and the
feedback resistors Rf1 and Rf2 are stacked on the right. The nmos row sits
level with the 1.2 um gap between the MIMs, where TopMetal1 joins both top
plates and a via stack drops to a Metal2 bar beside the nmos gate straps.
The route from the top plates to the gate straps is about 8 um of Metal2.
Rf1 and Rf2 stand side by side, both vertical, with their x ends next to the
lower gate strap, and a dummy resistor stands on each outer side of the pair.
Each pmos gate node reaches its MIM's Metal5 bottom plate through a via stack
at the plate's edge.

pail_combiner is placed to the right of pail_input. Its nmos row lies at the
same height as the input nmos row, and its left edge meets the ends of the
y1 and y2 tracks of pail_input. y1 goes to the nmos gate straps on Metal2,
and y2 climbs to TopMetal1 and crosses the rows to the top plate of XCC on
the right. Rz stands below the nmos row. Neither MIM plate exceeds 5625 um2
(MIM.g).

.. image:: img/pail_input.png
   :width: 45%

.. image:: img/pail_combiner.png
   :width: 45%

The images are drawn from the GDS by ``make layout-plot``. The table below
gives the size of each cell.

.. list-table::
   :header-rows: 1

   * - Cell
     - Width (um)
     - Height (um)
     - area_um2
   * - pail_input
     - 100.1
     - 107.6
     - 10772
   * - pail_combiner
     - 81.1
     - 53.2
     - 4315

3. Matching
-----------

Each transistor is split into units of two fingers that share their drain,
and neighbouring units share a source strip. The two inverters' nmos share
one row and their pmos share another, each row closed by one dummy finger at
either end. The dummies' gate, source and drain are tied to the row's supply
(vss or vddi), so LVS drops them as shorted devices. The unit orders are
given in the following table.

.. list-table::
   :header-rows: 1

   * - Row
     - Fingers
     - Finger w x l (um)
     - Units
     - Order
   * - input nmos (XMN1 = A, XMN2 = B)
     - 2 x 20
     - 5.25 x 0.3
     - 2 x 10
     - ABBA repeated, mirror-symmetric
   * - input pmos (XMP1 = A, XMP2 = B)
     - 2 x 30
     - 5.0 x 0.2
     - 2 x 15
     - ABBA repeated, one AB pair in the middle
   * - combiner nmos (XMN)
     - 12
     - 5.25 x 0.3
     - 6
     - one device
   * - combiner pmos (XMP)
     - 30
     - 3.75 x 0.15
     - 15
     - one device

In the nmos row the centroids of XMN1 and XMN2 coincide. With 15 units a
device the pmos row cannot be exactly common-centroid, and the centroids of
XMP1 and XMP2 lie one fifteenth of a unit pitch apart (0.08 um). The pmos
gates are split by strap: XMP1's gates reach a Metal2 strap above the row,
XMP2's a strap below it. Each source or drain strip climbs to its Metal3
track only under that track, because full-height Metal2 on every strip nearly
doubled the drain-to-source wiring capacitance. Contacts cover the middle 60%
of each strip, which shortens the Metal1 strips and cuts the sidewall
capacitance between drain and source strips by about a third.

The feedback resistors have dummies as well. Rf1 and Rf2 stand between
two dummy rppd strips, in the order dummy, Rf1, Rf2, dummy at a pitch of
4 um. The dummies are placed from the same generated cell as Rf1 and Rf2
(w = 2 um, l = 9 um, bar 0) in the same orientation. Both ends of each dummy
reach the ptap row through a Metal1 strip on its outer side, which keeps vss
metal away from node x. All three terminals of a dummy are on vss, so LVS
drops it as a shorted device and the schematic does not carry it.

4. Node capacitance
-------------------

The figures below come from the extracted layout, the Magic capacitance
extraction written by the pex check of ``signoff run
signoff/pail_input.toml`` and ``signoff run signoff/pail_combiner.toml``
(``signoff extract`` writes the same netlist). They give the total wiring
capacitance of each signal node and its largest parts. y1 and y2
appear in both cells, and the top level adds its own wire load between them.

.. list-table::
   :header-rows: 1

   * - Cell
     - Node
     - Total (fF)
     - Largest parts (fF)
   * - pail_input
     - x
     - 42.8
     - vss 28.2, g2 5.6, g1 4.4, y1 2.0, y2 1.9
   * - pail_input
     - y1
     - 33.1
     - vddi 14.1, y2 7.6, vss 7.1, x 2.0, g1 1.3
   * - pail_input
     - y2
     - 32.6
     - vddi 11.0, vss 9.7, y1 7.6, x 1.9, g2 1.6
   * - pail_input
     - g1
     - 47.6
     - vss 26.9, vddi 9.3, g2 5.0, x 4.4, y1 1.3
   * - pail_input
     - g2
     - 48.6
     - vss 28.3, vddi 7.3, x 5.6, g1 5.0, y2 1.6
   * - pail_combiner
     - y1
     - 7.7
     - vss 5.6, z 1.4
   * - pail_combiner
     - y2
     - 14.5
     - vss 9.6, gp 4.0
   * - pail_combiner
     - z
     - 21.5
     - vddi 11.7, vss 6.2, gp 1.5, y1 1.4
   * - pail_combiner
     - gp
     - 41.0
     - vss 28.1, vddi 7.0, y2 4.0, z 1.5

Node x carries the 40 gate fingers of XMN1 and XMN2 with their two Metal1
straps, the x ends of Rf1 and Rf2, the TopMetal1 top plates of XCC1 and
XCC2 and the via stack between them. About 15 fF of its capacitance to vss is
the fringe of the two TopMetal1 plates as Magic's rules count it. A single
52 x 52 um cap_cmim extracted by Magic with the PDK's rules gives 7.4 fF from
its top plate to the substrate and 5.2 fF between its plates outside the
device. The upper ends of the dummy resistors lie about 1 um below the lower
gate strap and add 0.07 fF between x and vss. The drain nodes are dominated
by the sidewall coupling of each drain strip to the source strips on both
sides.

5. Sign-off
-----------

Each cell has its own configuration of kind analog, with the corners tt
(1.2 V, 27 C), ss_hot (1.08 V, 85 C, wcs passives) and ff_cold (1.32 V,
-20 C, bcs passives) and one row on the cell alone. The input row measures
the gain from x to y1 at 900 MHz with x fed from 50 ohm through the 30 pF
input DC block and the combiner as load. The combiner row measures z over y1
at 900 MHz with the input stage driving y1 and y2 and the driver as load.
Both benches take the supply through 1 nH and 0.1 ohm from vdd and bias the
blocks from pail_bias. Each limit lies about 2 dB below the schematic's
ss_hot figure. The table below gives the results of ``signoff run
signoff/pail_input.toml`` and ``signoff run signoff/pail_combiner.toml`` on
the extracted layout, both with the verdict SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Check
     - pail_input
     - pail_combiner
   * - drc (PDK KLayout deck)
     - 0 errors
     - 0 errors
   * - lvs
     - match
     - match
   * - area_um2
     - 10772
     - 4315
   * - wiring_fF (all nets)
     - 196.7
     - 85.1
   * - Row limit (dB)
     - gain at least 15.5
     - gain at least 7.2
   * - tt (dB)
     - 18.79
     - 10.73
   * - ss_hot (dB)
     - 17.36
     - 9.28
   * - ff_cold (dB)
     - 19.95
     - 12.00

The schematic of pail_input gives 19.02, 17.64 and 20.11 dB on the same
bench at tt, ss_hot and ff_cold, so the drawn parasitics cost 0.16 to
0.29 dB of the input gain. Magic extracts the body of every rppd as a node
of its own, and the wiring figure of pail_input includes 2.9 fF from each
dummy body to vss. The schematic of pail_combiner gives 10.65, 9.22
and 11.91 dB, within 0.1 dB of the extracted layout.

The planted fault ``layout_finger`` leaves one two-finger unit of XMP2 out of
the pmos row. ``signoff run signoff/pail_input.toml`` builds it with ``make
layout`` and LVS reports XMP2 at W = 140 um against 150 um in the schematic.
