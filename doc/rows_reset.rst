==============================================
rows_reset: reset switch and reset-pulse logic
==============================================

1 Design
========

rows_reset holds the reset switch of the timing capacitor and the logic that
makes its reset pulse from each rising edge of CLK. The switch is a pfet_01v8
of W 0.42 um and L 0.6 um from VDD to CT, whose on-resistance with the 1.2 pF
of C_T and its parasitics gives a time constant of 25 to 40 ns. Its gate is
RSTB, which is held at VDD outside the pulse, so ripple on VDD does not turn
the switch on.

The pulse is RSTB = NAND(CLK, XB). While CLK is low, DN is held at VDD and XB
is high. When CLK rises, RSTB falls at once and DN starts to discharge
through a starved pull-down into the MOS capacitor CD (nfet W 3.4 um, L 2 um).
When DN has fallen, two inverters square it up into XB, which ends the pulse.
Every stage whose input is a slow node (DN, X) has a starving nfet on VBN in
its pull-down path, so its crossover current cannot exceed the starving
current. The starving devices are W 0.84 um L 4 um, twice the W 0.42 um L 4 um
bias diode that sets VBN, so they carry twice its reference current. CD
was W 3 um until the diodes of the reference became four units each, whose
gate voltage makes the copies draw about 9 % more; at W 3.4 um the pulse
is back near its earlier width (section 8 of the log encoder's
datasheet).

The devices are listed below.

.. list-table::
   :header-rows: 1

   * - Device
     - Type, W/L (um)
     - Drain, gate, source
     - Role
   * - mpd, mnd
     - pfet and nfet, 0.42/0.55
     - DN, CLK, VDD and NS1
     - delay stage, DN restored high while CLK is low
   * - msd
     - nfet, 0.84/4
     - NS1, VBN, VSS
     - starves the discharge of DN
   * - cd
     - nfet, 3.4/2
     - VSS, DN, VSS
     - delay capacitor
   * - mpb, mnb, msb
     - 0.42/0.55 and starving 0.84/4
     - X from DN
     - first squaring inverter, starved
   * - mpc, mnc, msc
     - 0.42/0.55 and starving 0.84/4
     - XB from X
     - second squaring inverter, starved
   * - mpn1, mpn2, mnn1, mnn2
     - 0.42/0.55
     - RSTB from CLK and XB
     - NAND
   * - switch
     - pfet, 0.42/0.6
     - CT, RSTB, VDD
     - reset switch

2 Pins
======

The pins are listed below in subcircuit order.

.. list-table::
   :header-rows: 1

   * - Pin
     - Description
   * - VDD
     - supply, n-well and pfet sources
   * - VSS
     - ground, substrate guard ring and p-tap rows
   * - CLK
     - 100 kHz clock, 1.8 V logic
   * - VBN
     - gate bias of the starving devices, from a W 0.42 um L 4 um nfet diode
   * - CT
     - timing capacitor, charged to VDD during the pulse
   * - RSTB
     - reset pulse, low during reset

3 Layout
========

The devices are drawn in two device rows, the nfets in one row and the pfets
in one row in the n-well on VDD, with a tap row under, between and over them
(p-tap on VSS outside the well, n-tap on VDD inside it), each device at its
own size, neighbours of equal width sharing diffusion where
their nets allow. Each row has a channel of met2 tracks, and nets that leave
a row run on met1 trunks at the left edge, where the pins are. The cell is
30.99 um by 19.385 um (600.74 um2) inside its substrate guard ring. Its gate
area of 18.65 um2 is 3.1 % of the cell's area. The ring check passes, and the
centroid check has nothing to judge because the cell holds no matched array.

4 Performance
=============

The bench benches/reset_switch.sp sets VBN from a W 0.42 um L 4 um nfet diode
fed with 200 nA, holds CT 10 mV below VDD and runs for 2 us, through the
first rising edge of a 100 kHz clock on CLK at 1 us. The on-resistance is
10 mV over the switch current 100 ns into the pulse. The pulse width is the
time RSTB spends below half the supply. signoff runs the
bench on the extracted netlist at tt, ss and ff. The specification sets no
limit on these rows. The bench's 200 nA diode carries about twice the
current of the encoder's bias diode. With VBN from the encoder's reference,
the extracted pulse is much longer than the table gives.

.. include:: rows_reset/dc.rst

With C_T and its parasitics at 1.2 pF, the on-resistance gives a time
constant of 28.9 ns at tt, 32.4 ns at ss and 25.9 ns at ff, inside the
25 to 40 ns that the starting values ask for. The pulse lasts 7.9 time
constants at ss and 11.5 at ff, so it meets the five that the plan requires
everywhere. It is 56 to 99 ns longer than the 200 ns starting value, and
that time adds to every delay of the encoder.

5 Hand Figures
==============

The hand figures are compared below with the sign-off figures at tt of the
run in section 4.

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand
     - Model
     - Sign-off
   * - switch on-resistance (kOhm)
     - 12.1
     - equation 2.14, pfet L 1 um fit at tt, i_F 206 at V_SG 1.8 V
     - 24.09
   * - pulse width (ns)
     - 233
     - (C_D + DN wiring) x 1.0 V / 0.4 uA plus two starved stages of 15 fF
     - 276

The on-resistance is twice the ACM figure. At a gate drive of 1.8 V the
switch runs at i_F 206, twice the top of the fit's window, where the fitted
model already reads g_m/I_D 12 % high. The ACM equations used here have no
mobility reduction by the vertical field and no velocity saturation, and the
kit's model at L 0.6 um has both, so the channel conducts about half of what
equation 2.14 predicts. The fit is also made at L 1 um and extrapolated to
0.6 um. The gap is explained by these limits of the hand model, and the
switch is sized on the simulated figure.

The pulse-width figure uses C_D's gate capacitance of 49 fF (6 um2 at
8.16 fF/um2), the 17 fF of extracted wiring on DN, a swing of about 1.0 V to
the threshold of the first squaring inverter and 0.4 uA of starving current,
which gives 165 ns, plus about 34 ns for each of the two starved stages
driving 15 fF of wiring. It lies 15 % below the simulated width.

6 Crossings
===========

The same bench was run once outside CI at the crossings, on the extracted
netlist, by `make datasheets`. The cell has no passive device, so the crossing
of passives against transistors does not apply to it.

.. include:: rows_reset/crossings.rst

At ss and -40 C the time constant is 29.8 ns and at ff, 85 C and 1.62 V it is
31.4 ns, both inside 25 to 40 ns.

7 Open Items
============

The pulse is longer than the 200 ns starting value by up to 99 ns, which the
encoder's delay budget must take. In the encoder the pulse depends on the
bias that VBN takes from the encoder's reference, at about half the bench's
current (section 4).
