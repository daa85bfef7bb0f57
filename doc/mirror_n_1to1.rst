==========================================
mirror_n_1to1: NMOS 1:1 current mirror
==========================================

1 Design
========

mirror_n_1to1 is a 1:1 NMOS current mirror for bias currents of a few hundred
nanoamperes to a few microamperes. The reference and output sides are four
nfet_01v8 units each (W 1.5 um, L 12 um), so each side is W/L 6/12 with
72 um2 of gate. The unit is sized for a sigma(dI/I) of 1 % or less at 1 uA
(section 5), and the long channel keeps the output resistance near 30 MOhm.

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

The xschem symbol views/sym/mirror_n_1to1.sym brings its subcircuit with it.
Its spice_sym_def attribute includes spice/mirror_n_1to1.spice from the folder
beside the symbol's own sym/ folder, so a library copied elsewhere must keep
sym/ and spice/ side by side, as views/ and build/ do. The include is quoted,
so the path may hold spaces.

3 Layout
========

The units of a row share their diffusion where the nets allow. In each row of
the core (ABBA over BAAB) the sources on VSS between A and B and the drains
between the two middle units are shared, so a row of four units is one
diffusion strip with its drains at both ends. The end dummies break the
diffusion there, because their terminals are on VSS. The 24 units form 8
diffusion islands. Each gate is vertical with a contacted poly head above it.
A channel of three met2 tracks (VSS, IN, OUT) runs above every row, and every
source, drain and gate reaches its net's track through its met1 stub and a
via1. IN and OUT leave through met1 trunks on the left of the array. The VSS
tracks run out to both sides of the guard ring.

The array is 4 rows by 6 columns at a step of 12.28 um across a shared region
(12.84 um across a break) and 4.075 um between rows. The cell is 78.52 um by
18.17 um. The own checks (`make check`) place both group centroids at
(39.825, 8.032) um and find only dummies on the outer ring. The active gate
area of 144 um2 is 10.1 % of the cell's area, and 30.3 % with the dummies.
With its own diffusion island for every unit the same cell was 81.0 um by
18.17 um (1471.77 um2, 9.8 %), so sharing saves 3.1 % of the area at this
long channel; the saving grows as L shrinks.

4 DC Performance
================

The bench benches/mirror_dc.sp drives 1 uA into IN from VDD and holds OUT at
VDD/2; the output resistance comes from OUT at VDD/2 less and plus 50 mV.
signoff runs it on the extracted netlist at tt, ss and ff, and the mismatch
row from 40 fixed-seed samples at tt. The specification sets no limit on these
rows, so they are recorded as stretch rows and gate nothing. The cell's area
and extracted wiring capacitance come from the same run.

.. include:: mirror_n_1to1/dc.rst

The gain error is set by the drain voltages, which differ by VDD/2 less the
input voltage. At tt that is 0.235 V across 30.74 MOhm, or 7.6 nA at 1 uA,
which is 0.76 % by hand against 0.77 % simulated.

5 Matching
==========

The unit was sized with the ACM model of doc/acm.rst for sigma(dI/I) of 1 %
or less at 1 uA. Each side runs at i_F 9.4 (I_SH 212.7 nA and n 1.465 from
the L 16 um fit at tt), where equation 2.10 gives g_m/I_D of 12.49 per volt.
The kit's threshold mismatch for a pair is sqrt(2) times sw_mm_vth0
(3.356 mV um) times its size factors at W 1.5 um and L 12 um (1.128), or
5.35 mV um. The Pelgrom hand figure is then 12.49 x 5.35 mV / sqrt(72 um2),
a sigma(dI/I) of 0.79 %, against 0.78 % from the 40 samples of the sign-off
run above. The sign-off run of the earlier layout without shared diffusion read
0.82 %; its extracted netlist differs, so the same seeds give other draws. The ACM fit's own coefficients (A_VT 5.20 mV um at W 2 um, A_ISH
1.04 % um) give 0.77 %.

The table below compares the earlier unit with the present one at tt and 1 uA.
The hand figures use the same coefficients as above. The input voltages come
from `signoff run signoff/encoder.toml` on each layout, at commit e32e9eb for
the earlier unit and from the run of section 4 for the present one.

.. list-table::
   :header-rows: 1

   * - Unit
     - i_F
     - g_m/I_D (1/V)
     - sigma(dI/I), Pelgrom (%)
     - input voltage (V)
     - cell area (um2)
   * - W 2 um, L 4 um
     - 2.3
     - 18.8
     - 1.74
     - 0.590
     - 665.61
   * - W 1.5 um, L 12 um
     - 9.4
     - 12.5
     - 0.79
     - 0.665
     - 1426.71

Stronger inversion costs 75 mV of input voltage and 2.1 times the area. A
unit of the old area but longer and narrower (W 0.67 um, L 12 um) would run
at i_F 21 and reach only about 1.0 %, because the kit's nfet threshold
mismatch grows as 0.245/W on top of the Pelgrom term.

6 Crossings
===========

The same bench was run once outside CI at the crossings, on the extracted
netlist, by `make datasheets`. With OUT at VDD/2 the supply now sets the
output voltage, so the low-supply crossing moves the gain error. The mirror
has no passive device, so the crossing of passives against transistors does
not apply to it. The mismatch row of each crossing is sampled at that corner.

.. include:: mirror_n_1to1/crossings.rst

7 Open Items
============

None for this cell. The centroid check and the ring check have their own open
rows in signoff/pending.
