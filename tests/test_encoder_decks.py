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
    # edge(4) = 32.001 us: 32.001 + 0.5 + 1.9 ln(2e-6 / 3e-7) + 1.5 = 37.6055 us,
    # before edge(5) - 1 = 41.001 us; edge(5) = 42.001 us: 42.001 + 0.5 +
    # 1.9 ln 10 + 1.5 = 48.3759 us, before 51.001 us
    assert decks.steps([3e-7, 2e-7, 1e-7], 4) == ("pwl(0 0 0.5u 3e-07 37.606u 3e-07 37.616u 2e-07 "
                                                  "48.376u 2e-07 48.386u 1e-07)")


def test_late_steps_wait_for_1us_before_their_edge():
    # at 30 nA the bound is 0.5 + 1.9 ln(66.7) + 1.5 = 9.98 us, past edge(5) - 1
    assert decks.steps([3e-8, 1e-8], 4) == "pwl(0 0 0.5u 3e-08 41.001u 3e-08 41.011u 1e-08)"


def test_equal_values_need_no_step():
    assert decks.steps([1e-6, 1e-6, 1e-7], 1) == decks.steps([1e-6, 1e-7], 2)


def test_bound_lies_beyond_the_slowest_delays():
    # sign-off schematic runs at ss: 1.15 us at 1 uA, 8.71 us at 10 nA
    assert decks.latest_out(1e-6) > 1.15 + 0.5
    assert decks.latest_out(1e-8) > 8.71 + 0.5


@pytest.mark.parametrize("name, first, held", [
    ("transfer", 2, [CURRENTS[0]] + CURRENTS),
    ("mismatch", 1, [CURRENTS[0]] + CURRENTS),
    ("supply",   1, [1e-6, 1e-6, 1e-7, 1e-8]),
])
def test_each_current_steps_after_the_last_out_and_ahead_of_its_edge(name, first, held):
    times, currents = input_current(deck(name))

    # the first current ramps up with the supplies over 0.5 us
    assert (times[0], currents[0], times[1]) == (0.0, 0.0, 0.5)

    # each change lasts 10 ns, starts 1.5 us after the latest OUT edge of
    # the period before and no later than 1 us before its own edge
    starts = []
    for index in range(1, len(held)):
        if held[index] == held[index - 1]:
            continue
        number = first + index
        bound = edge(number - 1) + decks.latest_out(held[index - 1])
        start = min(bound + 1.5, edge(number) - 1.0)
        assert edge(number - 1) + 1.0 < start <= edge(number) - 1.0
        assert start > bound or start == edge(number) - 1.0
        starts.append(start)
    assert times[2:] == pytest.approx(sorted(starts + [start + SETTLE for start in starts]), abs=1e-3)

    # every period holds its current from its edge to its latest OUT or to
    # 1 us before the next edge, whichever comes first
    for index, current in enumerate(held):
        number = first + index
        last = min(edge(number) + decks.latest_out(current), edge(number + 1) - 1.0)
        for time in (edge(number), last):
            assert np.interp(time, times, currents) == pytest.approx(current, rel=1e-5), (number, time)


def test_first_step_of_the_transfer_by_hand():
    # 22.001 + 0.5 + 1.9 ln 2 + 1.5 = 25.318 us
    times, currents = input_current(deck("transfer"))
    assert times[2] == pytest.approx(25.318, abs=1e-9)


def test_measured_periods_of_the_transfer_sweep():
    times, currents = input_current(deck("transfer"))
    assert np.interp(edge(3), times, currents) == pytest.approx(1e-6, rel=1e-5)
    assert np.interp(edge(11), times, currents) == pytest.approx(1e-8, rel=1e-5)


def test_mismatch_keeps_the_nine_currents_after_one_start_up_period():
    text = deck("mismatch")
    times, currents = input_current(text)
    for number, current in zip(range(1, 11), [CURRENTS[0]] + CURRENTS):
        assert np.interp(edge(number), times, currents) == pytest.approx(current, rel=1e-5)
    clocks = re.findall(r"meas tran tclk_(\w+) when v\(clk\)=\$halfv rise=(\d+)$", text, re.MULTILINE)
    assert clocks == [(tag, str(number)) for tag, number in zip(TAGS, range(2, 11))]
    assert "  tran 2n 102u 0 10n uic" in text.splitlines()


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


# ----------------------------------------------------------------------------
#  False state and run time
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, tags", [("transfer", [""]), ("mismatch", [""]),
                                        ("supply", ["nom", "low", "high"]),
                                        ("startup", ["fast", "slow"])])
def test_every_transient_is_probed_and_run_again_on_a_false_state(name, tags):
    lines = [line.strip() for line in deck(name).splitlines()]
    runs = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    assert len(runs) == 2 * len(tags)
    for tag, first, again in zip(tags, runs[0::2], runs[1::2]):
        suffix = f"_{tag}" if tag else ""
        block = lines[first:again + 30]
        assert lines[first] == lines[again]
        assert f"let rrep_high{suffix}_v = vecmax(v(xdut.xcore.rrep_1))" in block[:3]
        assert any(line.startswith("foreach node 2 3 4") and line.endswith(" 15") for line in block)
        test = f"if rrep_high{suffix}_v > rrep_ceiling | rrep_low{suffix}_v < -0.5"
        assert block.index(test) < block.index(f"option {decks.FALLBACK}") < again - first
        assert block.index(f"option {decks.PRIMARY}") > again - first
        assert f"print rrep_high{suffix}_v rrep_low{suffix}_v" in block


def test_band_ceiling_follows_the_supply_of_the_transient():
    lines = [line.strip() for line in deck("supply").splitlines()]
    ceilings = [line for line in lines if line.startswith("let rrep_ceiling")]
    assert ceilings == ["let rrep_ceiling = vdd_level + 0.5", "let rrep_ceiling = vdd_level * 0.9 + 0.5",
                        "let rrep_ceiling = vdd_level * 1.1 + 0.5"]


@pytest.mark.parametrize("name", list(decks.DECKS))
def test_every_deck_prints_its_cpu_time_last(name):
    lines = deck(name).splitlines()
    assert lines[lines.index(".endc") - 1] == decks.CPU_TIME
    assert (BENCHES / "run_cpu.sh").is_file()
