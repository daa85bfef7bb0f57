=====================
Own Geometric Checks
=====================

1 Design
========

Two checks of the project read the GDS of a cell together with its
description and judge what no DRC, LVS or extraction run can show: that every
matched array is common-centroid with a full dummy ring, and that the cell
sits in a closed, contacted substrate-tap ring on its supply. Both read the
drawn shapes, never the tiler's intentions. Both fail on a missing, empty or
unreadable GDS, and on a GDS without the described cell or with that cell
empty.

They are run for every cell by `make check`, or for one cell as
`python3 -m todas.checks {centroid|rings|all} cells/NAME.py build/gds/NAME.gds`,
which exits non-zero on any failure. Each check prints one verdict line with
its findings below it, as listed in the table below.

.. list-table::
   :header-rows: 1

   * - Line
     - Meaning
   * - `PASS CHECK CELL`
     - the check ran and every rule holds
   * - `FAIL CHECK CELL`
     - the check ran and a rule is broken
   * - `fail: TEXT`, indented
     - one broken rule, with its place in um
   * - `note: TEXT`, indented
     - a measured figure, such as a centroid or a pitch
   * - `N/A  centroid CELL: REASON`
     - `all` on a cell without a matched array
   * - `FAIL NAME: cannot run: REASON`
     - an input or a check that cannot be used

A cell made of device rows holds no matched array. `python3 -m todas.checks
all` then prints the N/A line for the centroid check with that reason and
runs the ring check alone. Asked for by name, the centroid check fails on
such a cell.

The command reads the description and the GDS once, before any check runs.
An input it cannot use ends the run with exactly one line of the form
`FAIL NAME: cannot run: REASON` and exit status 1, where NAME is the check
named on the command line (`centroid`, `rings`, `all` or the unknown name).
A missing or extra argument gives NAME `checks`. The inputs refused in this
way are listed below.

* a missing or garbled description file
* a description that raises, exits, defines no cell or is refused by its
  validation
* a missing, empty or unreadable GDS, or one without the described cell
* an unknown check name, a missing argument or an extra one

A check that raises while it runs is reported with a line of the same form
under its own name, and the checks after it still run.

2 Centroid Check
================

Every matched array of the description is judged on its own, so a cell with
a resistor array and a MiM array over it is judged twice. A cell whose
description holds no matched array fails.

The layout is flattened and every MOS gate is extracted with klayout.db,
together with its drain, gate and source nets. Nets are named by the text
labels on li1 to met5, so a drain labelled only on met4 still carries its
name. A net without a label keeps KLayout's own name and matches no group. A
device whose drain, gate and source are all on the array's rail is a dummy.
The rail is the substrate supply pin for an nfet array and the array's well
net for a pfet array, whose dummies must also have their body on it. Every
other device is assigned to the group of the match whose gate net and pair
of drain and source nets it carries. Drain and source are not told apart,
because the drawn unit is symmetric. Two groups of one match with the same
three nets cannot be told apart, and the check cannot run.

Resistor and MiM arrays are read by their own extraction, with the same
labels on li1 to met5. A res_xhigh_po segment is its body (poly under the
resistor-body marker, urpm, psdm and npc, and not under rpm), weighed by its
body area. The poly beyond the body is its two heads, and a body without
exactly two heads has an open net at each end. A cap_mim_m3_1 unit is its
capm shape, weighed by its plate area. Its top plate is the capm, joined to
met4 by the via3 on it, and its bottom plate is the met3 under it. A via3 on
a capm joins met4 to that top plate and not to the met3 below, so a MiM
array drawn over resistors keeps its plates apart in both extractions.

A MiM unit belongs to the group whose top and bottom nets its plates carry,
and is a dummy when both plates are on the rail. A resistor segment is a
dummy when both heads are on the substrate supply. The segments of a
resistor group are found by walking its chain, by the rules below.

* The walk starts at the group's p net, or at its n net when p is the
  substrate supply, and moves from head to head through the segments.
* It passes through every node where exactly two segments meet, labelled or
  not, so a labelled internal node (a divider tap that is no pin of the
  cell) does not end the chain.
* It ends at the group's other net, and every segment on the way belongs to
  the group.
* A chain that forks, breaks or loops is refused, and so is one that reaches
  a pin of the cell or an end of any resistor group before the group's other
  net. The segments of a refused chain belong to no group.
* Two resistor groups of one match on the same pair of nets cannot be told
  apart, and the check cannot run.

The rules for every array are listed below.

.. list-table::
   :header-rows: 1

   * - Rule
     - Value
   * - devices in each group
     - exactly the described count
   * - centroid of a group
     - device centroids weighted by gate, body or plate area
   * - distance of any two group centroids, on each axis
     - 0.5 pitch or less, measured with that axis's pitch
   * - pitch
     - least offset on that axis from a matched device to any other device,
       dummies included, among offsets that run mainly along that axis
   * - neighbours of a matched device, diagonals included
     - a matched device or a dummy within a quarter pitch of each position
   * - a device in a neighbour position
     - must be a dummy or a matched device

A matched device with an empty neighbour position sits on the outer ring of
the array and fails. Because dummies count for the pitch, matched units with
dummies between them are judged with the unit pitch and not a multiple of it.
A device farther away than a matched unit's own neighbours does not change
the pitch, and neither does a dummy moved sideways in the next row. A single
row or column with nothing beside it has no pitch across it, and every
matched device in it fails the neighbour rule. A device that is in no group
and outside the dummy ring is listed in a note and not judged.

3 Ring Check
============

The ring check judges the ring from the cell's own shapes. The p-tap is the
cell's own tap and psdm together, less the nwell and dnwell of the whole
hierarchy, with the wells of every subcell transformed into the cell. A
p-tap drawn inside a well of the cell or of a subcell therefore never counts
as a substrate tap. The n-tap ring of a pfet array carries nsdm and is not
judged by this check. Shapes that touch only at a corner are not joined.

The hole of the ring must hold every device of the cell. These are every
MOS gate (diff under poly), every res_xhigh_po body (poly under the
resistor-body marker) and every cap_mim_m3_1 plate (capm) of the cell and
its subcells, and the box of every subcell. A subcell without shapes has no
box and is left out, and one that holds only text is judged by its point.

The rules are listed below.

.. list-table::
   :header-rows: 1

   * - Rule
     - Value
   * - p-tap pieces
     - exactly one, with exactly one hole
   * - p-tap width
     - 0.15 um or more (difftap.1)
   * - MOS gates, resistor bodies, capm plates and subcell boxes
     - inside the hole
   * - stretch of ring without a licon
     - 1.0 um or less, edge to edge in a straight line, across the whole ring
       width
   * - net of the ring through its own shapes (tap to met5)
     - the supply pin

Because a stretch is measured in a straight line, the path along the ring's
centre line round a corner may be up to about 1.4 um between contacts. An
uncontacted finger of p-tap hanging off the ring does not cut the loop and is
not judged here. Magic's full DRC requires every tap to be contacted.

The deep n-well part is not built yet, so a cell whose description asks for a
deep n-well fails. When it is built, it must take the devices of subcells as
well, transformed to the parent's coordinates, require dnwell under each
isolated device, require the nwell ring over the dnwell edge and a closed
n-tap loop on the well supply, and fail when the isolated group is empty
(pending row todas:check:rings).

4 Pair Wiring Measurement
=========================

todas.checks.wiring measures from the GDS whether the two sides of an
interdigitated pair see mirror-image metal. Each drain track must have the
same length as the other and the same neighbours at the same gaps within
1.0 um, with above and below swapped. It is run by tests/test_pair.py on the
pair cases and is not part of `make check`, because it has nothing to judge on
a cell without a pair. It does not see the drain junctions, which in ABBA
order differ between the two sides (todas:case:pair_drain_junctions).

5 Left to Other Checks
======================

A short inside a subcell is not judged by these checks. LVS in
`signoff run` compares the extracted netlist with the schematic and finds it.
A second top cell in the file lies outside the judged cell. Source and drain
swapped inside a matched group are not told apart, because the drawn unit is
symmetric. A second, concentric tap ring fails the one-loop rule, although a
designer may draw one on purpose.
