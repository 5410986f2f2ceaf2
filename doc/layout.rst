.. ==============================================================================
.. layout.rst: floorplan, wiring, matching and parasitics of the drawn blocks
.. ==============================================================================

PAIL layout
===========

1. Design
---------

PAIL's four blocks are drawn by Magic scripts from the PDK's device
generators (sg13_lv_nmos, sg13_lv_pmos, rppd, rhigh and cap_cmim):
``layout/core.tcl`` draws pail_input and pail_combiner, ``layout/driver.tcl``
pail_driver and ``layout/bias.tcl`` pail_bias, all with the helpers of
``layout/devices.tcl``. Devices are placed by hand and joined by drawn straps
and via arrays; no router or generator library is used. The bypass
capacitors, the rail filters and the power-down header form a fifth cell,
pail_bypass, which stays a schematic outside the drawn blocks (1.9 nF of MOS
capacitance that the SoC places under its own supply grid).

``make layout`` writes into ``build/layout/`` the GDS of each cell, its LEF
abstract and its list of current paths, in about 40 seconds. Magic leaves
EXTBlock off both poly resistors and nSD off rhigh, so ``layout/fix_gds.py``
adds them and flattens each cell, and ``layout/abstract.py`` writes the LEF
from the flattened GDS (section 5). Every device size is set at the top of
its script, so a size change in a schematic is a one-line edit there.

The ports are labelled in the top cell as listed below. Internal nets of
pail_bias that the benches read (ref_gate_n, ref_gate_p, ref_degen,
startup_gate, vbc_diode, vtr and vbg_s) carry labels too, so that they keep
their names in the extracted netlist; the LEF leaves them out. The substrate
is tapped by vss only. Every n-well is tapped by its pmos sources' net: vddi,
except XMP3's well on ref_degen and XMSG's on vdd.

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
   * - pail_input, pail_combiner
     - vddi, vss
     - Metal5
     - supply frame: strap over a ring side, trunks and row plates
   * - pail_combiner
     - y1
     - Metal5
     - pad at the left edge, level with the nmos rows
   * - pail_combiner
     - y2
     - TopMetal1
     - strap between the rows, from the left edge to the MIM top plate
   * - pail_combiner
     - z
     - Metal5
     - pad on the drain riser between the a and b rows
   * - pail_combiner
     - gain_low
     - Metal5
     - pad beside the gain_low buffer, lower right
   * - pail_combiner
     - vbc, vzr
     - Metal5
     - lower ends of XRBC and Rz
   * - pail_driver
     - out
     - TopMetal1
     - pad over the follower's source plate
   * - pail_driver
     - z
     - TopMetal1
     - top plate of XCcpl
   * - pail_driver
     - vss, vddf
     - Metal5
     - strap over the ring's lower side, strap above the ring
   * - pail_driver
     - vbg, vbs, power_down
     - Metal5
     - pads beside XRbias, right of the ring by the sink row, and by XMoff
   * - pail_bias
     - vbp, vbc, vbs, vbg, vzr
     - TopMetal1
     - top plates of their MIM groups
   * - pail_bias
     - vss
     - Metal5
     - plane under all MIM plates, joined to the channel's vss track
   * - pail_bias
     - vddi, vdd, power_down
     - Metal5
     - pads at the channel's right end

2. Floorplan
------------

In pail_input the two 52 x 52 um MIMs are stacked on the left, with the
rhigh bias resistors outside them. The pmos row lies level with the 1.2 um
gap between the MIMs, so that the upper gate strap (g1) meets the upper MIM's
bottom plate and the lower strap (g2) the lower MIM's, each through a via
array at the plate's edge. The nmos row lies below the pmos row, and the
feedback resistors Rf1 and Rf2 below the nmos row, side by side between two
dummies. A p+ guard ring surrounds the nmos row and the resistors, with a tap
row between the two, and an n-well ring surrounds the pmos row.

pail_combiner is drawn the same way at a smaller scale, with each pair
split in two rows on either side of the z riser: the always-on part (a) and
the switched part (b). The nmos rows (gates on y1) sit in a p+ ring with Rz
and the footer below them, the pmos rows (gates on gp) in an n-well ring
with the header above them, and the MIM to the right. ns and ps, the b
rows' sources, reach their switch through a 3 um Metal4 riser and a Metal5
landing each; the gain_low buffer sits in the lower right corner of the p+
ring in a small n-well of its own.

pail_driver holds XCcpl (60 x 60 um) on the left, with z's pin on its top
plate and a Metal1 shield on vddf under its bottom plate, a column with
XRbias and XMoff, and one p+ ring with two nmos rows: the sink at the bottom
and the follower above the sink's left half, with a tap row between them.
The out riser, 3.5 um of Metal4, stands past the follower's right end over
the sink row and spans the follower's whole Metal5 source plate through one
array of 70 Via4 cuts, so no current runs along a narrow band of the plate.
The follower's drain track leaves the row at both ends into two risers up
to the vddf strap.

pail_bias holds its fifteen MIM plates (vzr 8, vbp 2, vbs 2, vbg 2, vbc 1)
in a grid of five columns and three rows, whose bottom plates form one vss
plane on Metal5. Above them runs a channel of sixteen Metal4 tracks, one a
net, and above the channel a band of devices. Each device is an island of
single fingers that share their strips; every strip runs down on Metal1 to
a Metal2 bar of its net, and every bar, gate bar and tap drops on Metal3 to
its track. Each bias line rises from a plate of the top row to its track on
TopMetal1. No MIM plate of any cell exceeds 5625 um2 (MIM.g).

.. image:: img/pail_input.png
   :width: 45%

.. image:: img/pail_combiner.png
   :width: 45%

.. image:: img/pail_driver.png
   :width: 60%

.. image:: img/pail_bias.png
   :width: 60%

The images are drawn from the GDS by ``make layout-plot``. The table below
gives each cell's size and via cuts, counted in the GDS of ``make layout``,
the total wiring capacitance of its capacitance-only extraction (``signoff
extract signoff/pail.toml``) and the number of wiring resistors of its
extraction with resistance (``signoff extract signoff/pail_rc.toml``). It is
written by ``make stats``.

.. include:: blocks.rst

3. Wiring for current
---------------------

Every path that carries DC current is drawn for the current of the ff_cold
corner, the largest, within 0.75 of the kit's limits (tech LEF, average DC
current density: Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, Via1 to Via4
0.4 mA a cut, TopVia1 1.4 mA a cut).

Supplies of the transistor rows. Each source strip runs the whole finger
width in Metal1 and meets a supply band along each long side of its row
through its own via column. In the band, Metal2, Metal3 and Metal4 run the
row's length, joined by via arrays, under a Metal5 plate that covers the
whole row. Each band stands at least 0.245 um off the outer drain track,
the kit's space beside a line wider than 0.39 um plus a grid step (failure
note 24). In the core a Metal5 trunk, 5 um wide, at each row end takes the
plate to a Metal5 strap, 4 um wide, over the ring's outer side. In the driver
the vss strap over the middle tap row runs up into the sink's plate, so the
sink's current falls into it along the whole row.

Drains. Each drain strip climbs to its Metal3 track over the middle of the
row, only under that track: 1.1 um in the core, 2 um in the driver. A Metal4
riser joins each track to the next stage, 2 um wide in the core and 3 um in
the driver, whose follower source and sink drain carry the whole output
current, 4.0 mA at ff_cold. The Metal4 supply bands are cut where a riser
crosses them, and the Metal5 plate bridges the cut. The follower's fingers
are 5 um wide: with 10 um fingers each source strip carried 1.35 times the
Metal1 limit at ff_cold (failure note 18).

Bias block. Its currents are small (1.6 mA in all at ff_cold), but every
supply drop takes four cuts at each via level and the vss and vddi tracks
are 2 um wide. The reference resistor XRS is 580 ohm, so its heads meet
XMP4's vddi bar and XMP3's ref_degen bar on straps of their own; through the
channel alone, the wiring resistance cut the reference current by several
percent (failure note 19).

Gates. Node x carries no DC current, but its resistance adds noise directly
at the input. x runs on TopMetal1 from the MIM gap to a spine at the nmos
row's left end and on two TopMetal1 fingers along the row. Each finger drops
through a TopVia1 row onto a wall of Metal3 to Metal5 over Metal1 and Metal2
gate straps that run the row's length. The pmos gate straps are Metal2,
1.0 um wide.

Magic's resistance extraction treats one via strip as one contact at its
middle, so every long via strip is drawn as arrays about 1.4 um long with
0.5 um between them (2.3 um for TopVia1), and each array is a contact of its
own (failure note 10).

The layout scripts list every DC path as a window on one layer, with the
devices whose current it carries and its share of that current. Each supply
pin also has an entry path: the cell's whole current crossing its strap.
``make density`` runs the operating-point bench at the four corners, reads
each window's metal width or cut count from the GDS, and fails if any path
exceeds 0.75 of its limit at any corner. The currents are the schematic's
drain currents. The highest ratio is 0.685 at ff_cold, on the Metal3 drain
track beside the y2 riser of pail_input; pail_driver peaks at 0.67 (the
follower's source strips), pail_combiner at 0.60 (the z track of the pmos b
row) and pail_bias at 0.55.

.. include:: current_density.rst

4. Matching
-----------

Each transistor row of the core and the driver is split into units of two
fingers that share their drain, and neighbouring units share a source strip.
Two dummy fingers close each end of every row, so that the outermost units
see the same diffusion, well and poly context as the inner ones. The
dummies' gate, source and drain are tied to the row's supply, so LVS drops
them as shorted devices. The unit orders are given in the following table;
each order starts and ends on inverter 1's units, which the two dummies at
each end shield.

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
   * - combiner nmos, a and b
     - 2, 14
     - 4 x 0.3
     - 1, 7
     - one row a device
   * - combiner pmos, a and b
     - 4, 26
     - 3.75 x 0.15
     - 2, 13
     - one row a device
   * - combiner footer, header
     - 20, 60
     - 10 x 0.13
     - 10, 30
     - one device each
   * - driver follower, sink
     - 20, 50
     - 5 x 0.2, 4 x 0.5
     - 10, 25
     - one device each
   * - bias reference nmos (XMN1 = A, XMN2 = B, XMNC = C)
     - 16, 16, 12
     - 4 x 1
     - 8, 8, 6
     - C A B B A C A B B A C, then the same reversed
   * - bias sink reference (XMBT = A, XMBS = B)
     - 8, 8
     - 5 x 0.13
     - 4, 4
     - ABBA ABBA

In the input nmos row and in the bias reference row the centroids coincide.
With 15 units a device the input pmos row cannot be exactly
common-centroid, and the centroids of XMP1 and XMP2 lie one fifteenth of a
unit pitch apart (0.08 um). The pmos gates are split by strap: XMP1's gates
reach a Metal2 strap above the row, XMP2's a strap below it. Contacts cover
the middle 60% of each strip, which shortens the drain strips and cuts the
sidewall capacitance between drain and source by about a third.

Devices matched across blocks are drawn from the same finger. The vbc diode
XMCD uses the combiner pmos finger (3.75 x 0.15 um), the sink unit XMBN the
sink's finger (4 x 0.5 um) with a dummy beside it, and XMP4 and the three
vbp mirrors of the bias block the input pmos finger (5 x 0.2 um), each
island closed by a dummy. XMP4 is four units: with one, its threshold
mismatch alone moved every core current by up to 8% in the ten mismatch
samples (failure note 19).

The resistors have dummies as well. Rf1 and Rf2 stand between two dummy
rppd strips, in the order dummy, Rf1, Rf2, dummy at a pitch of 4 um. Rz is
three parallel rppd units of 2 x 3.95 um (two squares each, 181 ohm in
all), so its value follows the sheet and not the contact heads, between two
dummies at a pitch of 3 um. The dummies are placed from the same generated
cell in the same orientation, and their ends reach the ring through Metal1
on their outer side. All terminals of a dummy are on vss, so LVS drops it as
a shorted device and the schematic does not carry it.

5. Shields and abstracts
------------------------

The bottom plates of the coupling MIMs sit on the high-impedance gates g1,
g2, gp and the follower's gate. A Metal1 shield on vddi lies under each of
the core's plates, and one on vddf, the follower's filtered drain rail,
under XCcpl, a
comb of 5 um fingers from a spine, because the kit asks for slots in Metal1
wider than 30 um. It puts the plates' capacitance to the substrate onto
vddi instead, and it is counted in the extraction that every row simulates:
it raises pail_input's wiring capacitance to 530 fF and costs S11 at ss_hot
0.09 dB with wiring resistance, and NF 0.01 dB. The bias block's plates face
the substrate with their vss bottom plates.

``layout/abstract.py`` writes each LEF abstract from the GDS. A pin is the
whole shape of metal under its port's label, on the label's layer, so each
supply pin is the strap, trunks and plates it sits on. Every other shape of
metal is an obstruction on its own layer, exactly as drawn, so no
obstruction covers a pin on its layer, and the layer above holds only the
metal that is really there. ``make lef`` (``layout/lef_check.py``) reads
every abstract and fails when a pin has no area free of obstruction on its
layer and the one above with room for a 0.5 um via landing, or when a
supply pin's widest rectangle carries less than the current of its entry
path at the worst corner. Every pin of the four abstracts passes; the
narrowest margin is pail_bias's vddi pad, 2 um wide for 1.3 mA at ff_cold.

6. Wiring resistance
--------------------

signoff/pail_rc.toml runs the sparam, noise, lowgain, noise_low and psrr
benches with all four drawn blocks extracted with resistance, against the
specification's limits and the margins of signoff/pail.toml, and S11 and NF
over twenty mismatch samples at tt and ss_hot, the gain step over twenty at
ss_cold and ss_hot, and the high-gain band's flatness and least S21. Each block's own row is also
simulated with resistance in its own configuration. The table below gives
the worst of each block's row over tt, ss_hot and ff_cold from its
capacitance-only extraction (``signoff sim`` on a copy of its configuration
with ``parasitics = "c"``) and with resistance (``signoff run`` of its
configuration); the worst is at ss_hot for every block.

.. list-table::
   :header-rows: 1

   * - Cell
     - Row
     - c
     - rc
   * - pail_input
     - gain x to y1 at 900 MHz (at least 15.5 dB)
     - 18.90 dB
     - 18.69 dB
   * - pail_combiner
     - gain y1 to z at 900 MHz (at least 7.2 dB)
     - 7.73 dB
     - 7.73 dB
   * - pail_driver
     - gain z to rfout at 900 MHz (at least -7.5 dB)
     - -7.41 dB
     - -7.496 dB
   * - pail_bias
     - current from vddi (0.9 to 2.0 mA)
     - 1.168 mA
     - 1.147 mA

7. Sign-off
-----------

Each drawn block has its own configuration of kind analog, with the
corners tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C, wcs passives) and ff_cold
(1.32 V, -20 C, bcs passives), its LEF abstract, and one row on the block
alone, simulated from its extraction with resistance. The benches take the
supply through 1 nH and 0.1 ohm and drive power_down (and gain_low) from a
logic buffer. The input row measures the gain from x to y1 at 900 MHz with
x fed from 50 ohm through the 30 pF input DC block and the combiner as load.
The combiner row measures z over y1 at 900 MHz with the input stage driving
y1 and y2 and the driver as load. The driver row measures rfout over z at
900 MHz through the output DC block into 50 ohm, with the input stage and
the combiner driving z. The bias row reads the bias block's current from
vddi at the end of a 4 us transient, fed through pail_bypass. The results
of ``signoff run`` of each configuration are in section 6, each with the
verdict SIGNOFF PASS: zero DRC errors with the PDK's KLayout deck, an LVS
match, and size, pins and obstructions of the LEF.

The planted fault ``layout_finger`` leaves one two-finger unit of XMP2 out of
the pmos row. ``signoff run signoff/pail_input.toml`` builds it with ``make
layout``, and LVS fails. The faults of the combiner and the bias block
(header_gate, reference_width, startup_gate and vbg_switch) are patches
of their layout scripts, built with ``make layout`` and caught by
``signoff run signoff/pail.toml`` (datasheet, section 9).
