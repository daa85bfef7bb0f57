=============================
Design Review of the Encoder
=============================

1 Findings
==========

The plan of the log encoder went through a design review before design work,
first by three reviewers and again after the circuit changed to a comparison
across matched resistors. A second review of the plan added three cases. Every
finding is listed below with its failing case, its severity, the fix and the
test or run that covers it. Where that test does not exist yet, the row names
the pending row of signoff/pending that holds it.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1, L1, B2
     - A 30 fF comparison node with 0.3 V swing gives 1.88 us latency at
       10 nA, and linearity of 4.9 % at tt and 5.8 % at ff.
     - high
     - Comparator of low-capacitance stages, latency budget 0.3 us at 10 nA
       (0.4 us at ss), latency printed at 10 nA and 1 uA.
     - signoff rows linearity, latency_10n and latency_1u (transfer bench
       at tt, ss and ff on the schematic); the extracted items are pending
       (encoder:spec:linearity)
   * - O2, L2, B1
     - The 10 nA delay reaches 10.4 to 10.75 us at ss, past the 10 us period,
       so OUT never rises.
     - high
     - Typical R_T C_T of 1.2 us with I0 of 1.8 uA and a corner table of the
       delay window.
     - signoff rows span and delay_10n (transfer bench at ss on the
       schematic); ss and -40 C is pending todas:crossings:log_encoder
   * - O3, L3
     - A virtual-ground amplifier cannot restore I0 during a 200 ns reset, so
       the 1 uA point lands 14 to 16 % of span off the line.
     - high
     - No regulated virtual ground. C_T discharges through R_T to VSS and Iin
       is compared on a matched replica resistor.
     - signoff row linearity (transfer bench at ff on the schematic, nine
       currents with the 1 uA point)
   * - L5
     - The virtual-ground loop cannot be compensated over three decades.
     - medium
     - Removed with the virtual ground.
     - needed only if that circuit returns (loop-gain bench)
   * - O4, L4
     - Measured against the array's common centroid, ABAB rows and top and
       bottom splits pass; a single ABBA row had no dummy ring.
     - high
     - Any two group centroids of one array within half a pitch on each axis,
       measured with that axis's pitch, and only dummies on the outer ring.
     - tests/test_centroid.py (ABAB 2+2, AB 1+1, top and bottom split, 0.583
       pitch, ABBA without ring, a missing dummy and a ring unit that is no
       dummy fail; ringed ABBA and 0.5 pitch pass) and the fault
       one_sided_mirror in `signoff run`
   * - O5
     - A flattened block has several rings, so a relaxed rule passes a block
       ring with a lost segment.
     - medium
     - Each cell's ring judged from its own shapes, enclosing its devices and
       subcell boxes, p-taps over dnwell left out.
     - tests/test_rings.py (gap, bare side, corner-touching sides, a 20 nm
       implant sliver, device and subcell outside, wrong net, contact gap of
       1.01 um) and the fault dropped_tap_segment on the
       mirror's ring; on the encoder's ring pending
       todas:fault:dropped_tap_segment
   * - B3
     - A minimum inverter on a slow node adds about 1.8 uA of crossover
       current, bringing the total to 4.0 uA at ff.
     - medium
     - Stages on slow nodes current-starved to 1 uA peak, each with a budget
       line.
     - signoff row supply_current (transfer bench at tt, ss and ff on the
       schematic); the starved stages are in rows_reset and comp_logic
   * - B4
     - Mirrors sized for 1 % mismatch and the rings came to about 19,800 um2.
     - medium
     - No mirror in the signal path, mismatch target of 1.5 % of span, area
       allotted by block.
     - pending encoder:spec:area (no layout yet); signoff row delay_sigma
       (mismatch bench, 40 samples on the schematic) and pending
       encoder:goals:delay_sigma_pct until the extracted rows exist
   * - B4, second part
     - A 40-sample sigma can read 0.78 to 1.22 times the true value.
     - medium
     - Aim at 1.5 % of span, not 2 %.
     - pending encoder:goals:delay_sigma_pct
   * - L2, second part
     - A measure that pairs a CLK edge with the next period's OUT edge reads
       a missed 10 nA delay as about 19 us and passes.
     - high
     - A delay only between a CLK edge and the next, no figure for a missing
       edge.
     - tests/test_delays.py (a period without an OUT edge gives no delay
       and is never paired with the next period) and the transfer bench's
       window from each CLK edge to the next
   * - B5
     - Four full passes would simulate about 1,100 periods.
     - low
     - One period per input value, only quarter_timing_cap simulates again.
     - .ci/run prints the wall time of each stage; the fault is pending
       todas:fault:quarter_timing_cap
   * - Plan risk
     - A PMOS gate referred to VSS sees 20 MHz ripple, and 50 mV changes a
       subthreshold current about fourfold.
     - high
     - PMOS gates held to VDD and NMOS gates to VSS, V0 settling through the
       reset switch.
     - signoff row ripple_shift (ripple bench, benches/ripple.py, at tt,
       ss and ff on the schematic)
   * - S1
     - At 10 nA the inputs cross near 10 mV, so a 2 mV offset sigma is 20 % of
       Iin, yet the 100 nA sigma row passes.
     - high
     - Offset sigma of 0.8 mV or less at 10 mV, per-sample linearity and span
       printed.
     - signoff rows linearity_samples and span_samples (mismatch bench, 40
       samples on the schematic)
   * - S2
     - An ABAB resistor row has centroids a pitch apart and no ring, and the
       centroid check read only gates.
     - high
     - ABBA columns in a dummy ring, centroids by body area, C_T stacked
       over the resistors.
     - pending todas:primitive:resistor_array and todas:check:centroid
   * - S3
     - The 1 uA crossing reaches 1.35 V at ss and -40 C and starves a PMOS
       pair.
     - medium
     - Input range of 5 mV to 1.4 V at every corner and crossing.
     - signoff rows comp_range_low and comp_range_high; the encoder at ss
       and -40 C is pending todas:crossings:log_encoder
   * - S4
     - About 0.1 pF on the timing node pushes the 10 nA edge to 10.2 us at ss
       and -40 C.
     - medium
     - C_T drawn at 1.1 pF, tau and V0 fitted to the V_CT waveform.
     - signoff rows delay_10n and timing_tau_fit (transfer bench at ss on
       the schematic); the extracted items are pending (encoder:spec:span)
   * - S5
     - A PMOS pair in a VDD well couples about 7 mV of ripple onto IIN and C_T.
     - medium
     - The pair's own n-well on its common source, no VDD well near the
       resistors.
     - signoff row ripple_shift on the schematic (pair well on VW); on the
       extracted block pending encoder:spec:ripple_shift
   * - R2-1
     - Four ripple phases 12.5 ns apart can read about half the worst shift,
       so a 1.8 % shift prints as 0.96 % and passes.
     - high
     - Step the phase over the whole 50 ns in 16 or more steps, then refine
       round the largest shift.
     - benches/ripple.py with tests/test_ripple.py (16 coarse phases 3.125
       ns apart over the whole 50 ns, then nine phases 0.78 ns apart round
       the worst) and signoff row ripple_shift
   * - R2-2
     - With a DC supply or a fast step the reference starts, but on a 10 ms
       ramp a capacitive kick gives 18 pA and the reference can stay off.
     - high
     - Start-up bench from discharged nodes with 1 us and 10 ms VDD ramps at
       tt, ss, ff and slow-cold, valid OUT delays afterwards.
     - signoff rows startup_fast and startup_slow at tt, ss and ff and
       startup_fast_cold and startup_slow_cold at ss and -40 C (startup
       bench with the encoder's own reference, on the schematic)
   * - R2-3
     - The deep n-well test reads only the cell's own devices, so a block
       built from subcells passes with no device tested.
     - high
     - Take the devices of subcells, transformed to the parent, require
       dnwell under each isolated one, and fail on an empty isolated group.
     - pending todas:check:rings; until then tests/test_rings.py shows that a
       cell that asks for a deep n-well cannot pass

2 Findings on the First Cell
============================

The first cell was then tried as a new user would try it, with a random draw
over the own checks, a schematic Monte Carlo of the mirror and an xschem
netlist of a schematic that places its symbol. Its findings, and three found
while sizing the comparator's input pair and the timing core, are listed
below in the same form.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The centroid check took its pitch from the matched units alone, so
       sparse arrays with dummies between units failed on the outer ring and
       a pair one unit pitch apart passed.
     - high
     - The pitch on each axis is the shortest step from a matched unit to
       any device of the array, dummies included.
     - tests/test_centroid.py (spaced row, rows and checker pass; apart row
       and column fail; cases at and past half a pitch)
   * - F2
     - A missing description gave a Python traceback from the checks and
       from the build.
     - low
     - Every input error ends in one FAIL or refused line and a non-zero
       exit.
     - tests/test_check_command.py and tests/test_cell.py
   * - F3
     - The symbol carried no subcircuit, so xschem wrote an empty one and
       ngspice could keep it, leaving the mirror open.
     - high
     - The symbol's spice_sym_def includes the cell's SPICE view from the
       library beside it.
     - tests/test_symbol_sim.py (1.02 uA through the symbol; the symbol
       without the attribute reads 0 A and fails)
   * - F4
     - Datasheet figures named a command but no run, and the low-supply
       crossing did not reach the mirror.
     - medium
     - Tables generated from the sign-off run with its command and commit;
       the bench holds OUT at VDD/2.
     - doc/datasheet_tables.py, tests/test_datasheet_tables.py and
       `make datasheets`
   * - F5
     - W 2 um L 4 um units at 1 uA run near g_m/I_D 19 per volt, and the
       mirror's sigma(dI/I) was about 2 %.
     - medium
     - Units of W 1.5 um L 12 um sized by the ACM fit for 1 % or less; a
       mismatch row of 40 fixed-seed samples in the bench.
     - signoff row mirror_gain_sigma (0.78 % at tt) and doc/mirror_n_1to1.rst
   * - F6
     - The comparator's PMOS pair, sized by area for an offset sigma of
       0.8 mV, presents about 0.41 pF to each input at 10 mV common mode,
       four times the 0.1 pF that the starting values allow for every
       parasitic of the C_T node together.
     - high
     - The comparator stores the offset of a small pair behind a level
       shift, and pair_p_input is no longer used by the encoder.
     - signoff row comp_ct_load (comparator_load bench, schematic) and
       doc/comparator.rst
   * - F7
     - The extracted CT node of the timing core carries 0.12 pF besides
       C_T before the comparator and the switch are joined to it, over the
       0.1 pF of the starting values.
     - medium
     - Not fixed yet. The drawn C_T can be trimmed by the measured
       parasitics, or the MiM edges reduced with fewer, larger units.
     - signoff row core_ct_total (timing_tau bench) and pending
       todas:case:ct_parasitics
   * - F8
     - ngspice 45 with the kit's combined models gives res_xhigh_po no
       temperature coefficient, so the temperature cases of the corner
       table cannot be shown by simulation.
     - medium
     - Not fixed; the kit's model is used as it is. The temperature cases
       must be judged with the coefficient of the model card.
     - crossings of doc/timing_core.rst and pending todas:case:xhigh_tempco

3 Findings of the Second Review
===============================

The second review drew 80 layouts at random over the own checks, ran 14
fixed cases and tried the compiler from the README alone with four new cells.
The checks agreed on every centroid case of the draw. Its findings are listed
below in the same form.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A res_xhigh_po segment of R_T moved outside the guard ring passed the
       ring check, which judged MOS gates only.
     - high
     - The hole must hold every MOS gate, resistor body and MiM plate of
       the flattened hierarchy.
     - tests/test_review_checks.py (segment, plate and nfet gate outside
       fail; a device on the hole edge passes and one just past fails)
   * - S2
     - A p-tap of the top cell inside an n-well drawn in a subcell counted
       as substrate tap, so the ring read as two pieces.
     - medium
     - The nwell and dnwell of the whole hierarchy are taken away from the
       top cell's p-tap.
     - tests/test_review_checks.py (well in a subcell, nwell and dnwell)
   * - S3
     - A label on the middle head of a resistor chain emptied its group.
     - medium
     - The chain walk passes labelled internal nets and stops at a cell
       pin, a supply or another group's end net.
     - tests/test_review_checks.py (labelled tap passes, a chain that
       reaches another pin is refused)
   * - S4
     - doc/checks.rst disagreed with the code on the passive arrays, the
       label layers, the failure line and the N/A paragraph.
     - low
     - The document was rewritten against the code; a label on met4 names
       its net.
     - tests/test_review_checks.py (labels on met4) and
       tests/test_doc_names.py
   * - S5
     - One bad description stopped the build of every cell after it.
     - medium
     - Every file is tried, each bad one gets its line, and the command
       exits non-zero at the end; make check removes old GDS first.
     - tests/test_build_command.py (bad file first and last, make check
       with a refused cell)
   * - S6
     - A binary or empty file gave no useful refusal, and a cell named
       apart from its file was accepted.
     - low
     - Each is refused with what a description must define; the cell must
       be named as its file.
     - tests/test_build_command.py
   * - S7
     - No reference for writing a description.
     - medium
     - doc/description.rst with one example for each device and pattern;
       Cell.group, Cell.match and Cell.row carry docstrings.
     - tests/test_description_doc.py (every example builds and passes the
       checks)
   * - S8
     - The documents named a make target and a script that do not exist.
     - low
     - The names were corrected.
     - tests/test_doc_names.py (every target and path a document names)

4 Findings of the Fourth Round of the Plan
==========================================

The fourth round of the plan's review reported the findings below before
the comparator was designed. Each is listed with the part that covers it
now, or with its pending row where that part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The area-sized pair couples the falling C_T into its tail through
       about 1 pF of gate-to-well capacitance.
     - high
     - A small pair behind a level shift, its offset stored during the
       reset, its well on the filtered node VW.
     - signoff rows comp_ct_load and comp_offset_sigma (schematic),
       tests/test_comparator.py (well on VW, never on the tail); the
       linearity row of the transfer bench at ss and ff on the schematic
   * - P2
     - The passives alone miss the span at ff.
     - high
     - The timing node carries the comparator's load, not trimmed.
     - signoff row span at ff on the schematic, met after C_T was raised to
       34 units (doc/log_encoder.rst, section 6); on the extracted block
       pending encoder:spec:span
   * - P3
     - A PMOS pair alone cannot reach the 1 uA crossing.
     - medium
     - Coupling capacitors level-shift the input, so the pair's gates stay
       near VSS over 5 mV to 1.4 V.
     - signoff rows comp_trip_5m to comp_trip_1v4 (comparator_range
       bench) and comp_range_low and comp_range_high (comparator_trip
       bench) at tt, ss and ff; the sweep at ss and -40 C, ss and 1.62 V,
       and ff, 85 C and 1.62 V in doc/comparator.rst, section 6
   * - R3-1
     - A deep n-well round the whole comparator would put the pair's well
       on VDD.
     - high
     - The pair and the input switches are their own instances outside the
       deep n-well region, which holds only the load and the logic.
     - tests/test_comparator.py and signoff row ripple_shift (ripple bench
       at 100 nA on the schematic, the pair's well on VW); the drawn region
       and the ring check on it are pending (todas:comparator:layout,
       todas:check:rings)
   * - R3-2
     - A bias-reference node cannot bias the pair's well.
     - medium
     - VW is VDD through two 1 MOhm res_xhigh_po chains into nfet
       capacitors.
     - signoff rows comp_well_drop and comp_well_ripple
       (comparator_well bench)
   * - R3-3
     - The risk table kept the old window.
     - low
     - Plan text only.
     - signoff rows delay_10n at ss and delay_sigma (transfer and
       mismatch benches on the schematic)
   * - R3-4
     - The thermal bench has no figure at ss once the coefficient is
       applied.
     - low
     - Listed as a known miss.
     - signoff row thermal_span_change (thermal bench, resistors scaled by
       the card's coefficients); its missing figure at ss is pending
       (todas:encoder:thermal_ss)

5 Findings of the Fifth Round of the Plan
=========================================

The fifth round ran the encoder's schematic outside CI (findings M), and
one reviewer then read the requirements and the whole plan before the
layout (findings R4). Its findings are listed below with the test or run
that covers each now, or with the pending row that holds it.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - One bad trapezoidal step puts the inner nodes of R_REP onto the
       branch where the kit's res_xhigh_po body turns negative, and OUT
       never rises again (mismatch sample 1 at tt).
     - high
     - Every encoder transient integrates with gear, prints the range of
       the R_REP nodes, runs once more with the trapezoidal rule when it
       leaves -0.5 V to VDD + 0.5 V, and is void with a named reason if it
       leaves again; the kit's models are used as supplied.
     - tests/test_false_state.py (the guard within 1 ns of the plain
       transient; within 1 ns of the trapezoidal settings before is the
       listed miss todas:case:gear_moves_clean_delays),
       tests/test_encoder_decks.py and
       tests/test_encoder_figures.py (the guard in every deck, the band just
       past each edge); the sign-off run at commit 89b4ce2 (all 40 mismatch
       samples give figures, one run again) and a draw of 40 other seeds
       (none void, two run again), doc/log_encoder.rst, section 7
   * - M2
     - The delay sigma at 100 nA is 1.61 % of the span against 2 %, with
       the aim at 1.5 %.
     - medium
     - Study of the terms (study/delay_sigma/); the reference current's
       16 % spread was the largest, and every device of the beta
       multiplier is now four units.
     - stretch row delay_sigma of the sign-off run at commit 89b4ce2, 48.3 ns
       or 0.86 % of the typical span on the schematic; the extracted goal is
       pending encoder:goals:delay_sigma_pct; the study's report in
       study/delay_sigma/results/ and doc/log_encoder.rst, section 8
   * - M3
     - With the resistor's temperature coefficient the crossings miss the
       delay window.
     - medium
     - Plan text; the two ways out are not studied yet.
     - pending todas:crossings:log_encoder and todas:encoder:thermal_ss
   * - R4-1
     - The floorplan could not be built from blocks with their own rings.
     - high
     - A block is drawn flat at its top level.
     - pending todas:comparator:layout and encoder:spec:area
   * - R4-2
     - comp_caps cannot be stacked over the well filter.
     - high
     - comp_caps stays beside the others.
     - pending encoder:spec:area
   * - R4-3
     - The CI budget did not close.
     - high
     - Benches in their short form, each run's CPU time printed, the ripple
       bench's phases split over transients run two at a time, and the
       core-minutes of every CI stage printed.
     - the sign-off run at commit 89b4ce2, 23.9 minutes and 186 core-minutes,
       and the CI run of commit cd41ef7, 21.1 minutes and 166 core-minutes on
       8 cores, and the stage times and core-minutes that .ci/run prints; the
       bench table of doc/log_encoder.rst, section 9, from that run;
       tests/test_datasheet_tables.py and tests/test_run_cpu.py
   * - R4-4
     - Five currents read 0.77 to 0.83 of the nine-point linearity.
     - medium
     - The mismatch bench keeps the nine currents after one start-up period.
     - tests/test_encoder_decks.py (nine measured periods after one start-up
       period); stretch row linearity_samples, 1.75 % at most over the 40
       samples of the sign-off run at commit 89b4ce2
   * - R4-5
     - A trimmed C_T would break the stacked array.
     - medium
     - Plan text only.
     - needed only if the trim is taken
   * - E1
     - With its drawn cells extracted the encoder does not encode; the
       documents named only the missing layout.
     - high
     - Documents only; the circuit is unchanged.
     - pending encoder:spec:span and the rows named with it

6 Limits
========

No limit of the specification was eased in either review or in the second
review of the plan.
