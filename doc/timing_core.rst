================================================
timing_core: R_T, R_REP and C_T of the encoder
================================================

1 Design
========

timing_core holds the passives that set the encoder's delay. C_T is charged
to VDD during reset and then discharges through R_T to VSS, so its voltage
falls with the time constant R_T C_T. The input current flows through R_REP,
a replica of R_T, so the comparator can compare the two resistor voltages.
R_T and R_REP are 1.0 MOhm each and C_T is 1.17 pF drawn.

Each resistor is a chain of 16 res_xhigh_po segments of W 0.69 um and
L 19.815 um in series. The 32 segments stand in two rows of ABBA columns
(ABBAABBAABBAABBA) inside a ring of dummy segments on VSS, so the two chains
share one centroid and see the same surroundings. C_T is 34 cap_mim_m3_1
units of 4.0 um by 4.0 um in parallel, in two rows of 17 with a ring of dummy
units on VSS. The MiM array is drawn over the resistor array, turned a
quarter so that its rows run along the resistor columns, with its met3 bottom
plates on VSS as one sheet between the resistors and the top plates of C_T.
Every capm lies inside the resistor array's footprint, and both arrays sit in
one substrate guard ring.

2 Pins
======

The pins are listed below in subcircuit order.

.. list-table::
   :header-rows: 1

   * - Pin
     - Metal
     - Description
   * - CT
     - met2, left edge
     - C_T top plate and the top of R_T
   * - IIN
     - met2, left edge
     - the top of R_REP, where the input current enters
   * - VSS
     - met1, whole guard ring
     - bottom of both resistors, C_T bottom plate, dummies and guard ring

3 Layout
========

The cell is 24.715 um by 100.265 um (2478 um2), against the 5,500 um2 that
the area budget of the plan allots to the resistor array with the MiM array
over it. The segments stand at a pitch of 1.17 um. The CT top plate of the
MiM array joins R_T's CT pin through a met3 strap left of the resistor array,
outside both arrays, and the MiM's VSS sheet reaches the guard ring above the
resistor array, so no met3 or met4 of another net crosses the MiM array. The
own checks (`make check`) place the centroids of R_T and R_REP at
(13.100, 50.325) um, find only dummies on both outer rings, and pass the
guard ring.

4 Performance
=============

The bench benches/timing_tau.sp holds CT at VDD through an ideal switch and
IIN at 1.0 V. R_T and R_REP are read from the currents of the operating
point while CT is held. A transient with a 10 ns step then opens the switch
at 0.1 us, and the time constant runs from the release to 1/e of the held
voltage. The CT node capacitance is the time constant over R_T.
signoff runs the bench on the extracted netlist at tt, ss and ff, and the
R_T to R_REP mismatch from 40 fixed-seed samples at tt. The specification
sets no limit on these rows.

.. include:: timing_core/dc.rst

5 Hand Figures
==============

The hand figures below are set beside the sign-off figures of the run in
section 4. They use the kit's model of res_xhigh_po (2000 ohm per
square, 0.0592 um off the length, 0.056 um off the width, a head of
188.2/(w_eff + 1.41) ohm at each end) and of cap_mim_m3_1 (2 fF/um2 over
each side plus 0.15 um), with its mismatch coefficients.

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand
     - Calculation
     - Sign-off, tt
   * - R_T and R_REP (MOhm)
     - 1.0001
     - 16 x (2000 x 19.756 / 0.634 + 2 x 92.1) ohm
     - 0.9996 and 0.9998
   * - C_T (pF)
     - 1.171
     - 34 x 2 fF/um2 x 4.15 um x 4.15 um
     - 
   * - R_T C_T (us)
     - 1.171
     - without the node's parasitics
     - 1.299
   * - CT node capacitance (pF)
     - 1.171 plus parasitics
     - C_T alone
     - 1.299
   * - R_T over R_REP sigma (%)
     - 0.444
     - sqrt(2) x 4.64 % / sqrt(0.69 x 19.815 um2) / sqrt(16)
     - 0.500 (40 samples)

The CT node carries 0.13 pF besides C_T in the extracted netlist: the
wiring and plate edges of the MiM array (a Magic extraction of the cell
alone gives 101 fF from CT to VSS) and the resistor chain's own capacitance
to the substrate. The plan allows 0.1 pF for every parasitic of the node,
with the comparator gate and the reset switch still to come, so the node is
over its budget already. This is listed as todas:case:ct_parasitics; the
input pair's capacitance (doc/pair_p_input.rst) adds to the same node.

Over the corners the time constant runs from 0.95 us at ff to 1.72 us at ss,
after C_T was raised from 32 to 34 units to hold the encoder's span at ff
(doc/log_encoder.rst, section 6). The plan's corner table takes 0.95 us and
1.71 us on the extracted node. At ss the resistors read 1.15 MOhm, so I0 is
1.57 uA, and the 10 nA delay becomes about 0.26 us of reset,
1.72 us x ln(157) = 8.69 us of discharge and up to 0.4 us of latency,
9.35 us in all, inside the 10 us period with 0.65 us of margin.

6 Crossings
===========

The same bench was run once outside CI at the crossings, on the extracted
netlist, by `make datasheets`. The cell holds passives only, so the crossing
of passives against transistors is not a case of this cell; it belongs to the
encoder's shortest bench.

.. include:: timing_core/crossings.rst

The crossings read the same resistances as ss and ff at 27 C. In ngspice 45
the kit's res_xhigh_po body is a resistor whose value is an expression, and
its model's temperature coefficients (tc1 of -2.47e-3 per kelvin at 2000 ohm
per square) are not applied to it: one segment reads 62.49 kOhm at -40 C,
27 C and 85 C alike. The temperature cases of the plan's corner table, which
rest on that coefficient, can therefore not be shown by simulation with these
models. This is listed as todas:case:xhigh_tempco.

7 Open Items
============

The CT node is over its parasitic budget (todas:case:ct_parasitics), and the
resistors show no temperature coefficient in simulation
(todas:case:xhigh_tempco).
