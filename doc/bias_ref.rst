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
each branch at tt. The diode n1 gives VBN and the diode p2 gives VBP. Each
device of the multiplier is four W 0.42 um L 4 um units, two in parallel
over two in series, so it has the W/L of one unit, which is the unit that
every bias device of the comparator and of rows_reset repeats, at four
times its gate area. The reference replaces the ideal 100 nA sources of
the comparator's own benches.

The mismatch of the two pairs sets the spread of the reference current.
In weak inversion a threshold difference dV of either pair moves the
current by dV / (n phi_t ln 4), where n phi_t ln 4 is 52 mV with the
fitted n of 1.46 (doc/acm.rst). With single units (sigma of V_T of 4.0 mV
for the nfet and 6.3 mV for the pfet from A_VT of 5.2 and 8.2 mV um) the
nfet pair gives 4.5 mV and the pfet mirror 9.0 mV, so the current spreads
by 19 % (one sigma) by hand. The delay sigma study of the encoder read
16.4 % from its 40 samples, and that spread, through the reset width and
the comparator's latency, was most of the encoder's delay sigma at 100 nA
(section 8 of the log encoder's datasheet). Four units a device halve
each term, to 9.6 % by hand and 7.1 % in the study's samples.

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
   * - n1, n1s
     - nfet W 0.42 um L 4 um
     - 2 over 2
     - diode, VBN, middle node N1M
   * - n2, n2s
     - nfet W 0.42 um L 4 um
     - 8 over 8
     - wide side (four devices), source on the resistor, middle node N2M
   * - p1, p1s, p2, p2s
     - pfet W 0.42 um L 4 um
     - 2 over 2 each
     - mirror, p2 is the diode VBP, middle nodes P1M and P2M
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
stack of L 4 um units. The wide side's four devices share one middle node,
which is the same circuit as four separate stacks when the units match.

The four-unit devices grew bias_core from 44.8 by 20.5 um (917 um2) to
42.6 by 33.5 um (1,424 um2), in five device rows. With bias_res the
reference now takes 2,015 um2 of drawn cells (bias_res 591 um2) against the plan's
1,500 um2 target for it.

4 Figures
=========

The bench benches/bias_ref.sp ramps VDD from discharged nodes in 1 us and
reads the drain current of a W 0.42 um L 4 um nfet on VBN with its drain at
VDD and of a pfet on VBP with its drain at VSS. The nfet copy reads about
18 % high against the reference diode's 103 nA at tt (study run of the
log encoder's datasheet, section 8): about half of that comes from its
drain voltage and half from the four-unit diode, whose stacked units need
a higher gate voltage than one unit for the same current. The start-up
time runs from the start of the ramp to 90 % of the final current. The
copy at ss and -40 C (87.8 nA) and at ff, 85 C and 1.62 V (164.8 nA)
spans 0.72 to 1.35 times its typical value. The resistor's temperature coefficient is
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
stays inside the plan's budget of 0.3 uA for the reference. Its drawn
cells exceed the plan's area target for the reference by about 510 um2
(todas:encoder:bias_area).
