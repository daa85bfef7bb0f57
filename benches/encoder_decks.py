# ============================================================================
#  encoder_decks.py    Writes the log encoder's transient benches
# ============================================================================

import math
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent

# CLK edges at 2 us and every 10 us after, each crossing VDD/2 1 ns in
PERIOD  = 10.0
FIRST   = 2.0
EDGE_NS = 2.0

# Iin of the transfer sweep, 1 uA down to 10 nA in nine log steps
SWEEP = [("1u", 1e-6), ("562n", 10 ** -6.25), ("316n", 10 ** -6.5), ("178n", 10 ** -6.75),
         ("100n", 1e-7), ("56n", 10 ** -7.25), ("32n", 10 ** -7.5), ("18n", 10 ** -7.75),
         ("10n", 1e-8)]

# A 10 ns step limit with reltol 1e-4 keeps the delays within 6 ns of a 1 ns
# limit at tt and ss and within 26 ns at ff and 10 nA, in about a third of
# the run time of a 2 ns limit.
TRAN_LIMIT = "10n"

# The 10 ms ramp runs at a 1 us step limit. At tt its delays came within
# 60 ns of a 100 ns limit, in a fifth of the CPU time; the rows only ask
# for an edge inside the period.
SLOW_LIMIT = "1u"

# Every transient starts from discharged nodes and skips the operating
# point, because the kit's res_xhigh_po body turns negative at large
# voltages and ngspice can settle on a false operating point with every
# source at zero: IIN near 300 V at -40 C, and CT at -0.66 V in two of 40
# mismatch samples at tt, whose OUT then never rose.
START = "uic"


# Inner nodes of R_REP. The kit's res_xhigh_po body falls to zero resistance
# at about 147 V across a segment, and one bad step can throw these nodes
# onto that branch, a false state that no silicon reaches; each bench prints
# their range so that its post script can void such a run.
RREP_NODES = [f"xdut.xcore.rrep_{index}" for index in range(1, 16)]
RREP_MARGIN_V = 0.5

# Each run prints its own CPU time last, for the bench table of the datasheet
CPU_TIME = "  shell sh $ROOT/benches/run_cpu.sh"

# Every transient integrates with gear. The trapezoidal rule, which the
# benches used before, rings on the stiff inner nodes of the resistor
# chains: in about one run in twenty-five it threw R_REP onto the negative
# branch of the kit's res_xhigh_po body or stopped with "Timestep too
# small". A run whose R_REP nodes still leave -0.5 V to VDD + 0.5 V is run
# once more with the trapezoidal rule, and the post script voids it if
# they leave again.
PRIMARY  = "method=gear"
FALLBACK = "method=trap"
FALLBACK_REASON = "false state"

OPTIONS  = f".options reltol=1e-4 {PRIMARY}"


def edge(number):
    """Time (us) at which CLK edge number (from 1) crosses VDD/2."""
    return FIRST + (number - 1) * PERIOD + EDGE_NS / 2e3


def banner(name, title, about):
    return [f"* log encoder {title}, written by benches/encoder_decks.py",
            "* " + "=" * 76,
            f"*  {name}.sp    {about}",
            "* " + "=" * 76,
            ""]


def sources(current, scale="1"):
    """Supplies, clock, input current and load; current is a pwl list."""
    vdd = "{vdd}" if scale == "1" else f"{{vdd*{scale}}}"
    return [OPTIONS,
            ".csparam vdd_level = {vdd}",
            "",
            f"Vdd    vdd    0     pwl(0 0 0.5u {vdd})",
            "Vsrc   vsrc   0     pwl(0 0 0.5u 1.8)",
            f"Iin    vsrc   iin   {current}",
            f"Vclk   clk    0     pulse(0 {vdd} {FIRST:g}u {EDGE_NS:g}n {EDGE_NS:g}n "
            f"{PERIOD / 2 - EDGE_NS / 1e3:g}u {PERIOD:g}u)",
            "Cout   out    0     50f",
            "Xdut   vdd    0     clk   iin   out   log_encoder",
            ""]


def latest_out(current):
    """Latest OUT edge (us after CLK) at current, a bound over the corners.

    It takes 0.5 us for the reset and the latency, R_T C_T of 1.9 us and I0
    of 2 uA, each above its value at ss or ff.
    """
    return 0.5 + 1.9 * math.log(2e-6 / current)


def step_time(previous_edge, this_edge, previous_current):
    """Time (us) at which Iin moves to the value of the period at this_edge.

    Iin moves 1.5 us after the latest OUT edge of the period before, so CT
    is already below the new IIN level and OUT does not fall again, but at
    least 1 us before its own CLK edge. The comparator takes IIN in during
    the reset: at ss a step from 1 uA to 100 nA only 1 us ahead of its edge
    gave a delay 17 ns shorter than a step 4 us ahead.
    """
    return min(previous_edge + latest_out(previous_current) + 1.5, this_edge - 1.0)


def steps(values, first_period, clock=None):
    """pwl of Iin holding values[k] for the period whose CLK edge is first_period + k.

    clock gives the time (us) of CLK edge number n, edge() by default. The
    sweep runs from the largest current down, and a value equal to the one
    before it needs no step. The first value ramps up with the supplies,
    because a current forced into the unpowered timing core gives ngspice a
    false operating point.
    """
    clock = clock or edge
    points = ["0 0", f"0.5u {values[0]:.6g}"]
    for index in range(1, len(values)):
        if values[index] == values[index - 1]:
            continue
        number = first_period + index
        start = step_time(clock(number - 1), clock(number), values[index - 1])
        points.append(f"{start:.3f}u {values[index - 1]:.6g}")
        points.append(f"{start + 0.01:.3f}u {values[index]:.6g}")
    return "pwl(" + " ".join(points) + ")"


def period(tag, number, level="$halfv", latency=False):
    """Measures of the period that CLK edge number opens."""
    start, end = edge(number), edge(number + 1)
    lines = [f"  meas tran tclk_{tag} when v(clk)={level} rise={number}",
             f"  meas tran tout_{tag} when v(out)={level} rise=1 from={start:.3f}u to={end:.3f}u",
             f"  let delay_{tag}_us = (tout_{tag} - tclk_{tag}) * 1e6",
             f"  meas tran iavg_{tag} avg i(Vdd) from={start:.3f}u to={end:.3f}u",
             f"  let idd_{tag}_ua = -iavg_{tag} * 1e6"]
    if latency:
        lines += [f"  meas tran tcross_{tag} when v(xdut.ct)=v(iin) fall=1 from={start + 0.3:.3f}u "
                  f"to={end:.3f}u",
                  f"  let cross_{tag}_us = (tcross_{tag} - tclk_{tag}) * 1e6"]
    lines.append(f"  print delay_{tag}_us idd_{tag}_ua" + (f" cross_{tag}_us" if latency else ""))
    return lines


def half(scale="1"):
    factor = "" if scale == "1" else f" * {scale}"
    return [f"  let half = vdd_level{factor} / 2", '  set halfv = "$&half"']


def rrep_probe(tag=""):
    """Highest and lowest voltage on the inner nodes of R_REP over the last transient."""
    suffix = f"_{tag}" if tag else ""
    high, low = f"rrep_high{suffix}_v", f"rrep_low{suffix}_v"
    first, *rest = RREP_NODES
    numbers = " ".join(node.rsplit("_", 1)[1] for node in rest)
    stem = first.rsplit("_", 1)[0]
    return [f"  let {high} = vecmax(v({first}))",
            f"  let {low} = vecmin(v({first}))",
            f"  foreach node {numbers}",
            f"    let node_high = vecmax(v({stem}_$node))",
            f"    let node_low = vecmin(v({stem}_$node))",
            f"    if node_high > {high}",
            f"      let {high} = node_high",
            "    end",
            f"    if node_low < {low}",
            f"      let {low} = node_low",
            "    end",
            "  end"]


def transient(stop, limit=TRAN_LIMIT, tag="", scale="1"):
    """A transient to stop, run again with the fallback method if R_REP left its band.

    stop is an ngspice time ("112u"). The lines leave the probe's range
    printed, and the primary method set again for what follows.
    """
    suffix = f"_{tag}" if tag else ""
    high, low = f"rrep_high{suffix}_v", f"rrep_low{suffix}_v"
    supply = "vdd_level" if scale == "1" else f"vdd_level * {scale}"
    run = f"  tran 2n {stop} 0 {limit} {START}"
    lines = [run] + rrep_probe(tag)
    lines += [f"  let rrep_ceiling = {supply} + {RREP_MARGIN_V:g}",
              f"  if {high} > rrep_ceiling | {low} < -{RREP_MARGIN_V:g}",
              f'    echo "note: R_REP left its band ({FALLBACK_REASON}), run again with {FALLBACK}"',
              f"    option {FALLBACK}",
              "  " + run]
    lines += ["  " + line for line in rrep_probe(tag)]
    lines += [f"    option {PRIMARY}",
              "  end",
              f"  print {high} {low}"]
    return lines


# ----------------------------------------------------------------------------
#  Benches
# ----------------------------------------------------------------------------

def sweep_deck(name, title, about, startup=2):
    """Start-up periods at 1 uA, then one period at each current of the sweep."""
    values = [value for _, value in SWEEP]
    first = startup + 1
    stop = edge(first + len(SWEEP)) - EDGE_NS / 2e3
    lines = banner(name, title, about)
    lines += sources(steps([values[0]] + values, startup))
    lines += [".control"] + transient(f"{stop:g}u") + half()
    for index, (tag, _) in enumerate(SWEEP):
        lines += period(tag, first + index, latency=tag in ("1u", "10n"))

    # R_T C_T and V0 from the CT waveform of the 10 nA period
    start = edge(first + len(SWEEP) - 1)
    lines += [f"  meas tran rstb_10n when v(xdut.rstb)=$halfv rise=1 from={start:.3f}u",
              f"  meas tran vct_a find v(xdut.ct) at={start + 1.5:.3f}u",
              f"  meas tran vct_b find v(xdut.ct) at={start + 4.5:.3f}u",
              "  let tau_us = 3 / ln(vct_a / vct_b)",
              f"  let v0_v = vct_a * exp((({start + 1.5:.3f}e-6 - rstb_10n) * 1e6) / tau_us)",
              f"  let rst_ns = (rstb_10n - {start:.3f}e-6) * 1e9",
              "  print tau_us v0_v rst_ns",
              f"  write {name}.raw v(clk) v(out)",
              CPU_TIME,
              ".endc",
              ".end"]
    return lines


def supply_deck():
    """1 uA, 100 nA and 10 nA after one start-up period, at 1.0, 0.9 and 1.1 VDD."""
    tags = [("1u", 1e-6), ("100n", 1e-7), ("10n", 1e-8)]
    values = [value for _, value in tags]
    stop = edge(1 + len(tags) + 1) - EDGE_NS / 2e3
    lines = banner("supply", "supply bench",
                   "Delay shift with VDD at 0.9 and 1.1 times")
    lines += ["* CLK comes from logic on the same supply, so it follows VDD",
              ".param scale = 1"]
    lines += sources(steps([values[0]] + values, 1), scale="scale")
    lines += [".control"]
    for case, scale in (("nom", "1"), ("low", "0.9"), ("high", "1.1")):
        if case != "nom":
            lines += [f"  alterparam scale = {scale}", "  reset"]
        lines += transient(f"{stop:g}u", tag=case, scale=scale) + half(scale)
        for index, (tag, _) in enumerate(tags):
            lines += period(f"{case}_{tag}", 2 + index)
    lines += [CPU_TIME, ".endc", ".end"]
    return lines


def startup_deck():
    """From discharged nodes, VDD in 1 us and in 10 ms, then two CLK periods at 100 nA."""
    lines = banner("startup", "start-up bench",
                   "Delays after VDD ramps of 1 us and 10 ms")
    lines += [OPTIONS,
              ".csparam vdd_level = {vdd}",
              ".param ramp = 1u",
              "",
              "* the clock starts 1 us after the ramp ends",
              "Vdd    vdd    0     pwl(0 0 {ramp} {vdd})",
              "Vsrc   vsrc   0     pwl(0 0 {ramp} 1.8)",
              "Iin    vsrc   iin   pwl(0 0 {ramp} 100n)",
              f"Vclk   clk    0     pulse(0 {{vdd}} {{ramp+1u}} {EDGE_NS:g}n {EDGE_NS:g}n "
              f"{PERIOD / 2 - EDGE_NS / 1e3:g}u {PERIOD:g}u)",
              "Cout   out    0     50f",
              "Xdut   vdd    0     clk   iin   out   log_encoder",
              "",
              ".control"]
    for case, ramp, limit in (("fast", 1e-6, TRAN_LIMIT), ("slow", 10e-3, SLOW_LIMIT)):
        begin = ramp * 1e6 + 1.0 + EDGE_NS / 2e3
        if case == "slow":
            # the ramp holds no edge, so the limit stays long through it
            lines += ["  alterparam ramp = 10m", "  reset"]
        lines += transient(f"{begin + 2 * PERIOD:.3f}u", limit, tag=case) + half()
        for number in (1, 2):
            start, end = begin + (number - 1) * PERIOD, begin + number * PERIOD
            tag = f"{case}{number}"
            lines += [f"  meas tran tclk_{tag} when v(clk)=$halfv rise={number}",
                      f"  meas tran tout_{tag} when v(out)=$halfv rise=1 from={start:.3f}u "
                      f"to={end - 0.001:.3f}u",
                      f"  let startup_{tag}_us = (tout_{tag} - tclk_{tag}) * 1e6",
                      f"  print startup_{tag}_us"]
    lines += [CPU_TIME, ".endc", ".end"]
    return lines


DECKS = {
    "transfer": lambda: sweep_deck("transfer", "transfer bench",
                                   "Delay against Iin from 10 nA to 1 uA"),
    "mismatch": lambda: sweep_deck("mismatch", "mismatch bench, one sample a run",
                                   "Transfer stimulus under device mismatch", startup=1),
    "supply":   supply_deck,
    "startup":  startup_deck,
}


def main(folder=HERE):
    for name, make in DECKS.items():
        (pathlib.Path(folder) / f"{name}.sp").write_text("\n".join(make()) + "\n")


if __name__ == "__main__":
    sys.exit(main())
