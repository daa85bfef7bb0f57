# ============================================================================
#  test_ripple.py    Ripple bench phases, decks and shift figure
# ============================================================================

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import encoder_decks as decks  # noqa: E402
import ripple  # noqa: E402
from encoder_figures import FigureError  # noqa: E402
from ripple import BenchError  # noqa: E402

RIPPLE_NS = 50.0
COARSE_NS = 3.125
FINE_NS   = 0.78125

# worst phases at the wrap, inside, and just short of 50 ns
WORST_NS = [0.0, 0.78125, 25.0, 46.875, 49.21875]

SPICE_NUMBER = re.compile(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(n|u)?$", re.I)


def to_ns(text):
    match = SPICE_NUMBER.match(text)
    assert match, text
    return float(match[1]) * {None: 1e9, "n": 1.0, "u": 1e3}[match[2] and match[2].lower()]


def pulse(lines, name):
    """The seven pulse values of source name: V1 V2 in volts, the times in ns."""
    found = [line for line in lines if line.split()[:1] == [name]]
    assert len(found) == 1, name
    fields = re.search(r"pulse\(([^)]*)\)", found[0])[1].split()
    assert len(fields) == 7
    return fields[:2] + [to_ns(field) for field in fields[2:]]


def deck_lines(run):
    return ripple.deck(run, "header.spice", "cells.spice")


def measured_phases(run):
    """Phases of the measured CLK edges from the deck text alone, at mid-edge."""
    lines = deck_lines(run)
    _, _, clk_delay, clk_rise, _, _, clk_period = pulse(lines, "Vclk")
    _, _, ripple_delay, ripple_rise, _, _, ripple_period = pulse(lines, "Vrip")
    stop = to_ns(next(line for line in lines if line.strip().startswith("tran")).split()[2])
    crossings = []
    time = clk_delay + clk_rise / 2
    while time < stop:
        crossings.append(time)
        time += clk_period
    assert len(crossings) == len(run.currents)
    return [(crossing - ripple_delay - ripple_rise / 2) % ripple_period for crossing in crossings[1:]]


# ----------------------------------------------------------------------------
#  Phases
# ----------------------------------------------------------------------------

def test_coarse_phases_cover_the_ripple_period():
    phases = ripple.coarse_phases()
    assert len(set(phases)) == 16
    assert sorted(phases) == [step * COARSE_NS for step in range(16)]
    assert all(0 <= phase < RIPPLE_NS for phase in phases)


@pytest.mark.parametrize("worst", WORST_NS)
def test_fine_phases_centred_on_worst(worst):
    phases = ripple.fine_phases(worst)
    assert len(phases) == 9
    assert phases[4] == worst
    assert all(0 <= phase < RIPPLE_NS for phase in phases)
    assert [(later - earlier) % RIPPLE_NS for earlier, later in zip(phases, phases[1:])] == [FINE_NS] * 8
    assert (phases[0] + COARSE_NS) % RIPPLE_NS == worst


@pytest.mark.parametrize("wanted", [0.0, 3.125, 24.21875, 49.21875])
@pytest.mark.parametrize("period", [10003.125, 10000.78125])
def test_ripple_start_gives_wanted_phase(wanted, period):
    edge = ripple.clock_edge(2, period)
    start = ripple.ripple_start(wanted, edge)
    assert ripple.RIPPLE_FROM <= start < ripple.RIPPLE_FROM + RIPPLE_NS
    assert ripple.phase(2, ripple.FIRST_NS, period, start) == wanted


def test_passes_step_the_phase():
    assert ripple.coarse_pass().phases() == ripple.coarse_phases()
    for worst in WORST_NS:
        assert ripple.fine_pass(worst).phases() == ripple.fine_phases(worst)


# ----------------------------------------------------------------------------
#  Decks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("worst", WORST_NS)
def test_deck_text_meets_the_phases(worst):
    assert measured_phases(ripple.coarse_pass()) == ripple.coarse_phases()
    assert measured_phases(ripple.fine_pass(worst)) == ripple.fine_phases(worst)


def test_ripple_source_is_100mv_square_at_20mhz():
    lines = deck_lines(ripple.coarse_pass())
    low, high, _, rise, fall, width, period = pulse(lines, "Vrip")
    assert (float(low), float(high)) == (-0.05, 0.05)
    assert (rise, fall, width, period) == (2.0, 2.0, 23.0, 50.0)
    assert any(line.split()[:3] == ["Vrip", "vdd", "vdd_in"] for line in lines)
    assert "Xdut   vdd    0      clk   iin   out   log_encoder" in lines


def test_clean_deck_matches_the_coarse_clock():
    clean, coarse = deck_lines(ripple.clean_pass()), deck_lines(ripple.coarse_pass())
    assert pulse(clean, "Vclk") == pulse(coarse, "Vclk")
    low, high = pulse(clean, "Vrip")[:2]
    assert float(low) == float(high) == 0.0
    assert clean[0].startswith("* ") and "benches/ripple.py" in clean[0]


def test_clean_currents_step_ahead_of_their_edges():
    run = ripple.clean_pass()
    line = next(line for line in deck_lines(run) if line.startswith("Iin"))
    fields = re.search(r"pwl\(([^)]*)\)", line)[1].split()
    points = [(0.0 if time == "0" else to_ns(time), float(value))
              for time, value in zip(fields[0::2], fields[1::2])]

    def held(time):
        return [value for point, value in points if point <= time][-1]

    # each period holds its current from its CLK crossing to its latest OUT
    # edge, and the clean 100 nA period follows a 100 nA period
    assert run.currents[2] == run.currents[3] == 1e-7
    for number in range(1, len(run.currents) + 1):
        crossing = ripple.clock_edge(number, run.period_ns) + 1.0
        current = run.currents[number - 1]
        assert held(crossing) == current
        assert held(crossing + 1e3 * decks.latest_out(current)) == current


# ----------------------------------------------------------------------------
#  Shift figure
# ----------------------------------------------------------------------------

def test_shift_takes_the_largest_positive():
    pct, phase = ripple.shift(2.0, 5.0, [(0.0, 2.01), (3.125, 2.05), (6.25, 1.98)])
    assert pct == pytest.approx(1.0)
    assert phase == 3.125


def test_shift_takes_the_largest_negative():
    pct, phase = ripple.shift(2.0, 5.0, [(0.0, 2.01), (3.125, 1.95), (6.25, 2.02)])
    assert pct == pytest.approx(1.0)
    assert phase == 3.125


@pytest.mark.parametrize("order", [1, -1])
def test_shift_takes_the_larger_in_either_order(order):
    rippled = [(10.0, 2.03), (20.0, 1.99)][::order]
    assert ripple.shift(2.0, 6.0, rippled) == (pytest.approx(0.5), 10.0)
    rippled = [(10.0, 1.97), (20.0, 2.01)][::order]
    assert ripple.shift(2.0, 6.0, rippled) == (pytest.approx(0.5), 10.0)


def test_missing_delays_raise():
    with pytest.raises(FigureError, match="3.125"):
        ripple.shift(2.0, 5.0, [(0.0, 2.01), (3.125, None)])
    with pytest.raises(FigureError, match="clean"):
        ripple.shift(None, 5.0, [(0.0, 2.01)])
    with pytest.raises(FigureError, match="span"):
        ripple.span_of(None, 7.0)
    with pytest.raises(FigureError, match="not positive"):
        ripple.span_of(7.0, 2.0)


# ----------------------------------------------------------------------------
#  Failures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("script", ["echo 'Error: unknown subckt'", "echo fine; exit 3"])
def test_failed_ngspice_raises(tmp_path, monkeypatch, script):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\n{script}\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{Path('/usr/bin')}:{Path('/bin')}")
    (tmp_path / "bad.sp").write_text("* bad\n.end\n")
    with pytest.raises(BenchError, match="bad"):
        ripple.run_decks(tmp_path, ["bad"])


def test_missing_raw_raises(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        ripple.period_delays(tmp_path / "none.raw", 4, 40e-6, 0.9)


def test_unset_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert ripple.main() == 1
    assert capsys.readouterr().out.startswith("FAIL: not set: SIGNOFF_DIR")
