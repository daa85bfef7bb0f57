==========================================
mirror_n_1to1: NMOS 1:1 current mirror
==========================================

1 Design
========

mirror_n_1to1 is a 1:1 NMOS current mirror for bias currents of a few hundred
nanoamperes to a few microamperes. The reference and output sides are four
nfet_01v8 units each (W 2 um, L 4 um), so each side is W/L 8/4. The long
channel keeps the output resistance high and gives each side 32 um2 of gate
for matching.

The eight units sit in a 2 by 4 common-centroid core (ABBA over BAAB) with a
ring of sixteen dummy units, so the array is 4 rows by 6 columns of one drawn
unit. Dummies have drain, gate, source and body on VSS. The array is enclosed
in a closed substrate-tap guard ring on VSS, contacted along its whole length
and strapped on li1 and met1.

2 Pins
======

The pins are listed below in subcircuit order.

.. list-table::
   :header-rows: 1

   * - Pin
     - Metal
     - Description
   * - IN
     - met2, left edge
     - reference current in, drains and gates of the reference side
   * - OUT
     - met2, left edge
     - mirrored current out, drains of the output side
   * - VSS
     - met1, whole guard ring
     - sources, bodies, dummies and guard ring

3 Layout
========

Each unit is drawn in a pitch box of 5.0 um by 4.575 um, with its gate
vertical, one contact column on each side and a contacted poly head above the
channel. A channel of three met2 tracks (VSS, IN, OUT) runs above every row,
and each unit drops a via1 from its met1 stubs to its own nets' tracks. IN and
OUT leave through met1 trunks on the left of the array. The VSS tracks run out
to both sides of the guard ring.

The figures below come from `signoff run signoff/encoder.toml` on this
layout (items drc, lvs, pex and lef).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - size
     - 33.0 um by 20.17 um
   * - area
     - 665.61 um2
   * - wiring capacitance (extracted, C only)
     - 57.2 fF
   * - devices matched by LVS
     - 24 (8 active, 16 dummies)

The own checks (`make check`) place both group centroids at (17.065, 9.033) um
and find only dummies on the outer ring of the array.

4 DC Performance
================

The table below gives the bench benches/mirror_dc.sp as run by
`signoff run signoff/encoder.toml` on the extracted netlist, with 1 uA into IN
and OUT held at 0.9 V. The specification sets no limit on these rows, so they
are recorded as stretch rows and gate nothing.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - gain error (%)
     - 2.32
     - 2.16
     - 2.49
   * - input voltage (V)
     - 0.590
     - 0.608
     - 0.572
   * - output resistance (MOhm)
     - 13.67
     - 13.83
     - 13.52

The gain error is set by the drain voltages, which differ by 0.9 V less the
input voltage. At tt that is 0.31 V across 13.67 MOhm, or 22.7 nA at 1 uA,
which is 2.27 % by hand against 2.32 % simulated. A designer who needs a
smaller error must hold OUT near the input voltage (for example with a cascode).

5 Crossings
===========

The same bench was run once outside CI at the crossings, with
`signoff sim signoff/encoder.toml mirror_dc --corner ss --at temp=-40` and
`signoff sim signoff/encoder.toml mirror_dc --corner ff --at temp=85 --at vdd=1.62`,
on the extracted netlist. The mirror has no passive device, so the crossing of
passives against transistors does not apply to it. The results are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, -40 C, 1.8 V
     - ff, 85 C, 1.62 V
   * - gain error (%)
     - 2.20
     - 2.44
   * - input voltage (V)
     - 0.654
     - 0.535
   * - output resistance (MOhm)
     - 11.35
     - 15.51

6 Open Items
============

Mismatch of the mirror has not been simulated. The ACM sizing and the fitted
mismatch coefficients belong to the pending row todas:acm:fit.
