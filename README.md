# TODAS

TODAS is a Python compiler of layout primitives for SKY130 1.8 V analog cells
that share a supply with digital logic. A cell is described once in Python
(cells/NAME.py), as set out in doc/description.rst. From that description
TODAS writes a SPICE subcircuit with its own netlister, draws the GDS with its
own device geometry on klayout.db, and writes a LEF abstract and an xschem
symbol. The compiler is being proved on the
logarithmic time-encoding neuron of *Design of pulsed neural models in CMOS*
(Section 4), which is to be signed off over corners and mismatch.

The first cell is `mirror_n_1to1`, an NMOS 1:1 current mirror of four reference
and four output units (nfet_01v8, W 1.5 um, L 12 um) in a 2 by 4
common-centroid core with a dummy ring, inside a substrate-tap guard ring. Its
datasheet is doc/mirror_n_1to1.rst. The second is `mirror_p_bias`, a PMOS
1:2:2 bias mirror (pfet_01v8, W 1 um, L 12 um) in its own n-well with an
n-tap ring, datasheet doc/mirror_p_bias.rst. `pair_p_input` is the
comparator's PMOS input pair (ABBA fingers in an n-well on its common source,
doc/pair_p_input.rst) and `rows_reset` the reset switch with its pulse logic
in device rows with tap rows (doc/rows_reset.rst). `timing_core` holds R_T
and R_REP (res_xhigh_po segments in ABBA columns) with C_T (cap_mim_m3_1
units) drawn over them in one guard ring (doc/timing_core.rst). Units of an
array share their diffusion where their nets allow.

The comparator of the encoder is the first block, cells/comparator.py: a
netlist of six cells (comp_caps, comp_input, comp_load, comp_logic,
comp_pair and comp_well) with a level-shifted PMOS input pair and output
offset storage, datasheet doc/comparator.rst. A block file defines `BLOCK`
instead of `CELL`; the build writes its SPICE netlist and symbol, and its
layout is not drawn yet. The study that chose its offset cancellation is in
study/comparator/. `bias_ref` is the self-biased 100 nA reference with its
start-up circuit, a block of the cells bias_core and bias_res
(doc/bias_ref.rst). `log_encoder` holds timing_core, rows_reset, the
comparator and the reference, with the pins VDD, VSS, CLK, IIN and OUT and
no ideal element (doc/log_encoder.rst). Its benches (transfer, mismatch,
supply, ripple, thermal and startup) run on its schematic until it is laid
out, and the figures they give are in its datasheet. Every encoder
transient guards against a numerical false state of the kit's
res_xhigh_po model (section 7 of that datasheet). The study of its delay
sigma at 100 nA, which led to the four-unit devices of the reference, is
in study/delay_sigma/.

Devices are sized with the ACM hand equations of todas.acm, whose parameters
(I_SH, n, V_T0, xi, A_VT and A_ISH of nfet_01v8 and pfet_01v8 at tt, ss and ff)
are fitted to the kit's models by todas.fit and kept in data/acm/. The fit and
its errors are reported in doc/acm.rst.

## Set-up and use

On a fresh machine two commands do all the set-up, from the repository's root:

    make          # installs the pinned Python packages and builds every cell's views
    make test     # runs the test suite

`make` installs klayout, matplotlib, NumPy and pytest at the versions pinned in requirements.txt
into the Python that `python3` names, then writes build/gds, build/spice,
build/lef and build/sym for every description under cells/. The SPICE, LEF and
symbol views are committed under views/; after a change to a description or to
the compiler, `make commit-views` copies the rebuilt views there.

`make check` runs the project's own geometric checks (the common-centroid check
and the substrate guard-ring check) on every built cell. Their rules are given
in doc/checks.rst.

`make acm` reruns the full ACM fit (both devices, three corners, four
lengths, about six minutes on eight cores) and rewrites data/acm/ and the
plots and tables under doc/acm/; CI runs only a reduced refit at tt.
`make datasheets` runs the sign-off and each cell's shortest bench at the
crossings, and rewrites the generated tables of the datasheets, the table
of each bench's CPU time among them. Every ngspice run of a bench prints
its own CPU time (benches/run_cpu.sh), and CI prints the core-minutes of
each stage.

## Sign-off

    make signoff  # signoff run signoff/encoder.toml

The project needs the `signoff` command, which is installed on the design
machine and is not part of this repository. It judges DRC, LVS, extraction,
LEF, the specification's rows, the committed views and the planted faults.
Only a run whose last line is SIGNOFF PASS is signed off. A last line of
SIGNOFF OPEN means that everything that failed is listed in signoff/pending,
which CI prints; nothing is signed off while that list holds a row.

The specification's corners and limits are in signoff/encoder.limits.toml,
a locked copy that is never edited here.

## Tools

The flow uses what the design machine provides: ngspice 45, Magic, Netgen,
KLayout and xschem on PATH, and the SKY130 process kit sky130A under
$PDK_ROOT. Python 3.11 runs the compiler.

## Layout of the repository

| Path | Contents |
|---|---|
| todas/ | the compiler: kit rules, descriptions, placement, tiler, writers and own checks |
| cells/ | one description a cell or block |
| study/ | schematic studies behind design choices, run outside CI |
| benches/ | ngspice decks that signoff runs on the extracted cells, and on the schematic of a block that is not laid out |
| data/acm/ | fitted ACM parameters and mismatch coefficients, written by `make acm` |
| views/ | committed SPICE, LEF and xschem views |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheets, the description and check references and the design review table |
| tests/ | pytest cases; tests/cases/ own inputs, tests/faults/ planted patches |
