===========================
Cell Descriptions for TODAS
===========================

1 Design
========

A cell is described once, in a Python file cells/NAME.py that defines one
object `CELL` of the class `todas.cell.Cell`. The name given to the Cell must
equal the file name without `.py`, so cells/NAME.py holds `Cell("NAME", ...)`.
From that file `python3 -m todas build` writes the GDS, the SPICE subcircuit,
the LEF abstract and the xschem symbol, each named after the cell.

A description holds the cell's pins, its isolation, its groups and the way
the groups are placed. A group is a number of identical drawn units on one
set of nets. Its unit is a MOS device (`Mos`), a res_xhigh_po segment
(`Res`) or a cap_mim_m3_1 unit (`Cap`). The groups are then placed either in
one matched array (`CELL.match`) with a ring of dummy units, or in device
rows (`CELL.row`). A resistor array and a MiM array may share one cell, in
which case the MiM array is drawn over the resistors. Every cell sits in a
substrate-tap guard ring on its supply pin.

The description is validated before anything is drawn. A refused
description prints one line `refused: CELL: FIELD: REASON` on the standard
error, writes no file of that cell and makes the build exit with status 2.
Section 4 lists every field with the values that are refused. A description
that passes validation but cannot be drawn ends in a line
`failed: FILE: REASON` and exit status 1. The other files named on the same
command line are built in either case.

2 Units
=======

A unit is written as its class with the device, width and length, for
example `Mos("nfet_01v8", w=2.0, l=4.0)`. Sizes are in um, must be numbers
on the 5 nm grid, and are the drawn width and length of one unit. Neither
side of a Cap is more than 20 times the other (capm.6). The three kinds of
unit are listed below.

.. list-table::
   :header-rows: 1

   * - Unit
     - Device
     - w
     - l
     - Terminals of a group
   * - `Mos`
     - nfet_01v8 or pfet_01v8
     - 0.42 or more
     - 0.55 or more
     - d, g, s, b
   * - `Res`
     - res_xhigh_po
     - 0.35, 0.69, 1.41, 2.85 or 5.73
     - 0.5 or more
     - p, n
   * - `Cap`
     - cap_mim_m3_1
     - 1.0 to 30.0
     - 1.0 to 30.0
     - top, bottom

The units of a MOS group are in parallel. The segments of a resistor group
are in series from its p net to its n net, and the units of a capacitor
group are in parallel from its top plate (capm, reached on met4) to its
bottom plate (met3). A pfet_01v8 unit sits in an n-well whose net is given
for its group in `Isolation(wells=...)`, and its body must be on that net.
An nfet_01v8 body must be on the substrate supply pin.

3 Worked Examples
=================

3.1 Mirror
----------

The NMOS mirror below has one reference side of two units and one output
side of four, so its output current is twice the input. The common-centroid
pattern places the six units so that the centroids of the two groups
coincide within half a pitch, and adds a ring of dummy units on VSS. Two
groups or more of a single unit each are refused, because two single units
are always a pitch apart.

.. example: mirror_n_1to2.py

.. code-block:: python

   # ============================================================================
   #  mirror_n_1to2.py    NMOS 1:2 common-centroid mirror in a guard ring
   # ============================================================================

   from todas.cell import Cell, Isolation, Mos

   UNIT = Mos("nfet_01v8", w=2.0, l=4.0)

   CELL = Cell("mirror_n_1to2", pins=["IN", "OUT", "VSS"],
               isolation=Isolation(guard_ring=True, supply="VSS"))
   CELL.group("ref", UNIT, count=2, d="IN", g="IN", s="VSS", b="VSS")
   CELL.group("out", UNIT, count=4, d="OUT", g="IN", s="VSS", b="VSS")
   CELL.match(["ref", "out"], pattern="common_centroid", dummies="ring")

A PMOS mirror is written the same way with pfet_01v8 units, the sources and
bodies on the well net, and every group named in `wells`.

3.2 Input Pair
--------------

The PMOS input pair below is drawn in its own n-well on the common source
TAIL. The interdigitated pattern takes two groups of one even count and
places their fingers in ABBA order, up to 16 fingers a row, so that every row
is its own mirror image. The dummy ring is added around the rows.

.. example: pair_p_small.py

.. code-block:: python

   # ============================================================================
   #  pair_p_small.py    PMOS input pair in its own n-well
   # ============================================================================

   from todas.cell import Cell, Isolation, Mos

   UNIT = Mos("pfet_01v8", w=2.0, l=2.0)

   CELL = Cell("pair_p_small", pins=["INP", "INN", "OUTP", "OUTN", "TAIL", "VSS"],
               isolation=Isolation(guard_ring=True, supply="VSS",
                                   wells={"inp": "TAIL", "inn": "TAIL"}))
   CELL.group("inp", UNIT, count=2, d="OUTP", g="INP", s="TAIL", b="TAIL")
   CELL.group("inn", UNIT, count=2, d="OUTN", g="INN", s="TAIL", b="TAIL")
   CELL.match(["inp", "inn"], pattern="interdigitated", dummies="ring")

3.3 Resistor Divider
--------------------

The divider below halves the voltage on IN at its tap MID. Each half is a
chain of four res_xhigh_po segments from its p net to its n net. Two
resistor groups of one even count stand in ABBA columns inside a ring of
dummy segments on VSS, so both halves share one centroid. The tap must be a
pin, so that it carries a label. An internal tap has no label, and the
centroid check would then read the two chains as one.

.. example: divider_half.py

.. code-block:: python

   # ============================================================================
   #  divider_half.py    Res_xhigh_po divider of two matched halves
   # ============================================================================

   from todas.cell import Cell, Isolation, Res

   SEGMENT = Res("res_xhigh_po", w=0.69, l=5.0)

   CELL = Cell("divider_half", pins=["IN", "MID", "VSS"],
               isolation=Isolation(guard_ring=True, supply="VSS"))
   CELL.group("upper", SEGMENT, count=4, p="IN", n="MID")
   CELL.group("lower", SEGMENT, count=4, p="MID", n="VSS")
   CELL.match(["upper", "lower"], pattern="common_centroid", dummies="ring")

3.4 MiM Array
-------------

The capacitor array below holds a 1:2 ratio of cap_mim_m3_1 units on two
top-plate nets with a common bottom plate on VSS. Every bottom plate on the
supply merges into one met3 sheet. A single capacitor group may be matched
alone, and then only takes its dummy ring.

.. example: mim_ratio.py

.. code-block:: python

   # ============================================================================
   #  mim_ratio.py    Cap_mim_m3_1 1:2 ratio in common centroid
   # ============================================================================

   from todas.cell import Cap, Cell, Isolation

   UNIT = Cap("cap_mim_m3_1", w=4.0, l=4.0)

   CELL = Cell("mim_ratio", pins=["CA", "CB", "VSS"],
               isolation=Isolation(guard_ring=True, supply="VSS"))
   CELL.group("ca", UNIT, count=2, top="CA", bottom="VSS")
   CELL.group("cb", UNIT, count=4, top="CB", bottom="VSS")
   CELL.match(["ca", "cb"], pattern="common_centroid", dummies="ring")

3.5 Explicit Pattern
--------------------

An explicit pattern draws the rows as written, top row first, one character
a unit. The legend maps each character to a group, or to `None` for a dummy.
No dummy ring is added to an explicit pattern, so the ring must be written
into the rows. The mirror below is the 1:1 mirror of ABBA over BAAB.

.. example: mirror_n_drawn.py

.. code-block:: python

   # ============================================================================
   #  mirror_n_drawn.py    NMOS 1:1 mirror in a written pattern
   # ============================================================================

   from todas.cell import Cell, Isolation, Mos

   UNIT = Mos("nfet_01v8", w=2.0, l=4.0)

   ROWS = ["DDDDDD",
           "DABBAD",
           "DBAABD",
           "DDDDDD"]

   CELL = Cell("mirror_n_drawn", pins=["IN", "OUT", "VSS"],
               isolation=Isolation(guard_ring=True, supply="VSS"))
   CELL.group("ref", UNIT, count=4, d="IN", g="IN", s="VSS", b="VSS")
   CELL.group("out", UNIT, count=4, d="OUT", g="IN", s="VSS", b="VSS")
   CELL.match(["ref", "out"], pattern="explicit", rows=ROWS,
              legend={"A": "ref", "B": "out", "D": None})

The same form serves resistor and capacitor arrays. A MiM array needs two
rows or more. An inner row of a MiM array joins at most two top-plate nets
and two bottom-plate nets, the rail of its dummies included, and an outer
row one of each.

3.6 Device Rows
---------------

Devices that are not matched are placed in device rows. Each row holds the
groups listed, left to right, each group as many units as its count, and
holds only nfet_01v8 or only pfet_01v8 units. Rows are drawn bottom up, the
nfet rows first and then the pfet rows gathered by well net, with tap rows
between them. Neighbour units of one width share their diffusion where the
nets allow. The inverter below is the smallest such cell.

.. example: inverter_rows.py

.. code-block:: python

   # ============================================================================
   #  inverter_rows.py    Inverter in two device rows
   # ============================================================================

   from todas.cell import Cell, Isolation, Mos

   NMOS = Mos("nfet_01v8", w=0.42, l=0.55)
   PMOS = Mos("pfet_01v8", w=0.84, l=0.55)

   CELL = Cell("inverter_rows", pins=["VDD", "VSS", "A", "Y"],
               isolation=Isolation(guard_ring=True, supply="VSS", wells={"mp": "VDD"}))
   CELL.group("mn", NMOS, count=1, d="Y", g="A", s="VSS", b="VSS")
   CELL.group("mp", PMOS, count=1, d="Y", g="A", s="VDD", b="VDD")
   CELL.row(["mn"])
   CELL.row(["mp"])

A cell of device rows holds no matched array, so the centroid check prints
an N/A line for it and only the ring check judges it.

4 Fields and Refusals
=====================

4.1 Cell and Isolation
----------------------

The fields of the cell and of its isolation are listed below with the values
that are refused. A refusal names the field as it appears in the second
column.

.. list-table::
   :header-rows: 1

   * - Field
     - Name in a refusal
     - Value
     - Refused when
   * - `Cell(name)`
     - `name`
     - a letter, then letters, digits or underscores, equal to the file name
       without `.py`
     - any other form, or a name that differs from the file name
   * - `Cell(pins)`
     - `pins`, `pin P`
     - a list of port names in subcircuit order
     - not a list, empty, a name that is empty or holds a space, a name
       listed twice, or a pin other than the supply that no terminal reaches
       (dangling)
   * - `Cell(isolation)`
     - `isolation`
     - an `Isolation`, by default the one below
     - anything else
   * - `Isolation(guard_ring)`
     - `isolation.guard_ring`
     - `True` (default)
     - anything else, because a cell without its guard ring is not drawn
       yet
   * - `Isolation(deep_nwell)`
     - (none)
     - `False` (default)
     - `True` is accepted, but the deep n-well is not drawn yet and the ring
       check fails such a cell (todas:primitive:deep_nwell)
   * - `Isolation(supply)`
     - `isolation.supply`
     - substrate pin, `"VSS"` (default)
     - not a pin
   * - `Isolation(well)`
     - `isolation.well`
     - net of the deep n-well, `"VDD"` (default)
     - not a pin, when `deep_nwell` is `True`
   * - `Isolation(wells)`
     - `isolation.wells`, `isolation.wells.GROUP`
     - pfet group name to n-well net
     - not a mapping, an empty or non-text net, a net that is not a pin or
       is the supply, an unknown group, a group of nfet or passive units, a
       pfet group left out, or two drawn n-wells of different nets closer
       than nwell.2a

4.2 Units and Groups
--------------------

A group is declared as `CELL.group(name, unit, count, TERMINAL=NET, ...)`.
Its fields are listed below.

.. list-table::
   :header-rows: 1

   * - Field
     - Name in a refusal
     - Value
     - Refused when
   * - `name`
     - `group NAME`
     - a letter, then letters, digits or underscores, also the prefix of
       the group's SPICE instances
     - any other form, defined twice, or placed in no match and no row, or
       in more than one
   * - `unit`
     - `group NAME.unit`
     - a `Mos`, `Res` or `Cap`
     - anything else
   * - `unit.device`
     - `group NAME.unit.device`
     - the device of section 2
     - not one of nfet_01v8, pfet_01v8, res_xhigh_po and cap_mim_m3_1, or
       not of the unit's kind
   * - `unit.w`, `unit.l`
     - `group NAME.unit.w`, `group NAME.unit.l`
     - sizes of section 2
     - not a number, zero or negative, off the 5 nm grid, below the least
       size, a resistor width that the kit does not model, a capacitor side
       over 30 um or a capacitor longer than capm.6 allows (20 to 1)
   * - `count`
     - `group NAME.count`
     - number of units
     - not a whole number of 1 or more
   * - `d`, `g`, `s`, `b`
     - `group NAME.d` and so on
     - nets of a MOS group
     - missing, empty or holding a space, an unknown terminal, an nfet body
       off the supply, or a pfet body off its well net
   * - `p`, `n`
     - `group NAME.p`, `group NAME.n`
     - nets of a resistor group
     - missing, empty or holding a space, an unknown terminal, or both on one
       net
   * - `top`, `bottom`
     - `group NAME.top`, `group NAME.bottom`
     - nets of a capacitor group
     - missing, empty or holding a space, an unknown terminal, or both on one
       net

A net that is not a pin must be reached by two terminals or more, or the
description is refused as `net NET` (dangling).

4.3 Matches and Rows
--------------------

A matched array is declared as `CELL.match(groups, pattern, dummies, rows,
legend)` and a device row as `CELL.row(groups)`. Their fields are listed
below.

.. list-table::
   :header-rows: 1

   * - Field
     - Name in a refusal
     - Value
     - Refused when
   * - `match(groups)`
     - `match[I].groups`
     - names of the matched groups
     - an unknown group, fewer than two groups (one capacitor group is
       allowed), groups of different units, or pfet groups in different
       wells
   * - `match(pattern)`
     - `match[I].pattern`
     - `"common_centroid"` (default), `"interdigitated"` or `"explicit"`
     - any other pattern
   * - common centroid
     - `match`
     - counts of any size
     - two groups or more of one unit each
   * - interdigitated
     - `match[I].groups`, `match`
     - two groups of one even count
     - other counts
   * - `match(dummies)`
     - `match[I].dummies`
     - `"ring"` (default)
     - any other style
   * - `match(rows)`
     - `match[I].rows`
     - a list of strings, top row first, one character a unit
     - given with another pattern, missing with an explicit pattern, not a
       list of strings or lists, rows of different lengths, a character not
       in the legend, or a group that appears other than its count of times
   * - `match(legend)`
     - `match[I].legend`
     - a mapping of character to group name, `None` for a dummy
     - not a mapping, missing with an explicit pattern, or a group not in
       `groups`
   * - MiM rows
     - `match`
     - two rows or more
     - one row, or a row that joins more than two top-plate or bottom-plate
       nets (one at an edge row)
   * - `row(groups)`
     - `rows[I]`
     - names of the groups, left to right
     - empty, an unknown group, a passive group, nfet and pfet groups
       together, or pfet groups of different wells
   * - matches and rows together
     - `rows`
     - either kind
     - a cell that holds both
   * - arrays of a cell
     - `matches`
     - one matched array, or one resistor array and one MiM array
     - no match and no row, or any other set of arrays

A unit of a device row whose diffusion reaches farther than 15 um from the
nearest tap row (LU.2, LU.3) is refused as `group NAME.unit.w`.

When a cell holds a resistor array and a MiM array, the MiM array is drawn
over the resistors. Every MiM bottom plate must then be on the supply, or
the description is refused as `match`. Every top-plate net must be a pin
that a resistor group also reaches, or the build fails.

A mirror array draws no tap rows inside it, so an array whose diffusion lies
more than 15 um from its ring breaks the latch-up rules and is not refused
yet (todas:primitive:mirror_array). Such an array must be kept small.

5 Adding a Cell
===============

A new cell is added in the steps below.

1. Write cells/NAME.py, with NAME the Cell's name. `make` then builds it
   together with every other description under cells/ into build/gds,
   build/spice, build/lef and build/sym. One cell is built alone with
   `python3 -m todas build cells/NAME.py`.
2. Run `make check`, which runs the own checks of doc/checks.rst on every
   built cell and must end without a FAIL line.
3. Run `make commit-views`, which copies the built SPICE, LEF and symbol
   views into views/. The sign-off compares the committed views with the
   built ones, so the new views are committed with the description.
4. Add NAME to the list `cells` of the `[library]` table in
   signoff/encoder.toml. The layout, schematic and LEF paths are patterns of
   `{cell}` and need no change.
5. Write a bench benches/BENCH.sp, a plain ngspice deck whose first line
   is its title. It instantiates the cell by name with its ports in the
   order of `pins`, feeds it from `{vdd}` and prints every figure as
   `name = number`. signoff supplies the models, the corner and the
   extracted cell.
6. Add a `[[bench]]` entry with the bench's name and deck, and a `[[spec]]`
   row for each printed figure to signoff/encoder.toml, as in the table
   below. `signoff validate signoff/encoder.toml` reads the file and runs
   nothing, and `signoff sim signoff/encoder.toml BENCH` runs one bench
   while designing.

The keys of a `[[spec]]` row of a cell's own bench are listed below.

.. list-table::
   :header-rows: 1

   * - Key
     - Value
   * - `name`
     - name of the row
   * - `figure`
     - `BENCH.FIGURE`, a figure that the bench prints
   * - `cell`
     - NAME, the cell that the bench must hold
   * - `stretch`
     - `true` where the specification sets no limit, so the row is
       printed and gates nothing
   * - `min`, `max`
     - limits, in the unit that the bench prints
   * - `samples`, `statistic`, `corners`, `reason`
     - a mismatch row, for example 40 fixed-seed samples and their sigma at
       tt only, with the reason
   * - `unit`, `about`
     - words for the table

`signoff help spec` and `signoff help drawn` give every key. The limits of
the specification stay in signoff/encoder.limits.toml, which is locked and
never edited here.

6 Blocks
========

A block is a netlist of instances of cells and of other blocks. It is
described in cells/NAME.py like a cell, but the file defines `BLOCK`, an
object of the class `todas.block.Block`, named as its file. The build writes
its SPICE subcircuit and its symbol. Its layout is not drawn yet, so
`make check` skips it and its rows in the sign-off are judged on the
schematic.

The project's blocks are comparator, bias_ref and log_encoder, which holds
the other two with timing_core and rows_reset. The block below folds the
PMOS bias mirror into the NMOS mirror. Each
instance names the cell that it places, its floorplan row (0 at the bottom)
and the block net on every pin of the cell.

.. code-block:: python

   from todas.block import Block, Isolation, cell

   BLOCK = Block("mirror_chain", pins=["VDD", "VSS", "IREF", "OUT1", "OUT2"],
                 isolation=Isolation(guard_ring=True, supply="VSS"))
   BLOCK.instance("source", cell("mirror_p_bias"), row=1,
                  VDD="VDD", IN="IREF", OUT1="FOLD", OUT2="OUT2", VSS="VSS")
   BLOCK.instance("sink", cell("mirror_n_1to1"), row=0, VSS="VSS", OUT="OUT1", IN="FOLD")

`cell(NAME)` loads cells/NAME.py and `block(NAME)` a block description from
the same folder. `BLOCK.deep_nwell(["sink"], well="VDD")` names instances
that a deep n-well region on the net VDD will hold when blocks are drawn.
The netlist is a subcircuit of X lines, one an instance, after the
subcircuits of every cell and block that it holds. The refusals are listed
below.

.. list-table::
   :header-rows: 1

   * - Field
     - Refused
   * - `name`, instance names
     - not a letter followed by letters, digits or underscores, two
       instances of one name, or a block named apart from its file
   * - `pins`
     - not a list, empty, a pin listed twice, or a pin other than the
       supply and a deep n-well's net that no instance pin reaches
   * - instance cell
     - not a Cell or Block, an unknown cell, or the block itself, directly
       or through another block
   * - instance nets
     - a pin of the cell left unconnected, a net given for no pin of the
       cell, a net that reaches only one pin, or a net name holding a space
   * - instance row
     - not a whole number from 0
   * - `deep_nwell`
     - no instance, an unknown instance, an instance in two regions, or a
       well net that is no pin or is the substrate pin
