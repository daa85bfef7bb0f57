# ============================================================================
#  ripple.py    Log encoder delay shift under VDD ripple
# ============================================================================

import os
import pathlib
import re
import subprocess
import sys
import time

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import delays as raw_delays  # noqa: E402
from encoder_decks import EDGE_NS, FIRST, OPTIONS, PERIOD, START, TRAN_LIMIT, steps  # noqa: E402
from encoder_figures import FigureError  # noqa: E402

# Ripple in series with the supply, starting after the VDD ramp
RIPPLE_NS   = 50.0
RIPPLE_V    = 0.05
RIPPLE_FROM = 1000.0

# Phase steps of the coarse and fine passes
COARSE_STEPS   = 16
COARSE_STEP_NS = RIPPLE_NS / COARSE_STEPS
FINE_STEP_NS   = RIPPLE_NS / 64
FINE_REACH     = 4

# Clock, in ns
FIRST_NS  = FIRST * 1e3
PERIOD_NS = PERIOD * 1e3

# Iin
CURRENT_TEST   = 1e-7
# The clean 100 nA period follows a 100 nA period, as every rippled one does
CLEAN_CURRENTS = [1e-6, 1e-6, 1e-7, 1e-7, 1e-8]

# A guard against a hung ngspice, never a limit of the design
TIMEOUT_S = 3600
PARALLEL  = 2


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
#  Phase arithmetic
# ----------------------------------------------------------------------------
# Times are in ns. Every value here is a multiple of 1/64 ns, which binary
# floating point holds exactly, so phases compare exactly.

def clock_edge(number, period_ns, first_ns=FIRST_NS):
    """Start (ns) of the rise of CLK edge number, counted from 1."""
    return first_ns + (number - 1) * period_ns


def phase(number, first_ns, period_ns, ripple_start_ns, ripple_ns=RIPPLE_NS):
    """Time (ns) from the last ripple rise to CLK edge number, both edges 2 ns long."""
    return (clock_edge(number, period_ns, first_ns) - ripple_start_ns) % ripple_ns


def coarse_phases():
    return [step * COARSE_STEP_NS for step in range(COARSE_STEPS)]


def fine_phases(worst_ns):
    """Nine phases 0.78125 ns apart, centred on worst_ns and wrapped into [0, 50)."""
    return [(worst_ns + step * FINE_STEP_NS) % RIPPLE_NS
            for step in range(-FINE_REACH, FINE_REACH + 1)]


def ripple_start(wanted_ns, edge_ns, ripple_ns=RIPPLE_NS, earliest_ns=RIPPLE_FROM):
    """Ripple delay, at or after earliest_ns, that puts the CLK edge at edge_ns on wanted_ns."""
    return earliest_ns + (edge_ns - wanted_ns - earliest_ns) % ripple_ns


# ----------------------------------------------------------------------------
#  Passes
# ----------------------------------------------------------------------------

class Pass:
    """One transient: a start-up period, then measured periods at a lengthened clock."""

    def __init__(self, name, about, currents, period_ns, first_phase_ns, amplitude):
        self.name = name
        self.about = about
        self.currents = currents
        self.period_ns = period_ns
        self.amplitude = amplitude
        self.ripple_start_ns = ripple_start(first_phase_ns, clock_edge(2, period_ns))

    @property
    def edges(self):
        return len(self.currents)

    @property
    def stop_ns(self):
        return clock_edge(self.edges + 1, self.period_ns)

    def phases(self):
        """Phase of each measured CLK edge, from edge 2 on."""
        return [phase(number, FIRST_NS, self.period_ns, self.ripple_start_ns)
                for number in range(2, self.edges + 1)]


def clean_pass():
    # A ripple source of zero amplitude keeps the breakpoints, and so the time
    # steps, of the rippled runs, to avoid reading a step change as a shift.
    return Pass("ripple_clean", "Clean delays at 1 uA, 100 nA and 10 nA", CLEAN_CURRENTS,
                PERIOD_NS + COARSE_STEP_NS, 0.0, 0.0)


def coarse_pass():
    return Pass("ripple_coarse", "100 nA delay at 16 ripple phases", [CURRENT_TEST] * (COARSE_STEPS + 1),
                PERIOD_NS + COARSE_STEP_NS, 0.0, RIPPLE_V)


def fine_pass(worst_ns):
    first = (worst_ns - FINE_REACH * FINE_STEP_NS) % RIPPLE_NS
    return Pass("ripple_fine", "100 nA delay at 9 phases round the worst",
                [CURRENT_TEST] * (2 * FINE_REACH + 2), PERIOD_NS + FINE_STEP_NS, first, RIPPLE_V)


# ----------------------------------------------------------------------------
#  Decks
# ----------------------------------------------------------------------------

def ns(value):
    """A time in ns as ngspice reads it, with every digit it has."""
    return f"{value:.6f}".rstrip("0").rstrip(".") + "n"


def title(name, writer, title_text, about):
    return [f"* log encoder {title_text}, written by benches/{writer}",
            "* " + "=" * 76,
            f"*  {name}.sp    {about}",
            "* " + "=" * 76,
            ""]


def current_source(currents, period_ns):
    """Iin holding currents[k] for the period of CLK edge k + 1, stepped as encoder_decks.steps()."""
    return steps(currents, 1, clock=lambda number: (clock_edge(number, period_ns) + EDGE_NS / 2) / 1e3)


def deck(run, header, netlist):
    ripple_high = RIPPLE_NS / 2 - EDGE_NS
    clock_high = run.period_ns / 2 - EDGE_NS
    level = f"{run.amplitude:g}"
    low = f"-{level}" if run.amplitude else level
    lines = title(run.name, "ripple.py", f"ripple bench, {run.name.split('_')[1]} pass", run.about)
    lines += [f".include {header}",
              f".include {netlist}",
              OPTIONS,
              "",
              "Vdd    vdd_in 0      pwl(0 0 0.5u {vdd})",
              f"Vrip   vdd    vdd_in pulse({low} {level} {ns(run.ripple_start_ns)} {EDGE_NS:g}n "
              f"{EDGE_NS:g}n {ns(ripple_high)} {ns(RIPPLE_NS)})",
              "Vsrc   vsrc   0      pwl(0 0 0.5u 1.8)",
              f"Iin    vsrc   iin    {current_source(run.currents, run.period_ns)}",
              f"Vclk   clk    0      pulse(0 {{vdd}} {ns(FIRST_NS)} {EDGE_NS:g}n {EDGE_NS:g}n "
              f"{ns(clock_high)} {ns(run.period_ns)})",
              "Cout   out    0      50f",
              "Xdut   vdd    0      clk   iin   out   log_encoder",
              "",
              ".control",
              f"  tran 2n {ns(run.stop_ns)} 0 {TRAN_LIMIT} {START}",
              f"  write {run.name}.raw v(clk) v(out)",
              ".endc",
              ".end"]
    return lines


# ----------------------------------------------------------------------------
#  Running ngspice
# ----------------------------------------------------------------------------

# lines of an ngspice log that void its run
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|"
                   r"Unable to open input file|^Undefined parameter")


class Setting:
    """What signoff passes to a command bench."""

    def __init__(self, environ=os.environ):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
                   if not environ.get(name)]
        if missing:
            raise BenchError(f"not set: {', '.join(missing)}")
        self.folder = pathlib.Path(environ["SIGNOFF_DIR"]).resolve()
        self.header = pathlib.Path(environ["SIGNOFF_HEADER"]).resolve()
        self.netlist = pathlib.Path(environ["SIGNOFF_NETLIST"]).resolve()
        try:
            self.level = float(environ["SIGNOFF_VDD"]) / 2
        except ValueError:
            raise BenchError(f"SIGNOFF_VDD is {environ['SIGNOFF_VDD']!r}, not a voltage") from None
        for path in (self.folder, self.header, self.netlist):
            if not path.exists():
                raise BenchError(f"{path} does not exist")
        self.userinit = environ.get("SPICE_USERINIT_DIR")

    def netlist_text(self, cell="log_encoder"):
        text = self.netlist.read_text()
        if not re.search(rf"(?im)^\.subckt\s+{cell}\s", text):
            raise BenchError(f"{self.netlist} holds no subcircuit {cell}")
        return text

    def write_init(self):
        # A .spiceinit in the run folder hides signoff's own, so its lines are
        # carried over (ngbehavior among them) and only the thread count is set.
        lines = []
        if self.userinit:
            source = pathlib.Path(self.userinit) / ".spiceinit"
            if source.is_file():
                lines = [line for line in source.read_text().splitlines()
                         if "num_threads" not in line]
        (self.folder / ".spiceinit").write_text("\n".join(lines + ["set num_threads=1"]) + "\n")


def run_decks(folder, names, parallel=PARALLEL):
    """ngspice -b on each NAME.sp in folder, parallel at a time; raises BenchError on any failure."""
    names = list(names)
    for index in range(0, len(names), parallel):
        started = []
        for name in names[index:index + parallel]:
            (folder / f"{name}.raw").unlink(missing_ok=True)
            log = open(folder / f"{name}.log", "w")
            # line buffered, so a message on stderr cannot split a printed number
            process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", f"{name}.sp"], cwd=folder,
                                       stdout=log, stderr=subprocess.STDOUT)
            started.append((name, process, log, time.monotonic()))
        failure = None
        for name, process, log, begun in started:
            try:
                code = process.wait(timeout=max(1.0, TIMEOUT_S - (time.monotonic() - begun)))
            except subprocess.TimeoutExpired:
                process.kill()
                process.wait()
                code = None
            log.close()
            if failure:
                continue
            if code is None:
                failure = f"{name}: ngspice still running after {TIMEOUT_S} s, stopped"
            elif code != 0:
                failure = f"{name}: ngspice exit code {code}; see {folder / (name + '.log')}"
            else:
                text = (folder / f"{name}.log").read_text(errors="replace")
                bad = [line.strip() for line in text.splitlines() if ERROR.search(line)]
                if bad:
                    failure = f"{name}: ngspice printed {bad[0][:160]!r}"
        if failure:
            raise BenchError(failure)


def period_delays(path, edges, stop_s, level):
    """Delay (us) of each of the edges periods in a raw file, None where OUT has no edge."""
    try:
        plots = raw_delays.read_raw(path)
        if len(plots) != 1:
            raise BenchError(f"{path} holds {len(plots)} plots, one expected")
        end = plots[0].column("time")[-1]
        if end < stop_s * (1 - 1e-9):
            raise BenchError(f"{path} ends at {end * 1e6:.6g} us, before {stop_s * 1e6:.6g} us")
        periods = raw_delays.plot_delays(plots[0], level)
    except raw_delays.RawError as error:
        raise BenchError(str(error)) from None
    if len(periods) != edges:
        raise BenchError(f"{path}: {len(periods)} CLK edges, {edges} expected")
    return [None if period.delay is None else period.delay * 1e6 for period in periods]


# ----------------------------------------------------------------------------
#  Figures
# ----------------------------------------------------------------------------

def span_of(delay_1u, delay_10n):
    if delay_1u is None or delay_10n is None:
        raise FigureError("no OUT edge at 1 uA or at 10 nA, so no span")
    span = delay_10n - delay_1u
    if span <= 0:
        raise FigureError(f"span {span:.6g} us is not positive")
    return span


def shift(clean, span, rippled):
    """Largest |rippled - clean| as a share (%) of span, and its phase.

    rippled is a list of (phase in ns, delay in us or None); the first of
    equal shifts is kept.
    """
    if clean is None:
        raise FigureError("no clean 100 nA delay")
    if span <= 0:
        raise FigureError(f"span {span:.6g} us is not positive")
    worst, worst_phase = -1.0, None
    for phase_ns, delay in rippled:
        if delay is None:
            raise FigureError(f"no OUT edge at ripple phase {phase_ns:g} ns")
        if abs(delay - clean) > worst:
            worst, worst_phase = abs(delay - clean), phase_ns
    if worst_phase is None:
        raise FigureError("no rippled delay")
    return 100 * worst / span, worst_phase


def note(text):
    print(f"note: {text}", file=sys.stderr)


# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------

def simulate(setting, runs):
    for run in runs:
        text = "\n".join(deck(run, setting.header, setting.netlist)) + "\n"
        (setting.folder / f"{run.name}.sp").write_text(text)
    run_decks(setting.folder, [run.name for run in runs])
    return [period_delays(setting.folder / f"{run.name}.raw", run.edges, run.stop_ns * 1e-9,
                          setting.level)
            for run in runs]


def main():
    figures = {}
    try:
        setting = Setting()
        setting.netlist_text()
        setting.write_init()

        # clean and coarse passes side by side
        clean, coarse = clean_pass(), coarse_pass()
        clean_delays, coarse_delays = simulate(setting, [clean, coarse])
        rippled = list(zip(coarse.phases(), coarse_delays[1:]))
        table = [("clean", None, delay) for delay in clean_delays[1:]]
        table += [("coarse", phase_ns, delay) for phase_ns, delay in rippled]

        clean_100n = clean_delays[3]
        if clean_100n is not None:
            figures["clean_100n_us"] = clean_100n
        span = None
        if None not in (clean_delays[1], clean_delays[4]):
            span = figures["span_us"] = span_of(clean_delays[1], clean_delays[4])

        # fine pass round the worst coarse phase
        if span is None or clean_100n is None or None in coarse_delays[1:]:
            note("a period of the clean or coarse pass has no OUT edge, so shift_pct is not printed")
        else:
            _, worst_ns = shift(clean_100n, span, rippled)
            fine = fine_pass(worst_ns)
            fine_delays, = simulate(setting, [fine])
            table += [("fine", phase_ns, delay)
                      for phase_ns, delay in zip(fine.phases(), fine_delays[1:])]
            if None in fine_delays[1:]:
                note("a period of the fine pass has no OUT edge, so shift_pct is not printed")
            else:
                rippled += list(zip(fine.phases(), fine_delays[1:]))
                figures["shift_pct"], figures["worst_phase_ns"] = shift(clean_100n, span, rippled)
        write_table(setting.folder / "ripple_phases.txt", table, clean_100n)
    except (BenchError, FigureError, OSError) as error:
        print(f"FAIL: {error}")
        return 1

    for name in ("shift_pct", "worst_phase_ns", "clean_100n_us", "span_us"):
        if name in figures:
            print(f"{name} = {figures[name]:.6g}")
    return 0


def write_table(path, table, clean_100n):
    lines = [f"{'run':8} {'phase_ns':>10} {'delay_us':>12} {'shift_ns':>10}"]
    for run, phase_ns, delay in table:
        phase_text = "-" if phase_ns is None else f"{phase_ns:.5f}"
        delay_text = "none" if delay is None else f"{delay:.6f}"
        moved = "-" if None in (delay, clean_100n, phase_ns) else f"{(delay - clean_100n) * 1e3:.2f}"
        lines.append(f"{run:8} {phase_text:>10} {delay_text:>12} {moved:>10}")
    path.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    sys.exit(main())
