.. ==============================================================================
.. layout.rst: floorplan, wiring, matching and parasitics of the drawn core
.. ==============================================================================

PAIL core layout
================

1. Design
---------

The drawn core consists of two cells, pail_input and pail_combiner, drawn by
one Magic script, ``layout/core.tcl``, from the PDK's device generators
(sg13_lv_nmos, sg13_lv_pmos, rppd, rhigh and cap_cmim). Devices are placed
by hand and joined by drawn straps and via arrays. ``make layout`` writes
into ``build/layout/`` the GDS of each cell, its LEF abstract (Magic's
``lef write -hide``: every port a pin, the rest of the metal an obstruction)
and its list of current paths, in about 25 seconds. Magic leaves EXTBlock off
both poly resistors and nSD off rhigh, so ``layout/fix_gds.py`` adds them and
flattens each cell. Every device size is set in the table at the top of the
script, so a size change in a schematic is a one-line edit there. The finger
width is w/ng of the schematic, and the number of fingers of each device must
be even.

The ports are labelled in the top cell on Metal5 or TopMetal1, as listed
below. The substrate is tapped by vss only, and every nwell is tapped by
vddi.

.. list-table::
   :header-rows: 1

   * - Cell
     - Port
     - Layer
     - Place
   * - pail_input
     - x
     - TopMetal1
     - strap between the two MIM top plates
   * - pail_input
     - y1, y2
     - Metal5
     - pads at the right edge, level with the nmos row
   * - pail_input
     - vbp
     - Metal5
     - left edge, between the bias resistors
   * - both
     - vddi
     - Metal5
     - strap over the n-well ring's top side
   * - both
     - vss
     - Metal5
     - strap over the p+ ring's bottom side
   * - pail_combiner
     - y1
     - Metal5
     - pad at the left edge, level with the nmos row
   * - pail_combiner
     - y2
     - TopMetal1
     - strap between the rows, from the left edge to the MIM top plate
   * - pail_combiner
     - z
     - Metal5
     - pad on the drain riser above the nmos row
   * - pail_combiner
     - vbc, vzr
     - Metal5
     - lower ends of XRBC and XRZ

2. Floorplan
------------

In pail_input the two 52 x 52 um MIMs are stacked on the left, with the
rhigh bias resistors outside them. The pmos row lies level with the 1.2 um
gap between the MIMs, so that the upper gate strap (g1) meets the upper MIM's
bottom plate and the lower strap (g2) the lower MIM's, each through a via
array at the plate's edge. The nmos row lies below the pmos row, and the
feedback resistors Rf1 and Rf2 below the nmos row, side by side between two
dummies. A p+ guard ring surrounds the nmos row and the resistors, with a tap
row between the two, so the nmos row has taps on both long sides. An n-well
ring surrounds the pmos row.

pail_combiner is drawn the same way at a smaller scale: the nmos row (gate
on y1) with Rz below it in a p+ ring, the pmos row (gate on gp) above it in
an n-well ring, and the MIM to the right. No MIM plate exceeds 5625 um2
(MIM.g).

.. image:: img/pail_input.png
   :width: 45%

.. image:: img/pail_combiner.png
   :width: 45%

The images are drawn from the GDS by ``make layout-plot``. The table below
gives the size of each cell, from the GDS that ``make layout`` writes, and
the area that ``signoff run`` reports.

.. list-table::
   :header-rows: 1

   * - Cell
     - Width (um)
     - Height (um)
     - area_um2
   * - pail_input
     - 110.0
     - 107.6
     - 11838
   * - pail_combiner
     - 94.5
     - 53.2
     - 5029

3. Wiring for current
---------------------

Every path that carries DC current is drawn for the current of the ff_cold
corner, the largest, within the kit's limits (tech LEF, average DC current
density: Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, Via1 to Via4 0.4 mA a
cut, TopVia1 1.4 mA a cut).

Supplies. Each source strip runs the whole finger width in Metal1 and meets
a supply band along each long side of its row through its own via column.
In the band, Metal2, Metal3 and Metal4 run the row's length, joined by via
arrays, under a Metal5 plate that covers the whole row. At both row ends a
Metal5 trunk, 5 um wide, takes the plate through a via array of 50 to 60
cuts and runs to a Metal5 strap, 4 um wide, over the ring's outer side,
which joins both trunks and carries the port. The rails never climb and
fall back. The ring under the strap reaches it through via stacks every
6 um.

Drains. Each drain strip climbs to its Metal3 track (0.85 um) over the
middle of the row, only under that track. A Metal4 riser, 2 um wide, joins
the pmos track of each inverter to its nmos track and carries the
inverter's whole drain current, so the tracks carry only their own side's
share. The Metal4 supply bands are cut where a riser crosses them, and the
Metal5 plate bridges the cut. In pail_input the risers also take the y ends
of Rf1 and Rf2.

Gates. Node x carries no DC current, but its resistance adds noise directly
at the input. x runs on TopMetal1 from the MIM gap to a spine at the nmos
row's left end and on two TopMetal1 fingers along the row. Each finger drops
through a TopVia1 row onto a wall of Metal3 to Metal5 over Metal1 and Metal2
gate straps that run the row's length. The pmos gate straps are Metal2,
1.0 um wide.

Magic's resistance extraction treats one via strip as one contact at its
middle, so every long via strip is drawn as arrays about 1.4 um long with
0.5 um between them (2.3 um for TopVia1), and each array is a contact of its
own (failure note 10). The table below gives the via cuts of each cell by
level, counted in the GDS that ``make layout`` writes.

.. list-table::
   :header-rows: 1

   * - Cell
     - Via1
     - Via2
     - Via3
     - Via4
     - TopVia1
   * - pail_input
     - 579
     - 1121
     - 805
     - 1147
     - 54
   * - pail_combiner
     - 251
     - 270
     - 208
     - 535
     - 0

The layout script lists every DC path as a window on one layer, with the
devices whose current it carries and its share of that current.
``make density`` runs the operating-point bench at the four corners, reads
each window's metal width or cut count from the GDS, and fails if any path
exceeds its limit at any corner. The currents are the schematic's drain
currents, and the highest ratio is 0.895 at ff_cold, on the Metal3 drain
tracks beside the y2 riser.

.. include:: current_density.rst

4. Matching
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
XMP2's a strap below it. Contacts cover the middle 60% of each strip, which
shortens the drain strips and cuts the sidewall capacitance between drain
and source by about a third.

The feedback resistors have dummies as well. Rf1 and Rf2 stand between two
dummy rppd strips, in the order dummy, Rf1, Rf2, dummy at a pitch of 4 um.
The dummies are placed from the same generated cell as Rf1 and Rf2
(w = 2 um, l = 9 um, bar 0) in the same orientation. Both ends of each dummy
reach the ring's bottom side through a Metal1 strip on its outer side, which
keeps vss metal away from node x. All three terminals of a dummy are on vss,
so LVS drops it as a shorted device and the schematic does not carry it.

5. Node capacitance
-------------------

The figures below come from the capacitance-only extraction of the core
that ``signoff run signoff/pail.toml`` simulates (``signoff extract
signoff/pail.toml`` writes the same netlist). They give the total wiring
capacitance of each signal node and its largest parts. y1 and y2 appear in
both cells, and the top level adds its own wire load between them.

.. list-table::
   :header-rows: 1

   * - Cell
     - Node
     - Total (fF)
     - Largest parts (fF)
   * - pail_input
     - x
     - 90.6
     - vss 67.2, g2 5.3, g1 4.8, vddi 4.4, y2 4.2
   * - pail_input
     - y1
     - 50.2
     - vddi 20.1, vss 15.9, y2 8.1, x 4.2, g1 1.2
   * - pail_input
     - y2
     - 49.7
     - vddi 19.6, vss 15.9, y1 8.1, x 4.2, g2 1.3
   * - pail_input
     - g1
     - 55.1
     - vss 27.4, vddi 16.5, g2 4.8, x 4.8, y1 1.2
   * - pail_input
     - g2
     - 54.5
     - vss 27.3, vddi 15.2, x 5.3, g1 4.8, y2 1.3
   * - pail_combiner
     - y1
     - 15.3
     - vss 13.7, z 1.3
   * - pail_combiner
     - y2
     - 15.7
     - vss 10.1, gp 4.0, vddi 1.0
   * - pail_combiner
     - z
     - 28.9
     - vddi 15.8, vss 9.6, gp 1.5, y1 1.3
   * - pail_combiner
     - gp
     - 53.2
     - vss 28.2, vddi 19.3, y2 4.0, z 1.5

Node x carries more than its own wiring. The pmos coupling MIMs (4 pF) tie
g1 and g2 to x at RF, so their capacitance to the supplies, mostly the MIM
bottom plates' to the substrate, loads x as well: 43.9 fF from g1 and 42.5 fF
from g2. With its own 90.6 fF, x carries 177 fF of wiring and plates, beside
the gates of XMN1 and XMN2 and the MIMs themselves. Most of x's own wiring
capacitance to vss lies between the gate straps and walls and the supply
bands and plates beside them. The total wiring capacitance of the extraction
is 289.0 fF in pail_input and 117.3 fF in pail_combiner.

6. Wiring resistance
--------------------

signoff/pail_rc.toml runs the sparam, noise and psrr benches with both drawn
cells extracted with resistance, against the specification's limits and the
margins of signoff/pail.toml. The table below compares the worst figures over
300 MHz to 1 GHz with those of the capacitance-only core (``signoff sim`` of
each configuration at each corner).

.. list-table::
   :header-rows: 1

   * - Corner
     - NF, c / rc (dB)
     - S11, c / rc (dB)
     - S21, c / rc (dB)
   * - tt
     - 2.62 / 2.73
     - -12.80 / -12.60
     - 20.23 / 19.98
   * - ss_cold
     - 2.64 / 2.73
     - -11.50 / -11.25
     - 18.50 / 18.29
   * - ss_hot
     - 3.57 / 3.69
     - -10.54 / -10.33
     - 16.72 / 16.51
   * - ff_cold
     - 1.96 / 2.06
     - -12.36 / -12.83
     - 22.94 / 22.66

The wiring resistance costs at most 0.11 dB of NF and 0.25 dB of S11, and
S11 is nearest the project's -10 dB margin at ss_hot. These figures come
from ``signoff run`` of signoff/pail.toml and signoff/pail_rc.toml with the
power-down header and the rebuilt rails in place, in the high-gain mode.

7. Sign-off
-----------

Each cell has its own configuration of kind analog, with the corners tt
(1.2 V, 27 C), ss_hot (1.08 V, 85 C, wcs passives) and ff_cold (1.32 V,
-20 C, bcs passives), its LEF abstract, and one row on the cell alone,
simulated from its extraction with resistance. The input row measures the
gain from x to y1 at 900 MHz with x fed from 50 ohm through the 30 pF input
DC block and the combiner as load. The combiner row measures z over y1 at
900 MHz with the input stage driving y1 and y2 and the driver as load. Both
benches take the supply through 1 nH and 0.1 ohm from vdd and bias the
blocks from pail_bias. The table below gives the results of ``signoff run
signoff/pail_input.toml`` and ``signoff run signoff/pail_combiner.toml``,
both with the verdict SIGNOFF PASS.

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
   * - lef
     - size, pins and obstructions
     - size, pins and obstructions
   * - Row limit (dB)
     - gain at least 15.5
     - gain at least 7.2
   * - tt (dB)
     - 18.41
     - 9.17
   * - ss_hot (dB)
     - 16.98
     - 7.35
   * - ff_cold (dB)
     - 19.54
     - 10.76

The driver as the combiner's load carries the gain step's switch, whose
off-state capacitance on z leaves the combiner's row 0.15 dB above its limit
at ss_hot.

The planted fault ``layout_finger`` leaves one two-finger unit of XMP2 out of
the pmos row. ``signoff run signoff/pail_input.toml`` builds it with ``make
layout``, and LVS fails: the layout then has ten nets against the
schematic's eight, and g1 and g2 no longer match.
