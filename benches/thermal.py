# ============================================================================
#  thermal.py    Log encoder span at -40, 27 and 85 C
# ============================================================================

import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

from encoder_decks import EDGE_NS, edge, sources, steps, transient  # noqa: E402
from encoder_figures import FigureError, printed  # noqa: E402
from ripple import (PARALLEL, BenchError, Setting, cpu_line, note, period_delays,  # noqa: E402
                    read_logs, report_logs, run_decks, title)

TEMPERATURES = [("m40", -40), ("27", 27), ("85", 85)]

# Start-up period at 1 uA, then 1 uA and 10 nA
CURRENTS = [1e-6, 1e-6, 1e-8]

# Body coefficients of res_xhigh_po in the kit's model card:
#   .model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25
TC1_BASE  = -1.47e-3
TC1_SHEET = -5e-7
TC2       = 2.7e-6
TNOM      = 25.0

# The card's effective length is l - 0.0592 (um)
LENGTH_TRIM = 0.0592

SHEET_PARAMETER = "sw_sky130_fd_pr__res_xhigh_po_rs"
XHIGH_MODEL = re.compile(r"sky130_fd_pr__res_xhigh_po(_\w+)?", re.I)
LENGTH = re.compile(r"(?<=[\s+])(l\s*=\s*)(\S+)", re.I)


class NetlistError(ValueError):
    pass


# ----------------------------------------------------------------------------
#  Resistor scaling
# ----------------------------------------------------------------------------

def factor(temp, sheet):
    """Body resistance at temp (C) over that at tnom, from the card's tc1 and tc2."""
    tc1 = TC1_BASE + TC1_SHEET * sheet
    delta = temp - TNOM
    return 1 + tc1 * delta + TC2 * delta ** 2


def instances(lines):
    """(first, last) line indices of each statement; a statement runs on through its + lines."""
    statements = []
    for index, line in enumerate(lines):
        if line.startswith("+") and statements:
            statements[-1][1] = index
        else:
            statements.append([index, index])
    return statements


def is_xhigh(words):
    if not words or not words[0][:1].lower() == "x":
        return False
    names = [word for word in words[1:] if "=" not in word]
    return bool(names) and XHIGH_MODEL.fullmatch(names[-1]) is not None


def scale_resistors(text, scale):
    """The netlist with the body of every res_xhigh_po instance scaled by scale.

    The body is rs * (l - 0.0592) / weff in the card, so l is rewritten to
    0.0592 + scale * (l - 0.0592). The card also takes l for the poly
    capacitance (l + 2.08) and the voltage coefficient's field, which then
    follow the scale as well.
    """
    lines = text.split("\n")
    count = 0
    for first, last in instances(lines):
        statement = " ".join(line.lstrip("+") for line in lines[first:last + 1])
        words = re.sub(r"\s*=\s*", "=", statement).split()
        if not is_xhigh(words):
            continue
        found = [(index, match) for index in range(first, last + 1)
                 for match in LENGTH.finditer(" " + lines[index])]
        if len(found) != 1:
            raise NetlistError(f"line {first + 1}: {len(found)} l= settings in "
                               f"{lines[first].strip()[:80]!r}, one expected")
        index, match = found[0]
        try:
            length = float(match[2])
        except ValueError:
            raise NetlistError(f"line {index + 1}: cannot read l={match[2]}") from None
        if length <= LENGTH_TRIM:
            raise NetlistError(f"line {index + 1}: l={match[2]} is no longer than the trim")
        scaled = LENGTH_TRIM + scale * (length - LENGTH_TRIM)
        start, end = match.span(2)
        lines[index] = lines[index][:start - 1] + f"{scaled:.10g}" + lines[index][end - 1:]
        count += 1
    if not count:
        raise NetlistError("no res_xhigh_po instance to scale")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
#  Figures
# ----------------------------------------------------------------------------

def span(delay_1u, delay_10n):
    """delay(10 nA) - delay(1 uA), or None when either is missing."""
    if delay_1u is None or delay_10n is None:
        return None
    value = delay_10n - delay_1u
    if value <= 0:
        raise FigureError(f"span {value:.6g} us is not positive")
    return value


def span_change(cold, room, hot):
    """100 |hot - cold| / room (%), or None when a span is missing."""
    if None in (cold, room, hot):
        return None
    return 100 * abs(hot - cold) / room


# ----------------------------------------------------------------------------
#  Decks
# ----------------------------------------------------------------------------

def sheet_resistance(setting):
    """The corner's res_xhigh_po sheet resistance, as ngspice reads the header."""
    name = "thermal_sheet"
    (setting.folder / f"{name}.sp").write_text("\n".join(
        ["* log encoder thermal bench, sheet resistance probe, written by benches/thermal.py",
         f".include {setting.header}",
         f".csparam sheet = {{{SHEET_PARAMETER}}}",
         "Vprobe probe 0 0",
         "Rprobe probe 0 1k",
         ".control",
         "  op",
         "  print sheet",
         cpu_line(),
         ".endc",
         ".end"]) + "\n")
    run_decks(setting.folder, [name])
    values = printed((setting.folder / f"{name}.log").read_text(errors="replace"))
    if "sheet" not in values:
        raise BenchError(f"{name}.log: {SHEET_PARAMETER} not printed")
    return values["sheet"]


def deck(name, temp, header, netlist, scaled):
    if scaled:
        about = "resistors scaled by the card's tc1 and tc2"
        heading = (f"thermal bench at {temp} C, res_xhigh_po scaled by the card's tc1 and tc2 "
                   "because ngspice applies neither to the kit's model")
    else:
        about = "kit resistor model, no temperature coefficient"
        heading = f"thermal bench at {temp} C, kit res_xhigh_po model as ngspice applies it"
    stop = edge(len(CURRENTS) + 1) - EDGE_NS / 2e3
    lines = title(name, "thermal.py", heading, about)
    lines += [f".include {header}",
              f".temp {temp}",
              f".include {netlist}"]
    lines += sources(steps(CURRENTS, 1))
    lines += [".control"] + transient(f"{stop:g}u")
    lines += [f"  write {name}.raw v(clk) v(out)",
              cpu_line(),
              ".endc",
              ".end"]
    return lines, stop * 1e-6


def check_temperature(log, temp):
    """Every analysis of the log ran at temp, and at least one did."""
    found = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log.read_text())}
    if found != {float(temp)}:
        raise BenchError(f"{log.name}: analyses at {sorted(found)} C, only {temp} C expected")


# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------

def compared(name):
    """The runs whose spans a thermal run is compared with."""
    kind = "kit" if name.startswith("thermal_kit_") else "scaled"
    return f"the other {kind} runs"


def main():
    figures = {}
    try:
        setting = Setting()
        netlist = setting.netlist_text()
        setting.write_init()
        sheet = sheet_resistance(setting)
        figures["sheet_ohm"] = sheet

        # kit and scaled runs of one temperature side by side
        runs = []
        for tag, temp in TEMPERATURES:
            scale = factor(temp, sheet)
            figures[f"tc_factor_{tag}"] = scale
            scaled_netlist = setting.folder / f"thermal_netlist_{tag}.spice"
            scaled_netlist.write_text(scale_resistors(netlist, scale))
            for suffix, path in (("", scaled_netlist), ("_kit", setting.netlist)):
                name = f"thermal{suffix}_{tag}"
                lines, stop = deck(name, temp, setting.header, path, not suffix)
                (setting.folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
                runs.append((name, tag, temp, suffix, stop))
        names = [run[0] for run in runs]
        run_decks(setting.folder, names, PARALLEL)
        report_logs(read_logs(setting.folder, names, setting.vdd), compared)

        spans = {}
        for name, tag, temp, suffix, stop in runs:
            check_temperature(setting.folder / f"{name}.log", temp)
            delays = period_delays(setting.folder / f"{name}.raw", len(CURRENTS), stop, setting.level)
            for current, delay in (("1u", delays[1]), ("10n", delays[2])):
                if delay is None:
                    note(f"{name}: no OUT edge in the {current} period")
                else:
                    figures[f"delay_{current}_{tag}{suffix}_us"] = delay
            spans[tag, suffix] = span(delays[1], delays[2])
            if spans[tag, suffix] is not None:
                figures[f"span_{tag}{suffix}_us"] = spans[tag, suffix]
        for suffix in ("", "_kit"):
            change = span_change(*(spans[tag, suffix] for tag, _ in TEMPERATURES))
            if change is None:
                kind = "kit" if suffix else "scaled"
                note(f"a {kind} span is missing, so span_change{suffix}_pct is not printed")
            else:
                figures[f"span_change{suffix}_pct"] = change
    except (BenchError, FigureError, NetlistError, OSError) as error:
        print(f"FAIL: {error}")
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
