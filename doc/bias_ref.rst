=========================================================
bias_ref: Self-Biased Current Reference of the Encoder
=========================================================

1 Design
========

bias_ref sets every bias current of the log encoder. It is a beta multiplier
in which a 1:4 nfet pair of W 0.42 um L 4 um units compares its two
gate-source voltages across a resistor of about 600 kOhm under the wide
side, and a 1:1 pfet mirror forces equal currents into both sides. The
difference of the gate-source voltages, about 60 mV, sets about 100 nA in
each branch at tt. The diode n1 gives VBN and the diode p2 gives VBP, each
one W 0.42 um L 4 um unit at that current, which is the unit that every
bias device of the comparator and of rows_reset repeats. The reference
replaces the ideal 100 nA sources of the comparator's own benches.

The start-up circuit is DC-defined and needs no capacitive kick, so it
works on a slow supply ramp as well as a fast one. While VBN is low, six
W 0.42 um L 4 um pfets in series with their gates on VBN pull the node SU
high, and the starter nfet st pulls VBP down, which starts both branches.
Once VBN has risen, two copies of n1 pull SU below the starter's threshold.
The pull-up then carries about 40 nA at tt, which is the price of a start-up
that no ramp can miss. The starter's source is the tap NM of the resistor,
because the tiler labels only pins and the tap between the resistor's two
groups must therefore be a pin. The starter is off in operation, so no
current joins the resistor there.

VBN is held to VSS and VBP to VDD by two MOS capacitors of W 3 um L 2 um, so
that the bias lines follow their own rails at ripple frequencies.

The reference is a block of two cells, bias_core (the devices in rows) and
bias_res (four res_xhigh_po segments of W 0.35 um L 21 um in ABBA columns
with a dummy ring). Both cells are drawn by the tiler and pass DRC, LVS,
extraction and LEF in the sign-off. The block itself is netlisted from
cells/bias_ref.py and is judged on its schematic until the encoder is laid
out. bias_core is marked for the deep n-well of the block.

2 Pins
======

The pins are listed below in subcircuit order.

.. list-table::
   :header-rows: 1

   * - Pin
     - Description
   * - VDD
     - 1.8 V supply
   * - VSS
     - ground and substrate
   * - VBN
     - gate line of the nfet bias devices, one W 0.42 um L 4 um diode at the
       reference current
   * - VBP
     - gate line of the pfet bias devices, one W 0.42 um L 4 um diode at the
       reference current

3 Devices
=========

The devices of bias_core are listed below.

.. list-table::
   :header-rows: 1

   * - Group
     - Device
     - Units
     - Function
   * - n1
     - nfet W 0.42 um L 4 um
     - 1
     - diode, VBN
   * - n2
     - nfet W 0.42 um L 4 um
     - 4
     - wide side, source on the resistor
   * - p1, p2
     - pfet W 0.42 um L 4 um
     - 1 each
     - mirror, p2 is the diode VBP
   * - up0 to up5
     - pfet W 0.42 um L 4 um
     - 6 in series
     - start-up pull-up of SU
   * - sd
     - nfet W 0.42 um L 4 um
     - 2
     - start-up pull-down of SU
   * - st
     - nfet W 0.42 um L 1 um
     - 1
     - starter, VBP to NM
   * - cn, cp
     - nfet and pfet W 3 um L 2 um
     - 1 each
     - bias line capacitors

A single pfet of L 20 um for the pull-up falls in a model bin whose ss
parameters ngspice rejects (Pclm negative), so the pull-up is a series
stack of L 4 um units.

4 Figures
=========

The bench benches/bias_ref.sp ramps VDD from discharged nodes in 1 us and
reads the drain current of a W 0.42 um L 4 um nfet on VBN with its drain at
VDD and of a pfet on VBP with its drain at VSS. The nfet copy reads about
10 % high against the reference diode because of its drain voltage. The
start-up time runs from the start of the ramp to 90 % of the final current.
The reference at ss and -40 C (79 nA) and at ff and 85 C (148 nA) spans
0.8 to 1.5 times its typical value. The resistor's temperature coefficient is
not applied by ngspice (section 4 of the log encoder's datasheet), so the
rise with temperature is that of the nfet pair alone.

.. include:: bias_ref/dc.rst

5 Crossings
===========

The same bench was run once outside CI at ss and -40 C and at ff, 85 C and
1.62 V, on the schematic of the block.

.. include:: bias_ref/crossings.rst

6 Open Items
============

The layout of the block, with its deep n-well, is not drawn yet
(todas:primitive:deep_nwell). Its supply current at tt, with start-up,
stays inside the plan's budget of 0.3 uA for the reference.
