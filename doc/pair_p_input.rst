=============================================
pair_p_input: PMOS comparator input pair
=============================================

1 Design
========

pair_p_input is the input pair of the encoder's current comparator, which
compares the voltages of R_T and R_REP down to about 10 mV. A PMOS pair takes
that low common mode with its sources near 0.95 V. Each side is four
pfet_01v8 fingers of W 4 um and L 8 um, 128 um2 a side, sized by area for an
input offset sigma of 0.8 mV or less. The pair sits in its own n-well tied to
its common source TAIL, so the body effect is nil and no VDD well lies under
it.

The eight fingers sit in one row in ABBA order (ABBAABBA), with end dummies
and dummy rows from the dummy ring, all on TAIL. The sources on TAIL between
the fingers are shared. The channel above the row carries the tracks in the
order INP gate, OUTP drain, TAIL, OUTN drain, INN gate, so both halves see
the same wiring, and both trunks and pins have one length.

2 Pins
======

The pins are listed below in subcircuit order.

.. list-table::
   :header-rows: 1

   * - Pin
     - Metal
     - Description
   * - INP
     - met2, below the array
     - gate of the INP fingers
   * - INN
     - met2, below the array
     - gate of the INN fingers
   * - OUTP
     - met2, below the array
     - drain of the INP fingers
   * - OUTN
     - met2, below the array
     - drain of the INN fingers
   * - TAIL
     - met1, whole n-tap ring
     - common source, n-well and dummies
   * - VSS
     - met1, whole guard ring
     - substrate guard ring

3 Layout
========

The cell is 90.28 um by 28.79 um (2599.16 um2). The array is 3 rows by
10 columns at a step of 8.28 um and 7.61 um. The own checks (`make check`)
place both centroids at (46.305, 14.150) um and find only dummies on the
outer ring. The active gate area of 256 um2 is 9.8 % of the cell's area, and
36.9 % with the dummies.

In ABBA order the outer group owns both drains at the row ends, so the drain
junction of OUTP is 3.40 um2 against 2.24 um2 for OUTN in a Magic
extraction. The wiring is mirrored but the junctions are not. This is listed
as todas:case:pair_drain_junctions.

4 Performance
=============

The bench benches/pair_offset.sp feeds TAIL with 100 nA from VDD, holds both
drains at VSS and sets the inputs about a common mode of 10 mV. The offset is
the differential input that balances the two drain currents, found on a DC
sweep. The input capacitance is the current into INP for a differential input
at 1 MHz. signoff runs the bench on the extracted netlist at tt, ss and ff,
and the offset sigma from 40 fixed-seed mismatch samples at tt. The
specification sets no limit on these rows.

.. include:: pair_p_input/dc.rst

5 Hand Figures
==============

The hand figures are compared below with the sign-off figures of the run in
section 4. Each side
carries 50 nA at a W/L of 16/8, so with I_SH of 110.0 nA and n of 1.957 from
the L 8 um fit at tt it runs at i_F 0.23, where equation 2.10 gives g_m/I_D
of 18.8 per volt. The oxide capacitance is 8.16 fF/um2 (t_ox 4.23 nm).

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand
     - Coefficient or model
     - Sign-off
   * - offset sigma (mV), Pelgrom
     - 0.732
     - A_VT 8.28 mV um (kit, sqrt(2) sw_mm_vth0) over sqrt(128 um2)
     - 0.777 (40 samples, tt)
   * - offset sigma (mV), equation 2.32 as offset
     - 0.730
     - A_VT 8.22 mV um, A_ISH 1.39 % um (fit), divided by g_m/I_D
     - 0.777
   * - input capacitance (fF)
     - 510
     - C_ox W L (n - 1)/n, weak inversion
     - 477

The offset sigma from 40 samples lies 6 % above the hand figure, inside the
11 % spread of a 40-sample sigma, and below 0.8 mV at tt and at both
crossings.

6 Input Capacitance
===================

The pair loads each input with about 0.48 pF. The starting values of the
encoder allow 0.1 pF for the poly of R_T, the comparator gate and the switch
together on the C_T node, so an offset of 0.8 mV reached by area alone costs
four times that budget. The encoder therefore stores the offset of a small
pair behind a level shift instead (doc/comparator.rst), and this pair is no
longer used by the encoder. It stays as an example of an area-sized pair in
an n-well on its common source.

7 Crossings
===========

The same bench was run once outside CI at the crossings, on the extracted
netlist, by `make datasheets`. The offset sigma of each crossing is sampled at
that corner. The cell has no passive device, so the crossing of passives
against transistors does not apply to it.

.. include:: pair_p_input/crossings.rst

8 Open Items
============

The open item of this cell is the row todas:case:pair_drain_junctions in
signoff/pending.
