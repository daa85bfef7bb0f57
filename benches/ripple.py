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
from encoder_decks import (CPU_TIME, EDGE_NS, FALLBACK, FIRST, OPTIONS, PERIOD, PRIMARY, steps,  # noqa: E402
                           transient)
from encoder_figures import FigureError, check_rrep, need, printed  # noqa: E402

# Ripple in series with the supply, starting after the VDD ramp
RIPPLE_NS   = 50.0
RIPPLE_V    = 0.05
RIPPLE_FROM = 1000.0

# Phase steps of the coarse and fine passes
COARSE_STEPS   = 16
COARSE_STEP_NS = RIPPLE_NS / COARSE_STEPS
FINE_STEP_NS   = RIPPLE_NS / 64
FINE_REACH     = 4

# Most measured phases of one transient, each transient with its own
# start-up period: the coarse parts run 7, 6 and 6 periods, the fine ones 6
# and 5
COARSE_PART = 6
FINE_PART   = 5

# Transients run two at a time. The sign-off gives the command one core, and
# a coarse part took 340 s of CPU with 20 runs on the 8 cores against 105 s
# alone.
PARALLEL = 2

# Clock, in ns
FIRST_NS  = FIRST * 1e3
PERIOD_NS = PERIOD * 1e3

# Iin
CURRENT_TEST   = 1e-7
# The clean 100 nA period follows a 100 nA period, as every rippled one does
CLEAN_CURRENTS = [1e-6, 1e-6, 1e-7, 1e-7, 1e-8]

# A guard against a hung ngspice, never a limit of the design
TIMEOUT_S = 3600

# Run CPU time script, named by its full path in each deck
RUN_CPU = HERE / "run_cpu.sh"

# lines of a run whose step collapsed, which is run once more
STOPPED = re.compile(r"Timestep too small|simulation\(s\) aborted")

# Echoed by a transient that was run again with the fallback method
RETRIED = re.compile(r"^\s*note: R_REP left its band", re.M)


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

    def __init__(self, name, heading, about, currents, period_ns, first_phase_ns, amplitude):
        self.name = name
        self.heading = heading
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


def part_sizes(count, largest):
    """Sizes of the fewest parts of at most largest phases that hold count phases, as even as can be."""
    if count < 1 or largest < 1:
        raise BenchError(f"cannot split {count} phases into parts of {largest}")
    parts = -(-count // largest)
    return [count // parts + (index < count % parts) for index in range(parts)]


def split(kind, about, phases_ns, period_ns, largest):
    """Rippled 100 nA passes that measure phases_ns in order, each after its own start-up period.

    Each phase must follow the one before it by the clock period modulo the
    ripple period, as coarse_phases() and fine_phases() do.
    """
    passes, first = [], 0
    sizes = part_sizes(len(phases_ns), largest)
    for number, size in enumerate(sizes, 1):
        passes.append(Pass(f"ripple_{kind}_{number}", f"{kind} pass, part {number} of {len(sizes)}",
                           about, [CURRENT_TEST] * (size + 1), period_ns, phases_ns[first], RIPPLE_V))
        first += size
    return passes


def clean_pass():
    # A ripple source of zero amplitude keeps the breakpoints, and so the time
    # steps, of the rippled runs, to avoid reading a step change as a shift.
    return Pass("ripple_clean", "clean pass", "Clean delays at 1 uA, 100 nA and 10 nA",
                CLEAN_CURRENTS, PERIOD_NS + COARSE_STEP_NS, 0.0, 0.0)


def coarse_passes():
    return split("coarse", "100 nA delay at the coarse ripple phases", coarse_phases(),
                 PERIOD_NS + COARSE_STEP_NS, COARSE_PART)


def fine_passes(worst_ns):
    return split("fine", "100 nA delay at the fine phases round the worst", fine_phases(worst_ns),
                 PERIOD_NS + FINE_STEP_NS, FINE_PART)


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


def cpu_line():
    """The CPU time line of the deck benches, with run_cpu.sh at its own path."""
    stem = "$ROOT/benches/run_cpu.sh"
    if stem not in CPU_TIME:
        raise BenchError(f"cannot place run_cpu.sh in {CPU_TIME.strip()!r}")
    return CPU_TIME.replace(stem, str(RUN_CPU))


def deck(run, header, netlist):
    ripple_high = RIPPLE_NS / 2 - EDGE_NS
    clock_high = run.period_ns / 2 - EDGE_NS
    level = f"{run.amplitude:g}"
    low = f"-{level}" if run.amplitude else level
    lines = title(run.name, "ripple.py", f"ripple bench, {run.heading}", run.about)
    lines += [f".include {header}",
              f".include {netlist}",
              OPTIONS,
              ".csparam vdd_level = {vdd}",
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
              ".control"]
    lines += transient(ns(run.stop_ns))
    lines += [f"  write {run.name}.raw v(clk) v(out)",
              cpu_line(),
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
            self.vdd = float(environ["SIGNOFF_VDD"])
        except ValueError:
            raise BenchError(f"SIGNOFF_VDD is {environ['SIGNOFF_VDD']!r}, not a voltage") from None
        if not 0 < self.vdd < float("inf"):
            raise BenchError(f"SIGNOFF_VDD is {environ['SIGNOFF_VDD']!r}, not a positive voltage")
        self.level = self.vdd / 2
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


def run_batch(folder, names):
    """ngspice -b on each NAME.sp in folder side by side; the failure of each, or None."""
    started = []
    for name in names:
        (folder / f"{name}.raw").unlink(missing_ok=True)
        log = open(folder / f"{name}.log", "w")
        # line buffered, so a message on stderr cannot split a printed number
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", f"{name}.sp"], cwd=folder,
                                   stdout=log, stderr=subprocess.STDOUT)
        started.append((name, process, log, time.monotonic()))
    failures = {}
    for name, process, log, begun in started:
        try:
            code = process.wait(timeout=max(1.0, TIMEOUT_S - (time.monotonic() - begun)))
        except subprocess.TimeoutExpired:
            process.kill()
            process.wait()
            code = None
        log.close()
        if code is None:
            failures[name] = f"{name}: ngspice still running after {TIMEOUT_S} s, stopped"
        elif code != 0:
            failures[name] = f"{name}: ngspice exit code {code}; see {folder / (name + '.log')}"
        else:
            text = (folder / f"{name}.log").read_text(errors="replace")
            bad = [line.strip() for line in text.splitlines() if ERROR.search(line)]
            failures[name] = f"{name}: ngspice printed {bad[0][:160]!r}" if bad else None
            if bad and all(STOPPED.search(line) for line in bad):
                failures[name] = STOPPED
    return failures


def run_decks(folder, names, parallel=None):
    """ngspice -b on each NAME.sp in folder, parallel at a time (all at once by default).

    A run whose step collapsed is run once more with the fallback method,
    its first log kept as NAME_stopped.log. Raises BenchError on any other
    failure, or when the second run fails too.
    """
    names = list(names)
    parallel = parallel or len(names)
    for index in range(0, len(names), parallel):
        failures = run_batch(folder, names[index:index + parallel])
        stopped = [name for name, failure in failures.items() if failure is STOPPED]
        for name in stopped:
            deck = folder / f"{name}.sp"
            text = deck.read_text()
            if OPTIONS not in text.splitlines():
                raise BenchError(f"{name}: its step collapsed, and its deck holds no {OPTIONS!r} to change")
            (folder / f"{name}.log").rename(folder / f"{name}_stopped.log")
            deck.write_text(text.replace(OPTIONS + "\n", OPTIONS.replace(PRIMARY, FALLBACK) + "\n", 1))
            # signoff takes ngspice's failure words in a command's output as a
            # failed run; this run is replaced, so the note does not quote them
            note(f"{name}: the time step collapsed, run again with {FALLBACK}; "
                 f"the first log is {name}_stopped.log")
        if stopped:
            failures |= run_batch(folder, stopped)
        failure = next((failure for failure in failures.values() if failure), None)
        if failure is STOPPED:
            failure = "the time step of a run collapsed twice"
        if failure:
            raise BenchError(failure)


class RunLog:
    """What a run's log printed: its R_REP range, its CPU time and any retry."""

    def __init__(self, name, text, vdd):
        self.name = name
        try:
            self.values = printed(text)
            check_rrep(self.values, {"": vdd})
            self.cpu_s, = need(self.values, "run_cpu_s")
        except FigureError as error:
            raise BenchError(f"{name}: {error}") from None
        self.retried = RETRIED.search(text) is not None


def read_logs(folder, names, vdd):
    """RunLog of each run; every run whose log is void is named in one BenchError."""
    logs, void = [], []
    for name in names:
        try:
            text = (folder / f"{name}.log").read_text(errors="replace")
            logs.append(RunLog(name, text, vdd))
        except OSError as error:
            void.append(f"{name}: cannot read its log ({error.strerror})")
        except BenchError as error:
            void.append(str(error))
    if void:
        raise BenchError("; ".join(void))
    return logs


def report_logs(logs, compared):
    """Notes of the CPU time of each run and of every run that was retried.

    compared(name) names the runs whose figures a run is compared with.
    """
    note("CPU s per run: " + ", ".join(f"{log.name} {log.cpu_s:.1f}" for log in logs))
    for log in logs:
        if log.retried:
            note(f"{log.name} was run again with {FALLBACK} after R_REP left its band, so its "
                 f"integration method differs from that of {compared(log.name)}")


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
    """Delays of each run, all run together, once every log has passed."""
    for run in runs:
        text = "\n".join(deck(run, setting.header, setting.netlist)) + "\n"
        (setting.folder / f"{run.name}.sp").write_text(text)
    names = [run.name for run in runs]
    run_decks(setting.folder, names, PARALLEL)
    report_logs(read_logs(setting.folder, names, setting.vdd),
                lambda name: "the rippled runs" if name == "ripple_clean" else "the clean pass")
    return [period_delays(setting.folder / f"{run.name}.raw", run.edges, run.stop_ns * 1e-9,
                          setting.level)
            for run in runs]


def measured(runs, delays):
    """(run name, phase in ns, delay in us or None) of every measured period."""
    return [(run.name, phase_ns, delay) for run, run_delays in zip(runs, delays)
            for phase_ns, delay in zip(run.phases(), run_delays[1:])]


def main():
    figures = {}
    try:
        setting = Setting()
        setting.netlist_text()
        setting.write_init()

        # clean and coarse passes together
        clean, coarse = clean_pass(), coarse_passes()
        clean_delays, *coarse_delays = simulate(setting, [clean] + coarse)
        rows = measured(coarse, coarse_delays)
        rippled = [(phase_ns, delay) for _, phase_ns, delay in rows]
        table = [(clean.name, None, delay) for delay in clean_delays[1:]] + rows

        clean_100n = clean_delays[3]
        if clean_100n is not None:
            figures["clean_100n_us"] = clean_100n
        span = None
        if None not in (clean_delays[1], clean_delays[4]):
            span = figures["span_us"] = span_of(clean_delays[1], clean_delays[4])

        # fine passes round the worst coarse phase
        if span is None or clean_100n is None or None in [row[-1] for row in rippled]:
            note("a period of the clean or coarse pass has no OUT edge, so shift_pct is not printed")
        else:
            _, worst_ns = shift(clean_100n, span, rippled)
            fine = fine_passes(worst_ns)
            rows = measured(fine, simulate(setting, fine))
            table += rows
            if None in [row[-1] for row in rows]:
                note("a period of the fine pass has no OUT edge, so shift_pct is not printed")
            else:
                rippled += [(phase_ns, delay) for _, phase_ns, delay in rows]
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
    lines = ["# Generated by benches/ripple.py: delay of each measured period and its shift",
             f"{'run':16} {'phase_ns':>10} {'delay_us':>12} {'shift_ns':>10}"]
    for run, phase_ns, delay in table:
        phase_text = "-" if phase_ns is None else f"{phase_ns:.5f}"
        delay_text = "none" if delay is None else f"{delay:.6f}"
        moved = "-" if None in (delay, clean_100n, phase_ns) else f"{(delay - clean_100n) * 1e3:.2f}"
        lines.append(f"{run:16} {phase_text:>10} {delay_text:>12} {moved:>10}")
    path.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    sys.exit(main())
