# ============================================================================
#  test_encoder_decks.py    Stimulus and measures of the encoder decks
# ============================================================================

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import encoder_decks as decks  # noqa: E402
from encoder_decks import SWEEP, edge  # noqa: E402

BENCHES = ROOT / "benches"

TAGS     = [tag for tag, _ in SWEEP]
CURRENTS = [current for _, current in SWEEP]
SETTLE   = 0.01


def deck(name):
    return "\n".join(decks.DECKS[name]()) + "\n"


def input_current(text):
    """Breakpoint times (us) and currents (A) of the Iin pwl."""
    line, = [line for line in text.splitlines() if line.startswith("Iin ")]
    fields = re.search(r"pwl\((.*)\)", line).group(1).split()
    times = [0.0 if field == "0" else float(field.removesuffix("u")) for field in fields[0::2]]
    return np.array(times), np.array([float(field) for field in fields[1::2]])


# ----------------------------------------------------------------------------
#  Committed decks
# ----------------------------------------------------------------------------

def test_committed_decks_are_written_by_the_script(tmp_path):
    decks.main(folder=tmp_path)
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(f"{name}.sp" for name in decks.DECKS)
    for name in decks.DECKS:
        assert (tmp_path / f"{name}.sp").read_bytes() == (BENCHES / f"{name}.sp").read_bytes(), name


# ----------------------------------------------------------------------------
#  Stimulus
# ----------------------------------------------------------------------------

def test_clk_edges():
    assert edge(1) == pytest.approx(2.001, abs=1e-12)
    assert (edge(3), edge(11)) == pytest.approx((22.001, 102.001), abs=1e-12)
    assert "pulse(0 {vdd} 2u 2n 2n 4.998u 10u)" in deck("transfer")


def test_steps_by_hand():
    assert decks.steps([3e-7, 2e-7, 1e-7], 4) == "pwl(0 0 0.5u 3e-07 41.001u 3e-07 41.011u 2e-07 51.001u 2e-07 51.011u 1e-07)"


@pytest.mark.parametrize("name, first, held", [
    ("transfer", 2, [CURRENTS[0]] + CURRENTS),
    ("mismatch", 2, [CURRENTS[0]] + CURRENTS),
    ("supply",   1, [1e-6, 1e-6, 1e-7, 1e-8]),
])
def test_each_current_starts_1us_before_its_edge(name, first, held):
    times, currents = input_current(deck(name))

    # the first current ramps up with the supplies over 0.5 us
    assert (times[0], currents[0], times[1]) == (0.0, 0.0, 0.5)

    # each change runs from 1 us before its own edge for 10 ns
    starts = [edge(first + index) - 1.0 for index in range(1, len(held))]
    assert times[2:] == pytest.approx(sorted(starts + [start + SETTLE for start in starts]), abs=1e-9)

    # every period holds its current from the change after the edge before
    # it to the change before the edge after it
    for index, current in enumerate(held):
        number = first + index
        begin = 0.5 if index == 0 else edge(number) - 1.0 + SETTLE
        end = edge(number + 1) - 1.0
        assert begin > edge(number - 1) or index == 0
        for time in (begin, edge(number), end):
            assert np.interp(time, times, currents) == pytest.approx(current, rel=1e-5), (number, time)


def test_measured_periods_of_the_transfer_sweep():
    times, currents = input_current(deck("transfer"))
    assert np.interp(edge(3), times, currents) == pytest.approx(1e-6, rel=1e-5)
    assert np.interp(edge(11), times, currents) == pytest.approx(1e-8, rel=1e-5)


# ----------------------------------------------------------------------------
#  Measures
# ----------------------------------------------------------------------------

def test_transfer_windows_run_from_edge_to_edge():
    text = deck("transfer")
    clocks = re.findall(r"meas tran tclk_(\w+) when v\(clk\)=\$halfv rise=(\d+)$", text, re.MULTILINE)
    outputs = re.findall(r"meas tran tout_(\w+) when v\(out\)=\$halfv rise=1 from=([\d.]+)u to=([\d.]+)u$",
                         text, re.MULTILINE)
    supplies = re.findall(r"meas tran iavg_(\w+) avg i\(Vdd\) from=([\d.]+)u to=([\d.]+)u$", text, re.MULTILINE)
    assert [tag for tag, _ in clocks] == [tag for tag, _, _ in outputs] == [tag for tag, _, _ in supplies] == TAGS

    for index, tag in enumerate(TAGS):
        number = 3 + index
        assert clocks[index] == (tag, str(number))
        for window in (outputs[index], supplies[index]):
            assert (float(window[1]), float(window[2])) == pytest.approx((edge(number), edge(number + 1)),
                                                                       abs=1e-9), tag
        assert f"  print delay_{tag}_us idd_{tag}_ua" in text
