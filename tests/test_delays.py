# ============================================================================
#  test_delays.py    Raw file reader and CLK to OUT delays
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import delays  # noqa: E402
from delays import RawError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "delays"
SCRIPT = ROOT / "benches" / "delays.py"

LEVEL_V   = 0.9
HIGH_V    = 1.8
EDGE_S    = 2e-9
TIMEOUT_S = 60

# points of known.txt: time, v(clk), v(out)
KNOWN = np.array([
    [0.0,      0.0, 0.0],
    [2.000e-6, 0.0, 0.0],
    [2.002e-6, 1.8, 0.0],
    [5.000e-6, 1.8, 0.0],
    [5.400e-6, 1.8, 1.2],
    [7.000e-6, 0.0, 1.8],
    [10.00e-6, 0.0, 1.8],
])


# ----------------------------------------------------------------------------
#  Waveforms
# ----------------------------------------------------------------------------

def corners(rises, high_s=1e-6):
    """Pulses of 2 ns edges that cross 0.9 V rising exactly at the given times."""
    times, volts = [], []
    for rise in rises:
        times += [rise - EDGE_S / 2, rise + EDGE_S / 2, rise + high_s - EDGE_S / 2, rise + high_s + EDGE_S / 2]
        volts += [0.0, HIGH_V, HIGH_V, 0.0]
    return np.array(times), np.array(volts)


def periods(clk_rises, out_rises, end_s=40e-6):
    """delays() on CLK and OUT pulses sampled every 100 ns and at every corner."""
    clk_times, clk_volts = corners(clk_rises)
    out_times, out_volts = corners(out_rises)
    time = np.union1d(np.linspace(0.0, end_s, 401), np.concatenate([clk_times, out_times]))
    clk = np.interp(time, clk_times, clk_volts, left=0.0, right=0.0)
    out = np.interp(time, out_times, out_volts, left=0.0, right=0.0)
    return delays.delays(time, clk, out, LEVEL_V)


def check(found, expected):
    assert [period.clk for period in found] == pytest.approx([clk for clk, _ in expected], abs=1e-12)
    for period, (_, delay) in zip(found, expected):
        if delay is None:
            assert period.delay is None
        else:
            assert period.delay == pytest.approx(delay, abs=1e-12)


def binary_copy(path, table, cut=0):
    """known.txt as a binary raw file, its last cut bytes dropped."""
    header = (CASES / "known.txt").read_text().split("Values:\n")[0]
    data = np.asarray(table, dtype="<f8").tobytes()
    path.write_bytes((header + "Binary:\n").encode() + data[:len(data) - cut])
    return path


# ----------------------------------------------------------------------------
#  Edge rules
# ----------------------------------------------------------------------------

def test_period_without_out_edge_is_none_and_never_paired_across():
    found = periods([2e-6, 12e-6, 22e-6], [1e-6, 5e-6, 24.5e-6])
    check(found, [(2e-6, 3e-6), (12e-6, None), (22e-6, 2.5e-6)])


def test_out_edge_at_the_next_clk_edge_belongs_to_no_period():
    found = periods([2e-6, 12e-6], [12e-6])
    check(found, [(2e-6, None), (12e-6, None)])

    # samples exactly at the level count as above it; OUT touching the level
    # at 3 us is an edge, and at 6 us it meets the CLK edge
    time = np.arange(8) * 1e-6
    clk = np.array([0.0, 0.9, 1.8, 1.8, 0.0, 0.0, 0.9, 1.8])
    out = np.array([0.0, 0.0, 0.0, 0.9, 0.0, 0.0, 0.9, 1.8])
    check(delays.delays(time, clk, out, LEVEL_V), [(1e-6, 2e-6), (6e-6, None)])


def test_first_of_two_out_edges_counts():
    found = periods([2e-6, 12e-6], [4e-6, 7e-6])
    check(found, [(2e-6, 2e-6), (12e-6, None)])


def test_unequal_delays_keep_their_order():
    found = periods([2e-6, 12e-6, 22e-6], [8e-6, 13e-6, 26e-6])
    check(found, [(2e-6, 6e-6), (12e-6, 1e-6), (22e-6, 4e-6)])


def test_time_must_increase():
    time = np.array([0.0, 1e-6, 1e-6, 2e-6])
    with pytest.raises(RawError, match="strictly increasing at sample 2"):
        delays.delays(time, np.zeros(4), np.zeros(4), LEVEL_V)


# ----------------------------------------------------------------------------
#  Raw files
# ----------------------------------------------------------------------------

def test_known_ascii_delay():
    plot, = delays.read_raw(CASES / "known.txt")
    assert (plot.name, plot.variables) == ("Transient Analysis", ["time", "v(clk)", "v(out)"])
    assert np.array_equal(np.column_stack(plot.columns), KNOWN)

    # CLK crosses 0.9 V halfway up 2.000 to 2.002 us, at 2.001 us; OUT rises
    # 0 to 1.2 V from 5.0 to 5.4 us, so it crosses at 5.0 + 0.4 * 0.9 / 1.2 = 5.3 us
    period, = delays.plot_delays(plot, LEVEL_V)
    assert period.clk == pytest.approx(2.001e-6, abs=1e-12)
    assert period.delay == pytest.approx(5.3e-6 - 2.001e-6, abs=1e-12)


def test_binary_copy_reads_the_same(tmp_path):
    plot, = delays.read_raw(binary_copy(tmp_path / "known.txt", KNOWN))
    assert np.array_equal(np.column_stack(plot.columns), KNOWN)


@pytest.mark.parametrize("case, message", [
    ("absent.raw", "cannot read"),
    ("empty.raw", "empty raw file"),
    ("blank.raw", "blank raw file"),
    ("truncated.raw", r"truncated: 160 bytes of data, 168 expected"),
    ("garbled_header.txt", r"garbled_header.txt:5: cannot parse header line"),
    ("garbled_value.txt", r"garbled_value.txt:29: .* v\(out\) at point 4 is not a number"),
    ("short_values.txt", r"short_values.txt:26: .* point index 4 expected"),
    ("complex.txt", r"complex.txt:3: .* is complex"),
])
def test_bad_raw_file_is_refused(tmp_path, case, message):
    path = CASES / case
    if case == "absent.raw":
        path = tmp_path / case
    elif case in ("empty.raw", "blank.raw"):
        path = tmp_path / case
        path.write_bytes(b"" if case == "empty.raw" else b"\n \n")
    elif case == "truncated.raw":
        path = binary_copy(tmp_path / case, KNOWN, cut=8)
    with pytest.raises(RawError, match=message):
        delays.read_raw(path)


def test_plot_without_time_is_refused():
    plot, = delays.read_raw(CASES / "no_time.txt")
    with pytest.raises(RawError, match="no time vector"):
        delays.plot_delays(plot, LEVEL_V)


def test_command_line():
    done = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "known.txt"), "--level", "0.9"],
                          capture_output=True, text=True, timeout=TIMEOUT_S)
    assert (done.returncode, done.stdout) == (0, "period 1 clk_us 2.001000 delay_us 3.299000\n")

    done = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "garbled_header.txt"), "--level", "0.9"],
                          capture_output=True, text=True, timeout=TIMEOUT_S)
    assert done.returncode == 1
    assert done.stdout.startswith("FAIL: ") and "cannot parse header line" in done.stdout


# ----------------------------------------------------------------------------
#  ngspice
# ----------------------------------------------------------------------------

# OUT rises 3.5 us after CLK in every 10 us period
DECK = """\
* delays check: CLK and a delayed OUT from two pulse sources
Vclk  clk  0  pulse(0 1.8 2u   2n 2n 5u 10u)
Vout  out  0  pulse(0 1.8 5.5u 2n 2n 3u 10u)
Rclk  clk  0  1k
Rout  out  0  1k

.control
  tran 10n 20u
  meas tran first  trig v(clk) val=0.9 rise=1 targ v(out) val=0.9 rise=1
  meas tran second trig v(clk) val=0.9 rise=2 targ v(out) val=0.9 rise=2
  write binary.raw v(clk) v(out)
  set filetype=ascii
  write ascii.raw v(clk) v(out)
  set appendwrite
  write ascii.raw v(clk) v(out)
.endc
.end
"""


def test_ngspice_raw_agrees_with_meas(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "deck.sp").write_text(DECK)
    env = dict(os.environ, HOME=str(tmp_path), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, env=env, capture_output=True,
                              text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        pytest.fail("ngspice is not on PATH")
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice timed out after {TIMEOUT_S} s")
    assert done.returncode == 0, done.stdout + done.stderr
    measured = dict(re.findall(r"^(first|second)\s*=\s*(\S+)", done.stdout, re.MULTILINE))
    assert sorted(measured) == ["first", "second"], done.stdout

    binary, = delays.read_raw(tmp_path / "binary.raw")
    appended = delays.read_raw(tmp_path / "ascii.raw")
    assert len(appended) == 2
    for plot in appended:
        assert plot.variables == binary.variables == ["time", "v(clk)", "v(out)"]
        for ascii_column, binary_column in zip(plot.columns, binary.columns):
            assert np.allclose(ascii_column, binary_column, rtol=1e-14, atol=0.0)

    for plot in (binary, appended[1]):
        found = delays.plot_delays(plot, LEVEL_V)
        assert len(found) == 2
        for period, name in zip(found, ("first", "second")):
            assert abs(period.delay - float(measured[name])) < 1e-9
            assert abs(period.delay - 3.5e-6) < 1e-9
