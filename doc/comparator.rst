=====================================================
comparator: Current Comparator of the Log Encoder
=====================================================

1 Design
========

The comparator decides when the falling timing node CT crosses the IIN pin,
whose voltage is Iin times R_REP. It is a block of six cells with output
offset storage, cancelled during each reset. Its layout is not drawn yet, so
it is netlisted from cells/comparator.py and judged on the schematic, while
each of its cells is drawn and passes DRC, LVS, extraction and LEF in the
sign-off. With its cells extracted the block does not decide after the
reset, because the wiring of comp_logic couples RST and SAP unequally onto
G3 and G3B.

The input pair is a PMOS pair that always decides with its gates near VSS.
Coupling capacitors shift the input level. C1 joins node X1 to gate G1, and
C2 joins IIN to gate G2. During the reset, X1 sits on IIN and both gates are
held at VSS. After the reset, X1 is switched to CT, so that G1 less G2
follows V(CT) less V(IIN) as it was at the end of the reset. The pair
therefore works over the whole input range of 5 mV to 1.4 V, although a
PMOS pair alone stops near 0.6 V. Its n-well is the node VW, which is VDD
through a two-pole filter of two 1 MOhm res_xhigh_po chains and two nfet
capacitors. VW is quiet and is never the tail or VDD itself. The
transmission gates of X1 keep their pfets in that well, so no VDD well
touches the 1 MOhm IIN node.

The first stage has long nfet diode loads, so its gain stays near 1.5 and
its outputs D1 and D1B never rail for any offset of the pair. A 100 nA
bleed into each side keeps the diode of the side that the pair turns off
biased, so it recovers quickly near the crossing. C3 and C3B carry D1 and
D1B to the two halves of the second stage, each an nfet on a 200 nA pfet
source. During the reset each half is zeroed by a switch from its gate to
its drain, so the offsets of the pair, the loads and the halves are stored
on C3 and C3B. The storage switches of the two halves are equal, so their
charge is common to both. A shorted dummy on the complementary phase takes
back most of it, and the third stage, an nfet pair on a starved tail,
compares the two halves. A pfet stage restores the full swing, and a
starved Schmitt trigger drives the OUT NOR. The restore pfet is cut from
VDD by a series pfet on EN while its output is clamped low, because the
third stage rests low during the reset. Without that switch the restore
pfet and the clamp drew about 36 uA for the whole 0.3 us pulse, about
1.1 uA of the block's mean supply current (transient of the encoder at
100 nA and tt, run outside the sign-off). OUT and the Schmitt's input
are held low during the reset and for about 130 ns after it, until the
stages have left their auto-zero state.

The phases are made inside the block from RSTB. The gate-zero switches are
closed for the first part of the reset and open before it ends, so the
first stage settles with their charge and the storage switches take it in.
The storage switches open on the RSTB rising edge, X1 then leaves IIN
before it joins CT, and OUT is enabled last. Every stage that a slow node
drives is starved on VBN or VBP.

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
   * - CT
     - timing node, the comparator's non-inverting input
   * - IIN
     - the input pin's voltage on R_REP
   * - RSTB
     - reset from rows_reset, low during the reset
   * - VBN
     - gate of the nfet bias, 100 nA a unit of W 0.42 um L 4 um
   * - VBP
     - gate of the pfet bias, 100 nA a unit of W 0.42 um L 4 um
   * - OUT
     - high once V(CT) has fallen below V(IIN), low from the next reset

3 Cells
=======

The block's instances are listed below. The input side is drawn outside the
deep n-well, and the load and logic inside it.

.. list-table::
   :header-rows: 1

   * - Instance
     - Cell
     - Contents
   * - well
     - comp_well
     - two chains of 8 res_xhigh_po segments (W 0.35 um, L 20 um) from VDD
       to VWM and VWM to VW, ABBA columns in a dummy ring
   * - caps
     - comp_caps
     - C1, C2, C3 and C3B, each 2 cap_mim_m3_1 units of 4 by 4 um, in
       rows mirrored about the middle
   * - input
     - comp_input
     - transmission gates of X1 (pfets in VW), gate-zero switches of
       W 0.42 um L 1 um, and the nfet capacitors of the filter
   * - pair
     - comp_pair
     - pfet pair, 2 units of W 2 um L 1 um a side, common centroid, well VW
   * - load
     - comp_load
     - nfet diodes, 2 units of W 0.42 um L 16 um a side, common centroid
   * - logic
     - comp_logic
     - 400 nA tail, bleeds, second and third stages, restore stage,
       Schmitt trigger, phase logic and the OUT NOR in device rows

4 Choice of the Offset Cancellation
===================================

Three ways were simulated. Scheme A stores no offset and sizes the pair by
area behind the same level shift. Scheme B1 stores the offset of the first
stage on one capacitor in front of a single-ended second stage. Scheme B2,
the block as built, stores it on two capacitors in front of the two halves
of the second stage. A and B1 were prototype netlists of a first study, run
with study/comparator/run_benches.sh on the schematic timing core at tt
(results in study/comparator/results.json). The B2 figures are the tt rows
of section 5, from the sign-off run on the extracted timing core. B2 draws
more current than the plan's 0.4 uA, mainly in its 400 nA tail, its bleeds
and its two second-stage halves, which the specification's 4 uA allows.
The figures that decided are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - A, by area
     - B1, one storage capacitor
     - B2, two storage capacitors
   * - offset sigma, 40 samples, 10 mV common mode (mV)
     - 12.6 from the 25 samples inside a window of -24 to +20 mV, the
       other 15 outside it
     - 3.4 from 39 samples, one tripped during the fall of CT
     - 0.68
   * - mean offset, same samples (mV)
     - -1.6
     - +3.6, growing with the time since the reset
     - -0.25 without mismatch
   * - load on CT, 0.1 to 1.0 V (fF)
     - 28 to 43
     - 4.2 to 6.5
     - 16 at most
   * - latency at 10 nA, tt (us)
     - 0.20
     - 0.38
     - 0.29
   * - latency at 1 uA, tt (us)
     - 0.16
     - 0.09
     - 0.17
   * - mean supply current (uA)
     - 0.40
     - 0.40
     - 1.11
   * - VW ripple under 100 mV VDD ripple (mV p-p)
     - 2.7
     - 1.2
     - 0.27

Scheme A cannot reach 0.8 mV. C1 in series with the pair's gate divides the
input, so the input-referred offset is about the pair's sigma times
(C1 + C_gate) / C1, and the load limit of 0.1 pF holds that above about
5 mV. Scheme B1 held the pair's offset, but the charge of its single
storage switch and the drift of its floating node both reached the input
undivided by any common-mode rejection. B2 turns both into common mode of
the two halves, which the third stage rejects. Input offset storage, with
the pair in unity feedback, was not simulated. A PMOS pair whose gates sit
near VSS cannot hold its drain, about 0.7 V, at its gate level without a
level shifter in the loop, and moving the gates up to the drain level takes
the tail out of saturation at ss.

B2 took four attempts, each run with benches/comparator_offset.sp on 40
fixed-seed samples and benches/comparator_trip.sp on the extracted timing
core. Without the dummy, the storage switches' charge moved the halves'
common mode by about 13 mV, which their gain turned into a step to near
VDD, and the latency at 10 nA reached 0.95 us. A dummy of 0.64 times the
switch's gate area overshot when the reset edge was 2 ns. Longer second- and
third-stage devices raised the gain but gave a sigma of 1.2 mV and a latency
of 0.79 us. The block as built keeps the short devices, storage switches of
W 0.42 um L 1.1 um and dummies of half their gate area.

5 Figures
=========

.. include:: comparator/dc.rst

The benches are benches/comparator_trip.sp (latency and range on the
timing core and rows_reset, bias currents from ideal sources into kit
diodes until the encoder's reference exists), benches/comparator_offset.sp
(IIN held at 10 mV, CT ramping through it at 0.5 mV/us after one reset from
rows_reset), benches/comparator_range.sp (IIN held at ten levels from 5 mV to 1.4 V, CT
ramping through each at 2 mV/us, so the trip points carry about 2 mV of
latency), benches/comparator_load.sp (CT falling at 1 V/us, load as the
current drawn over the slope) and benches/comparator_well.sp (100 mV p-p
20 MHz square ripple on VDD). tests/test_comparator.py runs the load
bench with a 100 fF and a 200 fF capacitor in the comparator's place and
holds both readings within 3 %.

The charge that the storage switches leave at the end of the reset is
resolved by ngspice only at a tight tolerance. At the default reltol of
1e-3 one sample's trip point in the offset bench was 0.4 mV off and the
range bench's trip points at ff were 0.34 mV off, against copies of the
decks at a reltol of 1e-6 and a 2 ns step, run by `signoff sim` on the same
corners and samples. The offset bench therefore
runs at a reltol of 1e-6 and the range bench at 1e-5. Neither prints a
latency, so both take a 20 ns step, whose trip points agree with the 2 ns
step within 3 uV. The trip bench keeps the default tolerance and its 2 ns
step, and each of its transients ends at least 0.9 us after the OUT edge
at ss.

6 Crossings
===========

The trip-point sweep was run once outside CI at ss and -40 C, at ss and
1.62 V, and at ff, 85 C and 1.62 V, on the schematic of the block. The
comparator decides at every level of the input range in all three cases.
The crossing of passives against transistors is left to the encoder's
transfer bench (todas:crossings:log_encoder).

.. include:: comparator/crossings.rst

7 Open Items
============

The items below are not met or not measured yet, and are listed in
signoff/pending.

* The layout of the block is not drawn, so every row above is judged on the
  schematic and the deep n-well round the load and logic is not drawn.
  With its cells extracted the block does not decide after the reset,
  because the wiring of comp_logic couples RST and SAP unequally onto G3
  and G3B.
* The sum of the six cells' areas is about 9,400 um2, against 3,500 um2 that
  the plan allots to the comparator with its bias and logic.
* The offset sigma of 0.68 mV from the sign-off's 40 samples has little
  margin. A draw of 40 other seeds of the same stages, before the clamp of
  the Schmitt's input was added, read 1.08 mV.
* The delay shift under supply ripple is measured on the encoder by its
  ripple bench (doc/log_encoder.rst).
* The common mode of the second stage's halves follows the charge left by
  the storage switches. It settles near 1 V at tt, but it is not bounded by
  a feedback, so the trip point depends on the dummy's match to the
  switches.

pair_p_input is no longer used by the encoder. It stays as an example of an
area-sized pair in its own well on the common source.
