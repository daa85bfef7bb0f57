# ============================================================================
#  encoder_figures.py    Encoder figures from a bench's printed delays
# ============================================================================

import math
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import delays as raw_delays  # noqa: E402
from encoder_decks import SWEEP  # noqa: E402

# "name = value" as ngspice's print writes a scalar
PRINTED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s+=\s+(\S+)\s*$")

# CLK edge number of the first measured period of the sweep
FIRST_MEASURED = 3

# A run is void when an inner node of R_REP leaves -0.5 V to VDD + 0.5 V
RREP_MARGIN_V = 0.5

# Supply of each transient of a bench, as a share of VDD, by probe tag
SUPPLIES = {"transfer": {"": 1.0},
            "mismatch": {"": 1.0},
            "supply":   {"nom": 1.0, "low": 0.9, "high": 1.1},
            "startup":  {"fast": 1.0, "slow": 1.0}}


class FigureError(Exception):
    pass


def printed(text):
    """Scalars that ngspice printed, by name; a name printed twice must agree."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = PRINTED.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number_value = float(value)
        except ValueError:
            raise FigureError(f"line {number}: {name} = {value} is not a number") from None
        if not math.isfinite(number_value):
            raise FigureError(f"line {number}: {name} = {value} is not finite")
        if name in found and found[name] != number_value:
            raise FigureError(f"line {number}: {name} printed twice, {found[name]} and {number_value}")
        found[name] = number_value
    return found


def need(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise FigureError(f"not printed: {', '.join(missing)}")
    return [values[name] for name in names]


# ----------------------------------------------------------------------------
#  False state
# ----------------------------------------------------------------------------

def check_rrep(values, supplies):
    """FigureError naming the false state where an R_REP node left its band.

    supplies maps each probe tag of the bench to the supply (V) of its
    transient; every tag must have printed its highest and lowest voltage.
    """
    for tag, supply in supplies.items():
        suffix = f"_{tag}" if tag else ""
        high, low = need(values, f"rrep_high{suffix}_v", f"rrep_low{suffix}_v")
        ceiling = supply + RREP_MARGIN_V
        if high > ceiling or low < -RREP_MARGIN_V:
            worst = high if high > ceiling else low
            raise FigureError(f"false state: an inner node of R_REP reached {worst:.4g} V"
                              + (f" in the {tag} transient" if tag else "")
                              + f", outside {-RREP_MARGIN_V:g} V to {ceiling:.3g} V (VDD + "
                              f"{RREP_MARGIN_V:g} V); the kit's res_xhigh_po body turns negative "
                              "there, so the run is void")


# ----------------------------------------------------------------------------
#  Figures
# ----------------------------------------------------------------------------

def linearity(currents, delays):
    """Largest distance of a delay from the least-squares line in ln(Iin), share of span (%).

    The span is the delay at the smallest current less the one at the largest.
    """
    if len(currents) != len(delays) or len(currents) < 3:
        raise FigureError(f"{len(currents)} currents and {len(delays)} delays; a fit needs "
                          "three pairs or more of each")
    if any(current <= 0 for current in currents):
        raise FigureError("every current must be positive")
    logs = [math.log(current) for current in currents]
    mean_x = sum(logs) / len(logs)
    mean_y = sum(delays) / len(delays)
    slope = (sum((x - mean_x) * (y - mean_y) for x, y in zip(logs, delays))
             / sum((x - mean_x) ** 2 for x in logs))
    worst = max(abs(y - (mean_y + slope * (x - mean_x))) for x, y in zip(logs, delays))
    span = span_of(currents, delays)
    return 100 * worst / span


def span_of(currents, delays):
    low = delays[currents.index(min(currents))]
    high = delays[currents.index(max(currents))]
    span = low - high
    if span <= 0:
        raise FigureError(f"the delay at the smallest current ({low:.6g}) is not longer than at "
                          f"the largest ({high:.6g})")
    return span


def sweep(values):
    tags = [tag for tag, _ in SWEEP]
    currents = [current for _, current in SWEEP]
    delays = need(values, *[f"delay_{tag}_us" for tag in tags])
    return currents, delays


def parse_gap(raw_path, values, level):
    """Largest gap (ns) between each .meas delay of the sweep and delays.py's."""
    plots = raw_delays.read_raw(raw_path)
    if len(plots) != 1:
        raise FigureError(f"{raw_path} holds {len(plots)} plots, one expected")
    periods = raw_delays.plot_delays(plots[0], level)
    gap = 0.0
    for index, (tag, _) in enumerate(SWEEP):
        number = FIRST_MEASURED + index
        if len(periods) < number or periods[number - 1].delay is None:
            raise FigureError(f"{raw_path}: no OUT edge in period {number} ({tag})")
        parsed = periods[number - 1].delay * 1e6
        gap = max(gap, abs(parsed - values[f"delay_{tag}_us"]) * 1e3)
    return gap


def transfer(values, raw_path, level):
    currents, delays = sweep(values)
    idd = need(values, *[f"idd_{tag}_ua" for tag, _ in SWEEP])
    cross_10n, cross_1u = need(values, "cross_10n_us", "cross_1u_us")
    return {"span_us": span_of(currents, delays),
            "linearity_pct": linearity(currents, delays),
            "idd_ua": max(idd),
            "latency_10n_us": values["delay_10n_us"] - cross_10n,
            "latency_1u_us": values["delay_1u_us"] - cross_1u,
            "parse_gap_ns": parse_gap(raw_path, values, level)}


def mismatch(values):
    currents, delays = sweep(values)
    return {"span_us": span_of(currents, delays),
            "linearity_pct": linearity(currents, delays)}


def shift(values, cases, reference, tags):
    """Largest delay shift of the cases from the reference, share of the reference span (%)."""
    span = (need(values, f"delay_{reference}_10n_us")[0]
            - need(values, f"delay_{reference}_1u_us")[0])
    if span <= 0:
        raise FigureError(f"span of {reference} is {span:.6g} us, not positive")
    worst = 0.0
    for case in cases:
        for tag in tags:
            moved, base = need(values, f"delay_{case}_{tag}_us", f"delay_{reference}_{tag}_us")
            worst = max(worst, abs(moved - base))
    return 100 * worst / span


def supply(values):
    return {"shift_pct": shift(values, ["low", "high"], "nom", ["1u", "100n", "10n"])}


# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------

def supply_voltage(environ=os.environ):
    text = environ.get("SIGNOFF_VDD")
    if not text:
        raise FigureError("no supply voltage: SIGNOFF_VDD is not set")
    try:
        vdd = float(text)
    except ValueError:
        raise FigureError(f"SIGNOFF_VDD is {text!r}, not a voltage") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise FigureError(f"SIGNOFF_VDD is {text!r}, not a positive voltage")
    return vdd


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) != 1 or argv[0] not in SUPPLIES:
            raise FigureError(f"usage: encoder_figures.py {'|'.join(SUPPLIES)}")
        bench = argv[0]
        folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
        log = folder / "run.log"
        if not log.is_file():
            raise FigureError(f"{log} does not exist")
        values = printed(log.read_text(errors="replace"))
        vdd = supply_voltage()
        check_rrep(values, {tag: share * vdd for tag, share in SUPPLIES[bench].items()})
        if bench == "transfer":
            figures = transfer(values, folder / "transfer.raw", vdd / 2)
        elif bench == "mismatch":
            figures = mismatch(values)
        elif bench == "supply":
            figures = supply(values)
        else:
            figures = {}
    except (FigureError, raw_delays.RawError) as error:
        print(f"FAIL: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
