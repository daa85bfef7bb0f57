=====================================================
log_encoder: Logarithmic Time-Encoding Neuron
=====================================================

1 Design
========

The log encoder turns an input current Iin of 10 nA to 1 uA into the delay
of an OUT edge after each rising edge of a 100 kHz clock. The delay is

   t_RST + R_T C_T ln(I0 / Iin) + t_latency,

with I0 = V0 / R_T and V0 the supply. At each CLK rising edge rows_reset
makes a reset pulse RSTB of about 290 ns, during which a pfet switch charges
the timing capacitor C_T to VDD and the comparator cancels its offset. After
the pulse, C_T discharges through R_T straight to VSS. Iin flows through
R_REP, which is matched to R_T in one ABBA resistor array, so the IIN pin
sits at Iin R_REP. The comparator fires when V(CT) falls through V(IIN),
that is when the current of R_T has fallen to Iin. OUT rises a latency
later and falls at the next reset.

The block holds four instances. Every bias comes from the self-biased
reference inside it, so the block has no bias pin and its netlist holds no
ideal element.

.. list-table::
   :header-rows: 1

   * - Instance
     - Cell or block
     - Function
   * - core
     - timing_core
     - R_T and R_REP (16 res_xhigh_po segments of W 0.69 um each) under
       C_T (34 cap_mim_m3_1 units of 4 um by 4 um, 1.17 pF drawn)
   * - reset
     - rows_reset
     - reset pulse from CLK, starved on VBN, and the pfet reset switch
   * - comp
     - comparator
     - offset-cancelled comparator of CT against IIN, with OUT
   * - bias
     - bias_ref
     - 100 nA reference with start-up, gives VBN and VBP

The encoder is netlisted from cells/log_encoder.py and is judged on its
schematic until it is laid out. Each of its cells is drawn and passes DRC,
LVS, extraction and LEF in the sign-off. With those cells extracted the
encoder does not encode. The edges that end the reset couple unequally onto
the comparator's storage nodes G3 and G3B through the wiring of comp_logic,
and the starved stages run slower on their extracted wiring.

2 Pins
======

The pins are listed below in subcircuit order.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - 1.8 V, shared with digital logic
   * - VSS
     - supply
     - ground and substrate
   * - CLK
     - input
     - 100 kHz reference clock, 1.8 V logic
   * - IIN
     - input
     - input current, 10 nA to 1 uA into the pin, which sits at Iin R_REP
   * - OUT
     - output
     - rises one delay after each CLK rising edge, falls at the next reset

The source that drives IIN must comply up to 1.4 V, and its output
resistance must be far above R_REP (1 MOhm), because a finite source
resistance bends the delay line.

3 Benches
=========

Every bench is a plain ngspice deck with a title line. CLK is a 0 to 1.8 V
pulse with 2 ns edges, a 10 us period and its first rising edge at 2 us.
IIN comes from a current source on its own 1.8 V supply, and OUT carries
50 fF. The supplies and Iin ramp from zero over 0.5 us, because a current
forced into the unpowered timing core gives ngspice a false operating point
(at ss and ff the timing node then settles at a negative voltage and OUT
fires at the end of every reset). A delay runs from a CLK rising edge at
VDD/2 to the first OUT rising edge at VDD/2 before the next CLK edge. A
period without that edge gives no delay, and the bench then prints no
figure, so its row fails.

The transient step is limited to 10 ns with reltol 1e-4, which took about
a third of the run time of a 2 ns limit in a trial run. Against a 1 ns
limit at the default reltol it moved the 1 uA and 10 nA delays by 0.3 to 6 ns at tt and ss and
by 2.5 ns and 26 ns at ff (two periods, 1 uA then 10 nA, run outside the
sign-off). The 10 nA delay at ff therefore carries a numerical spread of up
to 0.6 % of the span. Those figures were taken with the trapezoidal rule;
the benches now integrate with gear (section 7).

The benches are listed below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Stimulus
     - Figures
   * - transfer
     - two start-up periods at 1 uA, then one period at each of nine
       log-spaced currents from 1 uA down to 10 nA, each current set 1 us
       before its CLK edge
     - span_us, linearity_pct, idd_ua, latency_10n_us, latency_1u_us,
       parse_gap_ns
   * - mismatch
     - one start-up period at 1 uA, then the nine currents of the transfer
       bench, one fixed-seed sample a run
     - delay_100n_us, linearity_pct, span_us
   * - supply
     - one start-up period, then 1 uA, 100 nA and 10 nA at 1.0, 0.9 and 1.1
       times VDD; CLK follows VDD, as logic on the same supply would
     - shift_pct
   * - ripple
     - 100 nA clean and under a 100 mV p-p 20 MHz square ripple on VDD, 16
       phases over the 50 ns ripple period in three transients, then 9
       phases round the largest shift in two, two transients at a time
     - shift_pct
   * - thermal
     - 10 nA and 1 uA at -40, 27 and 85 C, with and without the
       res_xhigh_po bodies scaled by the model card's tc1 and tc2
     - span_change_pct, span_change_kit_pct
   * - startup
     - from discharged nodes, VDD ramped in 1 us and in 10 ms, then two
       periods at 100 nA
     - startup_fast2_us, startup_slow2_us

The transfer figures come from benches/encoder_figures.py, which reads the
delays that the deck printed. The span is delay(10 nA) less delay(1 uA).
The linearity is the largest distance of a delay from the least-squares
line of delay against ln(Iin), as a share of the span. The supply current
is the largest mean VDD current over one period of the sweep. The latency
is the OUT edge less the time at which V(CT) falls through V(IIN) in the
same period. Each delay is also parsed from the raw waveform by
benches/delays.py, and parse_gap_ns is the largest difference between the
two.

The 10 ms ramp of the start-up bench runs with a 1 us step limit, since
the ramp holds no edge and a 10 ns limit would take a million steps. At tt
its second delay read 3.84 us against 3.90 us with a 100 ns limit, in a
fifth of the CPU time (575 s against 115 s for the deck, run outside the
sign-off). Its delays are valid delays inside the period, which is all
that the rows ask, but they are less exact than those of the other benches.

Each ripple transient starts with one period at 100 nA before its measured
phases. A part whose first measured period follows only that one period
read up to 3 ns (0.05 % of the span) from the same phase measured after
three periods, in a tt run outside the sign-off, and the next periods
converged to within 0.1 ns.

Every transient of these benches ends with the CPU time of its ngspice
run (run_cpu_s, printed by benches/run_cpu.sh from the kernel's count of
the process), from which section 8 is made.

ngspice 45 applies no temperature coefficient to the body of the kit's
res_xhigh_po, whose value is an expression of its own voltage. The thermal
bench therefore also runs with every res_xhigh_po body scaled by
k(T) = 1 + tc1 (T - 25) + tc2 (T - 25)^2, where tc1 is -1.47e-3 - 5e-7 rs per
kelvin, tc2 is 2.7e-6 per square kelvin and rs is the corner's sheet
resistance (2000 ohm at typical, so tc1 is -2.47e-3), as the model card
gives them. The scaling changes every xhigh_po resistor of the block, R_T
and R_REP as well as the reference's resistor and the comparator's well
filter, as the silicon would.

4 Figures on the Schematic
==========================

The table below is the schematic column of the datasheet. Every figure
comes from the sign-off run named in its first line. The specification's
limits are span 4 us or more, linearity 4 % or less, supply current 4 uA or
less, ripple shift 1 % or less and .meas agreement 1 ns or less at tt, ss
and ff, and a delay sigma at 100 nA of 2 % of the typical span or less.

.. include:: log_encoder/schematic.rst

5 Checks by Hand
================

**Latency at 10 nA.** At tt IIN sits at 10.0 mV, and CT falls through it at
V/(R_T C_T) = 10.0 mV / 1.19 us = 8.4 mV/us. The input coupling passes
0.76 of that to G1, and the first stage's diode loads give a gain of 1.5,
so the input of the second stage moves apart at 9.5 mV/us. Each half of
the second stage is an nfet of gm 3.63 uS at 192 nA, whose drain node
carries about 12 fF (the W 1 um L 1 um gate of the third stage, 8.9 fF,
and the drains). The halves start the decision 124 mV apart, the level
that the storage switches leave (todas:comparator:common_mode), and the
third stage switches when they cross. The charge that the first stage's
ramp must move is then C x 0.124 V = gm x 9.5 mV/us x t^2 / 2, so
t = 0.29 us. The third stage, the restore stage and the Schmitt trigger
took 0.16 us more in the same run, so the hand figure is 0.45 us. The
simulation gives 0.31 us for one period at a constant 10 nA and tt
(transient run outside the sign-off). The halves are not pure integrators,
so the hand figure is 1.45 times the simulated one, inside the factor of 2
that the check must catch.

**Span at tt.** The delay line is ln(I0/Iin) times R_T C_T, so the span is
R_T C_T ln(100) plus the change of the latency from 1 uA to 10 nA. In the
sign-off run of section 4 at tt, R_T C_T fitted to the CT waveform is
1.191 us and the latency grows from 0.168 us to 0.295 us, so the span is
1.191 x 4.605 + 0.126 = 5.609 us by hand, against 5.610 us from the
delays. The extracted timing core alone gives R_T C_T of 1.299 us in the
same run (timing_tau bench), or 5.981 us times ln(100). Its CT node holds
0.13 pF of wiring and plate edges besides the 1.17 pF drawn, which the
schematic of the encoder lacks. The encoder with its extracted cells fails
its span (section 10).


6 Changes Made on the Netlist
=============================

Four rows or budgets were missed by the runs of the benches on the
netlist, and the circuit or the bench was mended as listed below. Each
figure comes from a `signoff sim` run of the bench named, on the schematic.

.. list-table::
   :header-rows: 1

   * - Miss
     - Cause
     - Change
     - Result
   * - span 3.86 us at ff (transfer)
     - R_T C_T fitted to CT read 0.81 us at ff. The schematic lacks the
       0.12 pF of wiring that extraction adds to CT.
     - C_T raised from 32 to 34 units (1.17 pF drawn)
     - span 4.10 us at ff; the 10 nA delay at ss moved from 8.26 us to
       8.71 us
   * - supply current 2.7 to 3.0 uA, against the plan's budget of 1.2 uA
       (transfer)
     - During each reset the comparator's restore pfet, whose gate rests
       low, drew about 36 uA against the clamp on EN.
     - a series pfet on EN cuts the restore pfet from VDD while the clamp
       holds its output
     - 1.9 uA at ff
   * - ripple shift 1.006 % at ss (ripple)
     - The clean 100 nA period followed a 1 uA period, and Iin stepped
       only 1 us ahead of its CLK edge. The comparator takes IIN in during
       the reset, and at ss such a step gave a delay 17 ns shorter than a
       step 4 us ahead, which read as part of the ripple shift.
     - Iin now steps 1.5 us after the latest OUT edge of the period before
       (a bound over the corners) and at least 1 us before its own edge, in
       every bench, and the clean 100 nA period of the ripple bench follows
       a 100 nA period.
     - see section 4
   * - delay sigma at 100 nA of 1.60 % of the span (mismatch, and the
       study of section 8)
     - The reference current spread by 16 % (one sigma), and the reset
       width and the comparator's latency with it.
     - every device of the beta multiplier four units; the delay
       capacitor of rows_reset W 3.4 um in place of W 3.0 um, to keep the
       reset pulse at 284 ns
     - see section 8

R_T was not raised for the span at ff, because IIN reaches 1.35 V at ss and
-40 C already and the comparator's input range ends at 1.4 V.

7 Numerical False State
=======================

The kit's res_xhigh_po body is a resistor whose value is an expression of
its own voltage, and that expression falls to zero at about 147 V across a
W 0.69 um L 19.8 um segment. In use a segment of R_REP carries 0.11 V at
most, but one bad trapezoidal step can throw the inner nodes of R_REP onto
that branch, where ngspice finds a solution that no silicon reaches. In
mismatch sample 1 at tt of the earlier sign-off one 0.75 ns step at the
RSTB rising edge put those nodes at hundreds of volts, IIN then sat at
-1.77 V and CT at -0.66 V, and OUT never rose again. The state is a
simulator and model artefact, and the kit's model files are used as
supplied.

Every encoder transient now integrates with method=gear, whose damping of
the stiff resistor nodes avoids most of these states, and runs under a
guard, which benches/encoder_decks.py writes for the deck benches and which
the ripple and thermal commands take from it. After the transient the
highest and lowest voltage on the fifteen inner nodes of R_REP
(xdut.xcore.rrep_1 to rrep_15) are found. When they leave -0.5 V to
VDD + 0.5 V (the supply of that transient), the same transient is run once
more with the trapezoidal rule, and gear is set again for what follows.
The bench prints the range (rrep_high_v and rrep_low_v, with a suffix
where a deck holds several transients), and its post script, or the
command itself, voids the run with a message that names the false state
when the range is still outside the band. A deck bench's run that stops
with "Timestep too small" is void through signoff's own reading of its
log. The ripple and thermal commands read their own runs' logs, so they
run such a run once more with the trapezoidal rule, keep the first log as
NAME_stopped.log and print a note. The scaled 27 C run of the thermal
bench at tt stops at the second CLK edge with gear (sign-off run at commit
e93f5d0, where it left the thermal rows at tt without a figure) and runs
to its end with the trapezoidal rule (sign-off run of section 4).

The trapezoidal rule with the guard alone was tried first. In the
sign-off run of the changed circuit (section 8) it ran mismatch sample 2
again after a false state, but sample 4 stopped with "Timestep too small"
at the second CLK edge, so one of the 40 samples gave no figure. With gear
none stopped, and one of 40 (sample 26) was run again with the trapezoidal
rule.

Gear moves the delays of a clean sample by more than 1 ns against the
settings before (the trapezoidal rule at the same 10 ns step limit), so
tests/test_false_state.py, which holds mismatch sample 2 over one start-up
period at 1 uA and one period at 100 nA to 1 ns of those settings, is a
listed miss (todas:case:gear_moves_clean_delays). It reads 2.6 ns at 1 uA
and 0.8 ns at 100 nA. The same file holds the guarded and the plain gear
transient within 1 ns, which passes. The move is the numerical spread of
the 10 ns step limit, and gear is the nearer of the two to a converged
run. On mismatch sample 3 of the full mismatch deck, run outside the
sign-off, the delays compare as listed below against runs with a 1 ns step
limit and reltol 1e-5, where the two methods agree within 0.2 ns at 1 uA
and 100 nA and within 4.3 ns at 10 nA.

.. list-table::
   :header-rows: 1

   * - Run
     - Delay at 1 uA (us)
     - Delay at 100 nA (us)
     - Delay at 10 nA (us)
     - CPU time (s)
   * - trapezoidal, 10 ns, reltol 1e-4 (before)
     - 1.21258
     - 3.98193
     - 6.98166
     - 68.9
   * - gear, 10 ns, reltol 1e-4 (now)
     - 1.21879
     - 3.98623
     - 6.95659
     - 68.0
   * - trapezoidal, 1 ns, reltol 1e-5
     - 1.21883
     - 3.98830
     - 6.96146
     - 424.3
   * - gear, 1 ns, reltol 1e-5
     - 1.21897
     - 3.98833
     - 6.96571
     - 484.9

The counts of runs that were run again or void are listed below.

.. list-table::
   :header-rows: 1

   * - Run
     - Samples or runs
     - Run again
     - Void
   * - mismatch, the 40 samples of the sign-off run at commit 89b4ce2
     - 40
     - 1 (sample 26)
     - 0
   * - transfer, supply, startup, ripple and thermal at tt, ss and ff, the
       same run
     - 47 ngspice runs
     - 2 transients (supply and startup at ss), and the thermal bench's
       scaled 27 C run at tt after its time step collapsed
     - 0
   * - mismatch, 40 other samples (seeds 10001 to 10040, `signoff sim
       signoff/encoder.toml mismatch --schematic --seed 1` on the circuit
       and decks of commit e93f5d0)
     - 40
     - 2
     - 0

8 Delay Sigma at 100 nA
=======================

The delay sigma at 100 nA was 1.60 % of the typical span (90.3 ns) before
this change. study/delay_sigma/ takes it apart on the 40 seeds of the
sign-off with two short decks a sample: the delay deck runs a start-up
period at 1 uA, one at 178 nA and the measured one at 100 nA, as the
mismatch bench does, and the offset deck holds CT through two resets and
then ramps it through IIN at 0.5 mV/us. The delay splits into the reset
(CLK edge to RSTB rising), the decay of CT to IIN and the latency. The
causes are the reference current (the current of the VBN diode, taken as
100 ln I so that one unit is 1 %), the comparator's trip point at 100 mV
and R_T against R_REP. Each cause's sensitivity comes from one step of it
on the nominal circuit: the bias resistor 5 % longer, 1 mV in series with
the comparator's IIN input, R_REP 1 % longer, and 5 fF more on DN for the
reset width. The figures come from study/delay_sigma/run_all.sh and
study/delay_sigma/report.py, whose outputs are in
study/delay_sigma/results/.

The study's decks integrate with the trapezoidal rule at the benches'
earlier settings, and run a run once more with gear when R_REP leaves its
band or the step collapses. The table below gives the terms before the
change (netlist of commit dd64687) and with the four-unit reference
devices, before the delay capacitor of rows_reset was widened.

.. list-table::
   :header-rows: 1

   * - Term
     - Before
     - After
   * - delay sigma, study decks (ns)
     - 90.3 (1.60 % of 5.635 us)
     - 47.6 (0.85 %)
   * - reset width sigma (ns)
     - 64.4
     - 29.1
   * - decay sigma (ns)
     - 12.5
     - 11.3
   * - latency sigma (ns)
     - 28.4
     - 24.3
   * - reference current sigma (%)
     - 16.4
     - 7.1
   * - sensitivity to the reference current (ns per %)
     - -6.41
     - -5.09
   * - trip point sigma at 100 mV (mV)
     - 0.85
     - 0.80
   * - sensitivity to the trip point (ns per mV)
     - -11.4
     - -10.8
   * - R_T over R_REP sigma (%)
     - 0.45
     - 0.45
   * - sensitivity to R_REP over R_T (ns per %)
     - -7.2
     - -14.5
   * - share of the reset width's variance that the reference explains
     - 86 %
     - 80 %
   * - share of the delay's variance that the three causes explain
     - 91 %
     - 79 %

The reference current was the largest term by far. Its sensitivity times
its sigma gives 105 ns before the change, more than the 90 ns measured,
because the delay follows 1/I and the nominal step is steeper than the
spread of the samples (a fit over the samples gives -4.2 ns per %, or
69 ns). The trip point gives 9.7 ns and the resistors 3.3 ns, so the three
sum to 106 ns by their nominal sensitivities against the 90.3 ns measured,
and a fit of the delay on the three explains 91 % of its variance. The
reset width, which a starved stage on VBN sets, carries most of the
reference's share. By hand the beta multiplier's spread is the threshold
difference of its two pairs over n phi_t ln 4 (52 mV): 4.5 mV from the
nfet pair and 9.0 mV from the pfet mirror give 19 %, against the 16.4 %
of the samples (doc/bias_ref.rst).

Three circuit changes were tried on the netlist of commit dd64687, each
over the same 40 seeds with the delay deck only. Every change of the
netlist draws the mismatch of every device anew, so the three are
independent draws and differ by the spread of a 40-sample sigma as well.
They are listed below.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Samples
     - Delay sigma (ns)
     - Share of span
   * - 1
     - 16 units on the wide side of the reference and its resistor twice as
       long, so the difference of the gate-source voltages doubles
     - 39, one stopped with "Timestep too small"
     - 67.8
     - 1.20 %
   * - 2
     - every device of the reference four units, two in parallel over two
       in series
     - 39, one in the false state
     - 40.1
     - 0.71 %
   * - 3
     - both
     - 40
     - 41.8
     - 0.74 %

Attempt 2 was built. It halves both pairs' threshold spread at the unit's
W/L, and attempt 1 adds little to it for the resistor area it doubles.
bias_core grows from 917 um2 to 1,424 um2 (doc/bias_ref.rst). The
four-unit diode sits about 9 % higher in current against the single-unit
copies of rows_reset, which shortened the reset pulse from 282 ns to
258 ns at tt and left V0 40 mV lower at ss and 1.62 V, so the supply
shift at ss rose from 2.94 % to 3.56 %, against the stretch row's 3 %
(supply bench at ss, `signoff sim signoff/encoder.toml supply --corner ss
--schematic`). The delay capacitor of rows_reset went from W 3.0 um to
W 3.4 um, which brought the pulse back to 284 ns and the supply shift at
ss to 2.93 %. The sign-off run of section 4 gives the delay sigma of the
mismatch bench itself, 48.3 ns or 0.86 % of the typical span of 5.610 us,
against the specification's 2 % and the 1.2 % that the change aimed at.
The 40 other samples of section 7 read 36.0 ns.

9 Cost of the Benches
=====================

Each ngspice run of the sign-off prints its own CPU time, and the table
below adds them up by bench. The ripple bench runs two transients at a
time, because with more runs than cores every run slowed: a coarse part
took 340 s of CPU in a sign-off run with about 20 runs on the 8 cores,
against 105 s alone and about 145 s with eight runs side by side (runs
outside the sign-off).

.. include:: log_encoder/costs.rst

The sign-off run at commit 89b4ce2 took 23.9 minutes of wall time on 8
cores and 186 core-minutes of user and system time, against the plan's 25
minutes on the schematic. In the CI run of commit cd41ef7 on a clean clone
with an empty HOME the sign-off stage took 21.1 minutes and 166 core-
minutes, and the whole run 22.9 minutes and 168 core-minutes. The CI run of
commit dd64687 had taken 44 minutes and 239 core-minutes of user time, its
longest run (a ripple pass of 17 periods) 28 minutes. Of the short forms,
the primitive and comparator benches fell from 34.9 to 10.5 CPU-minutes
(sums of their runs' CPU time at commit dd64687 and after, each bench run
alone by `signoff sim` outside the sign-off), and the start-up bench's 10
ms ramp from 575 s to 115 s of CPU a run. The ripple bench's longest run is
now 7 periods. The mismatch bench's one start-up period saves one period in
eleven. The margin to the 25 minutes is small. Most of the time goes to the
ripple and mismatch benches, and the table's CPU times are taken under the
sign-off's own load, which makes a run take more CPU time than alone (1.4
times with eight runs side by side, above).

10 Open Items
=============

The items below are not met or not measured yet, and are listed in
signoff/pending.

* The block is not laid out, so every row is judged on the schematic, and
  the extracted item of each binding row is pending (encoder:spec:ROW).
  The area row and the Verilog-A model's error row have no figure yet.
  With the drawn cells extracted in place of their schematics, the span,
  linearity, ripple and delay sigma rows fail at tt, ss and ff, because the
  comparator does not follow its input after the reset.
* With the resistors scaled by the card's coefficients, the 10 nA edge at
  ss and -40 C leaves the period, so the thermal bench has no span change
  at ss (todas:encoder:thermal_ss). The scaled span change at tt and ff is
  far above the stretch row's 10 %, as the plan foresaw for xhigh_po alone
  (todas:encoder:thermal_span).
* The supply current stays above the plan's budget of 1.2 uA
  (todas:encoder:supply_budget), inside the specification's 4 uA.
* The crossings of the encoder are not run yet (todas:crossings:log_encoder).
* Gear moves a clean sample's delays by up to 2.6 ns against the settings
  before, so the test that holds them to 1 ns is a listed miss
  (todas:case:gear_moves_clean_delays, section 7).
* The four-unit devices of the reference take about 510 um2 more than the
  plan's area target for it (todas:encoder:bias_area).
* The delay sigma goal, 2 % of the typical span, is judged on the
  extracted block, which is not drawn yet
  (encoder:goals:delay_sigma_pct). On the schematic it reads 0.86 %
  (48.3 ns over 5.610 us, sign-off run at commit 89b4ce2).
