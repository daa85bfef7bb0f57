# ============================================================================
#  datasheet_tables.py    Datasheet tables of the cells from sign-off runs
# ============================================================================

import argparse
import csv
import json
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from todas.rst import list_table  # noqa: E402

# rows of each cell's tables: sign-off row, label, decimals, and for a row
# taken at a temperature its setting and the corners it holds at; sampled
# rows are taken at tt only
CELLS = {
    "mirror_n_1to1": [("mirror_gain_error", "gain error (%)", 2), ("mirror_vin", "input voltage (V)", 3),
                      ("mirror_rout", "output resistance (MOhm)", 2),
                      ("mirror_gain_sigma", "gain error sigma, 40 samples (%)", 2)],
    "mirror_p_bias": [("bias_out1_error", "OUT1 ratio error (%)", 2), ("bias_out2_error", "OUT2 ratio error (%)", 2),
                      ("bias_vsg", "reference V_SG (V)", 3),
                      ("bias_out1_sigma", "OUT1 ratio error sigma, 40 samples (%)", 2),
                      ("bias_out2_sigma", "OUT2 ratio error sigma, 40 samples (%)", 2)],
    "pair_p_input": [("pair_offset", "input offset, nominal (mV)", 4), ("pair_cin", "input capacitance (fF)", 0),
                     ("pair_offset_sigma", "input offset sigma, 40 samples (mV)", 3)],
    "rows_reset": [("reset_ron", "switch on-resistance (kOhm)", 2), ("reset_width", "RSTB pulse width (ns)", 0)],
    "timing_core": [("core_tau", "R_T C_T time constant (us)", 3), ("core_rt", "R_T (MOhm)", 4),
                    ("core_rrep", "R_REP (MOhm)", 4), ("core_ct_total", "CT node capacitance (pF)", 3),
                    ("core_mismatch_sigma", "R_T over R_REP sigma, 40 samples (%)", 3)],
    "comparator": [("comp_range_low", "latency at 5 nA, IIN 5 mV (us)", 3),
                   ("comp_latency_10n", "latency at 10 nA (us)", 3),
                   ("comp_latency_100n", "latency at 100 nA (us)", 3),
                   ("comp_latency_1u", "latency at 1 uA (us)", 3),
                   ("comp_range_high", "latency at 1.4 uA, IIN 1.4 V (us)", 3),
                   ("comp_supply", "mean supply current (uA)", 2),
                   ("comp_trip_5m", "trip point less IIN at 5 mV (mV)", 2),
                   ("comp_trip_10m", "trip point less IIN at 10 mV (mV)", 2),
                   ("comp_trip_20m", "trip point less IIN at 20 mV (mV)", 2),
                   ("comp_trip_50m", "trip point less IIN at 50 mV (mV)", 2),
                   ("comp_trip_100m", "trip point less IIN at 100 mV (mV)", 2),
                   ("comp_trip_200m", "trip point less IIN at 200 mV (mV)", 2),
                   ("comp_trip_500m", "trip point less IIN at 0.5 V (mV)", 2),
                   ("comp_trip_800m", "trip point less IIN at 0.8 V (mV)", 2),
                   ("comp_trip_1v0", "trip point less IIN at 1.0 V (mV)", 2),
                   ("comp_trip_1v4", "trip point less IIN at 1.4 V (mV)", 2),
                   ("comp_trip_spread", "trip point spread, 5 mV to 1.4 V (mV)", 2),
                   ("comp_offset", "trip point less IIN, 10 mV, 0.5 mV/us ramp (mV)", 2),
                   ("comp_ct_load", "largest load on CT, 0.01 to 1.0 V (fF)", 1),
                   ("comp_ct_load_1v5", "load on CT at 1.5 V (fF)", 1),
                   ("comp_well_ripple", "VW ripple under 100 mV VDD ripple (mV p-p)", 2),
                   ("comp_well_drop", "VDD less VW (mV)", 3),
                   ("comp_offset_sigma", "trip point sigma, 40 samples (mV)", 3)],
    "bias_ref": [("bias_current", "VBN copy, W 0.42 L 4, drain at VDD (nA)", 1),
                 ("bias_current_temp", "the same at -40 C (nA)", 1, "temp=-40"),
                 ("bias_current_temp", "the same at 85 C (nA)", 1, "temp=85"),
                 ("bias_current_p", "VBP copy, W 0.42 L 4, drain at VSS (nA)", 1),
                 ("bias_supply", "supply current with start-up (nA)", 1),
                 ("bias_startup", "start-up to 90 %, 1 us ramp (us)", 2)],
    "log_encoder": [("span", "span, 10 nA to 1 uA (us)", 3),
                    ("linearity", "linearity, share of span (%)", 2),
                    ("supply_current", "supply current, largest period mean (uA)", 2),
                    ("meas_agreement", "largest .meas less parsed delay (ns)", 3),
                    ("delay_1u", "delay at 1 uA (us)", 3),
                    ("delay_10n", "delay at 10 nA (us)", 3),
                    ("latency_1u", "latency at 1 uA (us)", 3),
                    ("latency_10n", "latency at 10 nA (us)", 3),
                    ("timing_tau_fit", "R_T C_T fitted to CT (us)", 3),
                    ("reset_time", "CLK edge to the end of reset (ns)", 0),
                    ("ripple_shift", "ripple shift at 100 nA, share of span (%)", 2),
                    ("supply_shift", "shift at VDD -10 % and +10 %, share of span (%)", 2),
                    ("thermal_span_change", "span change -40 to 85 C, resistors scaled (%)", 1),
                    ("startup_fast", "delay after a 1 us VDD ramp (us)", 3),
                    ("startup_slow", "delay after a 10 ms VDD ramp (us)", 3),
                    ("startup_fast_cold", "the same, 1 us ramp at -40 C (us)", 3, "temp=-40", ("ss",)),
                    ("startup_slow_cold", "the same, 10 ms ramp at -40 C (us)", 3, "temp=-40", ("ss",)),
                    ("delay_sigma", "delay sigma at 100 nA, 40 samples (us)", 4)],
}
SAMPLED = {"mirror_gain_sigma", "bias_out1_sigma", "bias_out2_sigma", "pair_offset_sigma", "core_mismatch_sigma",
           "comp_offset_sigma", "delay_sigma"}
CORNERS = ("tt", "ss", "ff")

# blocks whose layout is not drawn yet have no area or wiring figure
BLOCKS = {"comparator", "bias_ref", "log_encoder"}

# stretch rows that the sign-off may leave unmeasured, shown as such
MAY_MISS = {"thermal_span_change", "delay_sigma"}

# a row judged against another limit at ss stands under its own name there
AT_SS = {"comp_latency_10n": "comp_latency_10n_ss"}

# the crossings run one bench, so a cell may list only that bench's rows
CROSSINGS = {"comparator": [f"comp_trip_{level}" for level in
                            ("5m", "10m", "20m", "50m", "100m", "200m", "500m", "800m", "1v0", "1v4")]
             + ["comp_trip_spread"]}


class TableError(RuntimeError):
    pass


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "todas", "cells", "benches", "signoff"],
                                 cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise TableError(f"no commit to name: {error}") from None
    return f"commit {head}" + (" with uncommitted changes" if changed else "")


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows or set(rows[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise TableError(f"{path} is not a signoff values.csv")
    values = {}
    for row in rows:
        where = row["where"].removesuffix(", sigma of 40 samples")
        try:
            values[(row["row"], where)] = float(row["value"])
        except ValueError:
            raise TableError(f"{path}: value {row['value']!r} of {row['row']} is not a number") from None
    return values


def value(values, row, where, digits, path):
    if (row, where) not in values and row in AT_SS and where.startswith("ss"):
        row = AT_SS[row]
    if (row, where) not in values and row in MAY_MISS:
        return "not measured"
    if (row, where) not in values:
        raise TableError(f"{path} holds no {row} at {where}")
    return f"{values[(row, where)]:.{digits}f}"


def dc_table(cell, values_path, report_path, command):
    values = read_values(values_path)
    report = Path(report_path)
    if not report.is_file():
        raise TableError(f"{report} is missing")
    figures = json.loads(report.read_text()).get("figures", {})
    rows = []
    for name, label, digits, *setting in CELLS[cell]:
        if name in SAMPLED:
            rows.append([label, value(values, name, "tt", digits, values_path), "", ""])
            continue
        at = f" {setting[0]}" if setting else ""
        held = setting[1] if len(setting) > 1 else CORNERS
        rows.append([label] + [value(values, name, corner + at, digits, values_path) if corner in held else ""
                               for corner in CORNERS])
    drawn = () if cell in BLOCKS else ((f"{cell}.area_um2", "cell area (um2)"),
                                       (f"{cell}.wiring_fF", "wiring capacitance, extracted (fF)"))
    for key, label in drawn:
        if key not in figures:
            raise TableError(f"{report} holds no figure {key}")
        rows.append([label, f"{figures[key]:.2f}", "", ""])
    return [f"The figures below were generated by doc/datasheet_tables.py from `{command}` at {commit()}.",
            ""] + list_table(["Figure", "tt", "ss", "ff"], rows)


def crossings_table(cell, runs, command):
    columns, header = [], ["Figure"]
    for label, where, path in runs:
        columns.append((read_values(path), where, path))
        header.append(label)
    chosen = CROSSINGS.get(cell)
    rows = [[label] + [value(values, name, where, digits, path) for values, where, path in columns]
            for name, label, digits, *setting in CELLS[cell]
            if (chosen is None or name in chosen) and not setting]
    return [f"The figures below were generated by doc/datasheet_tables.py from `{command}` at {commit()}.",
            ""] + list_table(header, rows)


# ----------------------------------------------------------------------------
#  Bench costs
# ----------------------------------------------------------------------------
# Every ngspice run prints its own CPU time (benches/run_cpu.sh). The logs of
# a sign-off run lie in spec/BENCH/POINT/; a command bench keeps a log for
# each deck it ran beside its command.log.

CPU_LINE = re.compile(r"^run_cpu_s = (\S+)\s*$", re.M)
NOT_NGSPICE = {"command.log", "post.log"}


def run_cpu(path):
    found = CPU_LINE.findall(path.read_text(errors="replace"))
    if len(found) != 1:
        raise TableError(f"{path} holds {len(found)} run_cpu_s lines, one expected")
    try:
        seconds = float(found[0])
    except ValueError:
        seconds = math.nan
    if not math.isfinite(seconds) or seconds < 0:
        raise TableError(f"{path}: run_cpu_s = {found[0]} is not a CPU time")
    return seconds


def bench_costs(folder):
    """{bench: (runs, CPU seconds, longest run in seconds, its log)} of a sign-off run folder."""
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise TableError(f"{spec} is missing")
    costs = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        logs = sorted(log for log in bench.glob("*/*.log") if log.name not in NOT_NGSPICE)
        if not logs:
            raise TableError(f"{bench} holds no run log")
        seconds = [(run_cpu(log), log) for log in logs]
        longest, where = max(seconds, key=lambda pair: pair[0])
        costs[bench.name] = (len(logs), sum(second for second, _ in seconds), longest,
                             where.relative_to(spec))
    return costs


def costs_table(folder, report_path, command):
    costs = bench_costs(folder)
    report = Path(report_path)
    if not report.is_file():
        raise TableError(f"{report} is missing")
    checks = json.loads(report.read_text()).get("checks", {})
    if "spec" not in checks or "seconds" not in checks["spec"]:
        raise TableError(f"{report} holds no time of the spec check")
    rows = [[bench, str(runs), f"{total / 60:.1f}", f"{longest / 60:.1f}", f"spec/{where}"]
            for bench, (runs, total, longest, where) in
            sorted(costs.items(), key=lambda item: -item[1][1])]
    rows.append(["all benches", str(sum(runs for runs, *_ in costs.values())),
                 f"{sum(total for _, total, *_ in costs.values()) / 60:.1f}",
                 f"{max(longest for *_, longest, _ in costs.values()) / 60:.1f}", ""])
    return [f"The figures below were generated by doc/datasheet_tables.py from `{command}` at {commit()}, "
            f"whose spec check took {checks['spec']['seconds'] / 60:.1f} minutes of wall time. Each run's "
            "CPU time is the user and system time that ngspice printed at its end.", ""] + list_table(
        ["Bench", "ngspice runs", "CPU minutes", "Longest run (CPU minutes)", "Longest run"], rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/datasheet_tables.py")
    parser.add_argument("table", choices=["dc", "crossings", "costs"])
    parser.add_argument("--cell", choices=sorted(CELLS))
    parser.add_argument("--values", action="append", default=[],
                        help="values.csv; for crossings LABEL::WHERE::PATH")
    parser.add_argument("--report")
    parser.add_argument("--signoff", help="a sign-off run folder, for costs")
    parser.add_argument("--command", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        if args.table == "costs":
            if not args.signoff or not args.report:
                raise TableError("the costs table needs --signoff and --report")
            lines = costs_table(args.signoff, args.report, args.command)
        elif not args.cell or not args.values:
            raise TableError(f"the {args.table} table needs --cell and --values")
        elif args.table == "dc":
            if not args.report:
                raise TableError("the dc table needs --report")
            lines = dc_table(args.cell, args.values[0], args.report, args.command)
        else:
            runs = []
            for entry in args.values:
                parts = entry.split("::")
                if len(parts) != 3:
                    raise TableError(f"a crossing is LABEL::WHERE::PATH, not {entry!r}")
                runs.append(parts)
            lines = crossings_table(args.cell, runs, args.command)
    except TableError as error:
        print(f"FAIL datasheet_tables: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text("\n".join([".. Generated by doc/datasheet_tables.py; do not edit.", ""] + lines)
                              + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
