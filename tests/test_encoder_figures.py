# ============================================================================
#  test_encoder_figures.py    Encoder figures from printed delays
# ============================================================================

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import encoder_figures as figures  # noqa: E402
from delays import RawError  # noqa: E402
from encoder_decks import SWEEP, edge  # noqa: E402
from encoder_figures import FigureError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "encoder"

TAGS     = [tag for tag, _ in SWEEP]
CURRENTS = [current for _, current in SWEEP]
HIGH_V   = 1.8
LEVEL_V  = 0.9
EDGE_US  = 0.002

# 2 us at 1 uA, 0.5 us longer each quarter decade, 6 us at 10 nA
STRAIGHT_US = [2.0 + 0.5 * index for index in range(len(SWEEP))]


# ----------------------------------------------------------------------------
#  Inputs
# ----------------------------------------------------------------------------

def sweep_values(delays_us=STRAIGHT_US, idd_ua=None, cross_1u=1.9, cross_10n=5.75):
    """Printed values of a transfer run."""
    idd_ua = idd_ua or {}
    values = {"cross_1u_us": cross_1u, "cross_10n_us": cross_10n}
    for tag, delay in zip(TAGS, delays_us):
        values[f"delay_{tag}_us"] = delay
        values[f"idd_{tag}_ua"] = idd_ua.get(tag, 1.0)
    return values


def pulses(rises_us, falls_us):
    """Corners of 2 ns edges that cross 0.9 V at the given times (us)."""
    times, volts = [], []
    for rise, fall in zip(rises_us, falls_us):
        times += [rise - EDGE_US / 2, rise + EDGE_US / 2, fall - EDGE_US / 2, fall + EDGE_US / 2]
        volts += [0.0, HIGH_V, HIGH_V, 0.0]
    return np.array(times), np.array(volts)


def write_raw(path, delays_us, periods=11, cut=0):
    """ASCII raw file of CLK and of OUT rising delays_us[number] after CLK edge number.

    OUT falls 0.5 us ahead of the next CLK edge, and the run ends 1 ns ahead
    of CLK edge periods + 1, as the transfer deck does. The last cut lines
    are left off.
    """
    clk_times, clk_volts = pulses([edge(number) for number in range(1, periods + 1)],
                                  [edge(number) + 5.0 for number in range(1, periods + 1)])
    numbers = sorted(delays_us)
    out_times, out_volts = pulses([edge(number) + delays_us[number] for number in numbers],
                                  [edge(number + 1) - 0.5 for number in numbers])
    stop = edge(periods + 1) - EDGE_US / 2
    time = np.union1d(np.concatenate([clk_times, out_times]), [0.0, stop])
    time = time[time <= stop]
    clk = np.interp(time, clk_times, clk_volts, left=0.0, right=0.0)
    out = np.interp(time, out_times, out_volts, left=0.0, right=0.0)

    lines = ["Title: * encoder figures test", "Plotname: Transient Analysis", "Flags: real",
             "No. Variables: 3", f"No. Points: {len(time)}", "Variables:",
             "\t0\ttime\ttime", "\t1\tv(clk)\tvoltage", "\t2\tv(out)\tvoltage", "Values:"]
    for index, (second, clk_volt, out_volt) in enumerate(zip(time * 1e-6, clk, out)):
        lines += [f" {index}\t{second:.16e}", f"\t{clk_volt:.16e}", f"\t{out_volt:.16e}", ""]
    path.write_text("\n".join(lines[:len(lines) - cut]) + "\n")
    return path


def measured(delays_us):
    """Delays of the sweep by CLK edge number, from edge 3."""
    return {figures.FIRST_MEASURED + index: delay for index, delay in enumerate(delays_us)}


@pytest.fixture(scope="module")
def straight_raw(tmp_path_factory):
    return write_raw(tmp_path_factory.mktemp("raw") / "transfer.raw", measured(STRAIGHT_US))


# ----------------------------------------------------------------------------
#  Printed values
# ----------------------------------------------------------------------------

def test_printed_reads_scalars_and_skips_meas_columns():
    text = ("No. of Data Rows : 1228\n"
            "iavg_1u             =  -2.310000e-06 from=  2.200100e-05 to=  3.200100e-05\n"
            "tclk_1u             =  2.200100e-05\n"
            "Error: measure  tout_10n  when(WHEN) : out of interval\n"
            "delay_1u_us = 3.29900e+00\n"
            "  idd_1u_ua = 2.31\n")
    assert figures.printed(text) == {"tclk_1u": 2.2001e-05, "delay_1u_us": 3.299, "idd_1u_ua": 2.31}


@pytest.mark.parametrize("value", ["failed", "1.2.3", "nan", "inf", "-inf", "1e400"])
def test_printed_refuses_a_value_that_is_no_finite_number(value):
    with pytest.raises(FigureError, match=r"line 2: delay_1u_us"):
        figures.printed(f"idd_1u_ua = 2.31\ndelay_1u_us = {value}\n")


def test_name_printed_twice():
    assert figures.printed("delay_1u_us = 3.299\ndelay_1u_us = 3.29900e+00\n") == {"delay_1u_us": 3.299}
    with pytest.raises(FigureError, match="line 2: delay_1u_us printed twice"):
        figures.printed("delay_1u_us = 3.299\ndelay_1u_us = 3.29901\n")


# ----------------------------------------------------------------------------
#  Span and linearity
# ----------------------------------------------------------------------------

def test_linearity_by_hand():
    # With x = log10(Iin / 10 nA) = 0, 1, 2, 3 and delays 7, 5, 2, 1 us, the
    # means are 1.5 and 3.75, Sxx = 2.25 + 0.25 + 0.25 + 2.25 = 5 and
    # Sxy = -1.5 * 3.25 - 0.5 * 1.25 + 0.5 * -1.75 + 1.5 * -2.75 = -10.5, so the
    # slope is -2.1 us a decade. The line gives 6.9, 4.8, 2.7 and 0.6 us, the
    # residuals are 0.1, 0.2, -0.7 and 0.4 us, and the span is 7 - 1 = 6 us.
    # Linearity is 100 * 0.7 / 6 = 35 / 3 %. A change of log base scales x
    # alone, which moves no residual.
    currents = [1e-8, 1e-7, 1e-6, 1e-5]
    delays = [7.0, 5.0, 2.0, 1.0]
    assert figures.linearity(currents, delays) == pytest.approx(35 / 3, abs=1e-9)
    assert figures.linearity(currents[::-1], delays[::-1]) == pytest.approx(35 / 3, abs=1e-9)


def test_logarithmic_delays_are_linear():
    delays = [1.5 - 0.43 * math.log(current * 1e6) for current in CURRENTS]
    assert figures.linearity(CURRENTS, delays) == pytest.approx(0.0, abs=1e-9)


def test_one_bent_point():
    # the middle point of nine evenly spaced ones moves the line's level by
    # 1/9 of its bend and not its slope, so it sits 8/9 of 0.09 us = 0.08 us
    # off the line; the span is 6 - 2 = 4 us
    delays = list(STRAIGHT_US)
    delays[4] += 0.09
    assert figures.linearity(CURRENTS, delays) == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("currents, delays, message", [
    ([1e-8, 1e-6], [6.0, 2.0], "three pairs"),
    ([1e-8, 1e-7, 1e-6], [6.0, 4.0], "three pairs"),
    ([0.0, 1e-7, 1e-6], [6.0, 4.0, 2.0], "positive"),
    ([-1e-8, 1e-7, 1e-6], [6.0, 4.0, 2.0], "positive"),
    ([1e-8, 1e-7, 1e-6], [3.0, 4.0, 3.0], "not longer"),
    ([1e-8, 1e-7, 1e-6], [2.0, 4.0, 6.0], "not longer"),
])
def test_linearity_refuses_bad_input(currents, delays, message):
    with pytest.raises(FigureError, match=message):
        figures.linearity(currents, delays)


def test_smallest_fit_and_span_just_above_zero_pass():
    assert figures.linearity([1e-8, 1e-7, 1e-6], [6.0, 4.0, 2.0]) == pytest.approx(0.0, abs=1e-9)
    assert figures.span_of([1e-8, 1e-7, 1e-6], [3.001, 3.5, 3.0]) == pytest.approx(0.001, abs=1e-12)


def test_span_in_both_orders():
    currents, delays = [1e-7, 1e-8, 1e-6], [4.0, 6.0, 2.5]
    assert figures.span_of(currents, delays) == pytest.approx(3.5, abs=1e-12)
    assert figures.span_of(currents[::-1], delays[::-1]) == pytest.approx(3.5, abs=1e-12)
    assert figures.span_of(CURRENTS, STRAIGHT_US) == figures.span_of(CURRENTS[::-1], STRAIGHT_US[::-1]) == 4.0


# ----------------------------------------------------------------------------
#  Transfer, mismatch and supply
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["delay_56n_us", "delay_10n_us", "idd_32n_ua", "cross_1u_us", "cross_10n_us"])
def test_transfer_names_what_was_not_printed(straight_raw, name):
    values = sweep_values()
    del values[name]
    with pytest.raises(FigureError, match=f"not printed: {name}"):
        figures.transfer(values, straight_raw, LEVEL_V)


def test_mismatch_names_what_was_not_printed():
    values = sweep_values()
    del values["delay_1u_us"]
    with pytest.raises(FigureError, match="not printed: delay_1u_us"):
        figures.mismatch(values)


@pytest.mark.parametrize("idd_ua", [{"562n": 2.0, "18n": 3.0}, {"562n": 3.0, "18n": 2.0}])
def test_supply_current_is_the_largest(straight_raw, idd_ua):
    assert figures.transfer(sweep_values(idd_ua=idd_ua), straight_raw, LEVEL_V)["idd_ua"] == 3.0


def test_latency_is_delay_less_crossing(straight_raw):
    # the 1 uA crossing 0.3 us after OUT gives -0.3 us, the 10 nA one 0.25 us ahead of it +0.25 us
    found = figures.transfer(sweep_values(cross_1u=2.3, cross_10n=5.75), straight_raw, LEVEL_V)
    assert found["latency_1u_us"] == pytest.approx(-0.3, abs=1e-12)
    assert found["latency_10n_us"] == pytest.approx(0.25, abs=1e-12)
    assert found["span_us"] == 4.0 and found["linearity_pct"] == pytest.approx(0.0, abs=1e-9)


def supply_values(low_100n, high_100n):
    """Nominal delays 2, 4 and 6 us; the 10 nA delays move the other spans."""
    values = {}
    for case, moves in (("nom", (0.0, 0.0, 0.0)), ("low", (0.01, low_100n, 0.03)),
                        ("high", (-0.03, high_100n, -0.02))):
        for tag, base, move in zip(("1u", "100n", "10n"), (2.0, 4.0, 6.0), moves):
            values[f"delay_{case}_{tag}_us"] = base + move
    return values


@pytest.mark.parametrize("low_100n, high_100n", [(0.06, -0.04), (-0.04, 0.06), (-0.06, 0.04), (0.04, -0.06)])
def test_shift_is_the_largest_share_of_the_nominal_span(low_100n, high_100n):
    # 0.06 us of a nominal span of 6 - 2 = 4 us; the low and high spans are 4.02 and 4.01
    assert figures.supply(supply_values(low_100n, high_100n))["shift_pct"] == pytest.approx(1.5, abs=1e-9)


def test_supply_refuses_missing_delay_and_flat_span():
    values = supply_values(0.06, -0.04)
    del values["delay_high_10n_us"]
    with pytest.raises(FigureError, match="not printed: delay_high_10n_us"):
        figures.supply(values)

    values = supply_values(0.06, -0.04)
    values["delay_nom_10n_us"] = 2.0
    with pytest.raises(FigureError, match="span of nom is 0 us"):
        figures.supply(values)


# ----------------------------------------------------------------------------
#  Parse gap
# ----------------------------------------------------------------------------

def test_parse_gap_of_matching_delays(straight_raw):
    assert figures.parse_gap(straight_raw, sweep_values(), LEVEL_V) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("moves_ns", [{"1u": 0.5, "10n": -0.2}, {"1u": -0.2, "10n": 0.5},
                                      {"1u": -0.5, "10n": 0.2}, {"1u": 0.2, "10n": -0.5}])
def test_parse_gap_is_the_largest(straight_raw, moves_ns):
    values = sweep_values()
    for tag, move in moves_ns.items():
        values[f"delay_{tag}_us"] += move * 1e-3
    assert figures.parse_gap(straight_raw, values, LEVEL_V) == pytest.approx(0.5, abs=1e-6)


def test_parse_gap_needs_an_out_edge_in_every_period(tmp_path):
    periods = measured(STRAIGHT_US)
    del periods[7]
    path = write_raw(tmp_path / "transfer.raw", periods)
    with pytest.raises(FigureError, match=r"no OUT edge in period 7 \(100n\)"):
        figures.parse_gap(path, sweep_values(), LEVEL_V)

    path = write_raw(tmp_path / "short.raw", measured(STRAIGHT_US), periods=10)
    with pytest.raises(FigureError, match=r"no OUT edge in period 11 \(10n\)"):
        figures.parse_gap(path, sweep_values(), LEVEL_V)


def test_parse_gap_refuses_a_bad_raw_file(tmp_path):
    path = write_raw(tmp_path / "cut.raw", measured(STRAIGHT_US), cut=6)
    with pytest.raises(RawError, match="ends after"):
        figures.parse_gap(path, sweep_values(), LEVEL_V)

    path = write_raw(tmp_path / "twice.raw", measured(STRAIGHT_US))
    path.write_text(path.read_text() * 2)
    with pytest.raises(FigureError, match="holds 2 plots"):
        figures.parse_gap(path, sweep_values(), LEVEL_V)


# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------

@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    return tmp_path


def run(capsys, bench):
    code = figures.main([bench])
    return code, capsys.readouterr().out


def shown(output):
    return {name: float(value) for name, _, value in (line.split() for line in output.splitlines())}


def test_transfer_figures_by_hand(run_folder, capsys):
    # transfer.txt has delays 2.0 to 6.0 us in steps of 0.5 us but 3.045 at
    # 316 nA. The span is 6.0 - 2.0 = 4.0 us. Nine points evenly spaced in
    # ln(Iin) give Sxx = 60 in steps, and a bend h at step 2 of 0 to 8 moves the
    # line there by h * (1/9 + (2 - 4)^2 / 60) = 8h/45, which leaves it 37h/45 =
    # 0.037 us off (no other point is more than 11h/45 off). Linearity is
    # 100 * 0.037 / 4.0 = 0.925 %. Supply current is the largest, 2.47 uA at
    # 178 nA, and the latencies are 2.0 - 1.9 and 6.0 - 5.75 us.
    text = (CASES / "transfer.txt").read_text()
    (run_folder / "run.log").write_text(text)
    write_raw(run_folder / "transfer.raw", measured([figures.printed(text)[f"delay_{tag}_us"] for tag in TAGS]))
    code, output = run(capsys, "transfer")
    assert code == 0, output
    found = shown(output)
    assert list(found) == ["span_us", "linearity_pct", "idd_ua", "latency_10n_us", "latency_1u_us",
                           "parse_gap_ns"]
    assert found["span_us"] == pytest.approx(4.0, rel=1e-6)
    assert found["linearity_pct"] == pytest.approx(0.925, rel=1e-6)
    assert found["idd_ua"] == pytest.approx(2.47, rel=1e-6)
    assert found["latency_10n_us"] == pytest.approx(0.25, rel=1e-6)
    assert found["latency_1u_us"] == pytest.approx(0.1, rel=1e-6)
    assert abs(found["parse_gap_ns"]) < 1e-6


def test_mismatch_and_supply_figures(run_folder, capsys):
    (run_folder / "run.log").write_text((CASES / "transfer.txt").read_text())
    code, output = run(capsys, "mismatch")
    assert (code, shown(output)) == (0, {"span_us": 4.0, "linearity_pct": 0.925})

    # the low 100 nA delay moves most, 4.06 - 4.00 us of a 4 us span
    (run_folder / "run.log").write_text((CASES / "supply.txt").read_text())
    code, output = run(capsys, "supply")
    assert (code, shown(output)) == (0, {"shift_pct": 1.5})


def test_command_line_failures(run_folder, capsys):
    code, output = run(capsys, "transfer")
    assert (code, output) == (1, f"FAIL: {run_folder / 'run.log'} does not exist\n")

    text = (CASES / "transfer.txt").read_text()
    (run_folder / "run.log").write_text(text.replace("delay_56n_us = 4.50000e+00\n", ""))
    for bench in ("transfer", "mismatch"):
        code, output = run(capsys, bench)
        assert (code, output) == (1, "FAIL: not printed: delay_56n_us\n")

    # no raw file, then no supply voltage
    (run_folder / "run.log").write_text(text)
    code, output = run(capsys, "transfer")
    assert code == 1 and output.startswith("FAIL: ") and "cannot read the raw file" in output
    write_raw(run_folder / "transfer.raw", measured([figures.printed(text)[f"delay_{tag}_us"] for tag in TAGS]))
    with pytest.MonkeyPatch.context() as patch:
        patch.delenv("SIGNOFF_VDD")
        code, output = run(capsys, "transfer")
    assert (code, output) == (1, "FAIL: no supply voltage: SIGNOFF_VDD is not set\n")

    (run_folder / "run.log").write_text(text.replace("idd_10n_ua = 1.81000e+00", "idd_10n_ua = nan"))
    code, output = run(capsys, "transfer")
    assert code == 1 and re.fullmatch(r"FAIL: line \d+: idd_10n_ua = nan is not finite\n", output)

    for argv in (["ripple"], [], ["transfer", "supply"]):
        assert figures.main(argv) == 1
        assert capsys.readouterr().out.startswith("FAIL: usage")


# ----------------------------------------------------------------------------
#  False state
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("high, low", [(2.299, -0.1), (1.0, -0.499)])
def test_rrep_inside_the_band_passes(high, low):
    figures.check_rrep({"rrep_high_v": high, "rrep_low_v": low}, {"": 1.8})


@pytest.mark.parametrize("high, low, worst", [(2.301, -0.1, "2.301"), (1.0, -0.501, "-0.501"),
                                              (1177.0, 0.0, "1177")])
def test_rrep_just_past_the_band_voids_the_run(high, low, worst):
    with pytest.raises(FigureError, match=rf"false state: an inner node of R_REP reached {worst} V"):
        figures.check_rrep({"rrep_high_v": high, "rrep_low_v": low}, {"": 1.8})


def test_rrep_band_follows_the_supply_of_each_transient():
    # 2.47 V lies inside 1.98 + 0.5 V of the high case, outside 1.8 + 0.5 V
    values = {"rrep_high_nom_v": 1.0, "rrep_low_nom_v": 0.0, "rrep_high_high_v": 2.47,
              "rrep_low_high_v": 0.0}
    figures.check_rrep(values, {"nom": 1.8, "high": 1.98})
    with pytest.raises(FigureError, match="in the high transient"):
        figures.check_rrep(values, {"nom": 1.8, "high": 1.8})


def test_rrep_probe_missing_fails():
    with pytest.raises(FigureError, match="not printed: rrep_low_fast_v"):
        figures.check_rrep({"rrep_high_fast_v": 1.0}, {"fast": 1.8})


def test_false_state_voids_every_bench(run_folder, capsys):
    text = (CASES / "transfer.txt").read_text().replace("rrep_high_v = 1.01284e+00",
                                                        "rrep_high_v = 1.17685e+03")
    (run_folder / "run.log").write_text(text)
    for bench in ("transfer", "mismatch"):
        code, output = run(capsys, bench)
        assert code == 1 and output.startswith("FAIL: false state"), output

    (run_folder / "run.log").write_text("rrep_high_fast_v = 1.01\nrrep_low_fast_v = -0.1\n"
                                        "rrep_high_slow_v = 1.01\nrrep_low_slow_v = -0.8\n")
    code, output = run(capsys, "startup")
    assert code == 1 and "in the slow transient" in output, output


def test_startup_with_its_probes_passes(run_folder, capsys):
    (run_folder / "run.log").write_text("rrep_high_fast_v = 1.01\nrrep_low_fast_v = -0.1\n"
                                        "rrep_high_slow_v = 1.01\nrrep_low_slow_v = -0.1\n")
    assert run(capsys, "startup") == (0, "")


@pytest.mark.parametrize("vdd, message", [(None, "SIGNOFF_VDD is not set"),
                                          ("1,8", "not a voltage"), ("-1.8", "not a positive")])
def test_supply_voltage_must_be_read(run_folder, capsys, monkeypatch, vdd, message):
    (run_folder / "run.log").write_text((CASES / "transfer.txt").read_text())
    if vdd is None:
        monkeypatch.delenv("SIGNOFF_VDD")
    else:
        monkeypatch.setenv("SIGNOFF_VDD", vdd)
    code, output = run(capsys, "mismatch")
    assert code == 1 and message in output, output
