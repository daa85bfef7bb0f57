# ============================================================================
#  test_ripple.py    Ripple bench phases, decks and shift figure
# ============================================================================

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "encoder"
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


def all_phases(runs):
    return [phase for run in runs for phase in run.phases()]


def test_passes_step_the_phase():
    assert all_phases(ripple.coarse_passes()) == ripple.coarse_phases()
    for worst in WORST_NS:
        assert all_phases(ripple.fine_passes(worst)) == ripple.fine_phases(worst)


# ----------------------------------------------------------------------------
#  Split passes
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("count, sizes", [(16, [4, 4, 4, 4]), (9, [3, 3, 3]), (10, [4, 3, 3]),
                                          (4, [4]), (5, [3, 2]), (1, [1])])
def test_part_sizes(count, sizes):
    assert ripple.part_sizes(count, 4) == sizes


@pytest.mark.parametrize("count, largest", [(0, 4), (16, 0)])
def test_part_sizes_refuse_an_empty_split(count, largest):
    with pytest.raises(BenchError, match="cannot split"):
        ripple.part_sizes(count, largest)


def test_coarse_parts_cover_every_phase_once():
    runs = ripple.coarse_passes()
    phases = all_phases(runs)
    assert [len(run.phases()) for run in runs] == [6, 5, 5]
    assert sorted(phases) == [step * COARSE_NS for step in range(16)]
    assert len(set(phases)) == len(phases) == 16


@pytest.mark.parametrize("worst", WORST_NS)
def test_fine_parts_cover_every_phase_once(worst):
    runs = ripple.fine_passes(worst)
    phases = all_phases(runs)
    assert [len(run.phases()) for run in runs] == [5, 4]
    assert sorted(phases) == sorted(ripple.fine_phases(worst))
    assert len(set(phases)) == len(phases) == 9
    assert worst in phases


@pytest.mark.parametrize("worst", WORST_NS)
def test_every_part_starts_with_a_100na_period(worst):
    runs = ripple.coarse_passes() + ripple.fine_passes(worst)
    assert len({run.name for run in runs}) == len(runs)
    for run in runs:
        assert run.currents == [1e-7] * run.edges
        assert len(run.phases()) == run.edges - 1
        assert 2 <= run.edges <= ripple.COARSE_PART + 1
        assert run.amplitude == 0.05


@pytest.mark.parametrize("worst", WORST_NS)
def test_deck_text_meets_the_phases(worst):
    for run in ripple.coarse_passes() + ripple.fine_passes(worst):
        assert measured_phases(run) == run.phases()
    assert all_phases(ripple.coarse_passes()) == ripple.coarse_phases()
    assert all_phases(ripple.fine_passes(worst)) == ripple.fine_phases(worst)


def test_merged_parts_keep_the_worst_phase_in_either_order():
    runs = ripple.coarse_passes()[:2]
    phases = all_phases(runs)
    for worst_part in (0, 1):
        delays = [[None] + [4.0] * len(run.phases()) for run in runs]
        delays[worst_part][2] = 4.03
        delays[1 - worst_part][3] = 3.98
        rows = ripple.measured(runs, delays)
        assert [phase for _, phase, _ in rows] == phases
        assert rows[len(runs[0].phases()) * worst_part + 1][0] == runs[worst_part].name
        rippled = [(phase, delay) for _, phase, delay in rows]
        assert ripple.shift(4.0, 6.0, rippled) == (pytest.approx(0.5), runs[worst_part].phases()[1])


# ----------------------------------------------------------------------------
#  Decks
# ----------------------------------------------------------------------------

def control(lines):
    return lines[lines.index(".control") + 1:lines.index(".endc")]


@pytest.mark.parametrize("run", [ripple.clean_pass()] + ripple.coarse_passes() + ripple.fine_passes(25.0),
                         ids=lambda run: run.name)
def test_deck_probes_rrep_and_prints_its_cpu_time(run):
    lines = deck_lines(run)
    assert ".csparam vdd_level = {vdd}" in lines
    body = control(lines)
    stop = ripple.ns(run.stop_ns)
    transient = decks.transient(stop)
    assert body[:len(transient)] == transient
    assert body[len(transient)] == f"  write {run.name}.raw v(clk) v(out)"
    assert body[-1] == ripple.cpu_line()
    script = Path(body[-1].split()[-1])
    assert script.is_absolute() and script == ROOT / "benches" / "run_cpu.sh" and script.is_file()
    assert "$ROOT" not in "\n".join(lines)


def test_cpu_line_needs_the_run_cpu_script(monkeypatch):
    monkeypatch.setattr(ripple, "CPU_TIME", "  shell sh run_cpu.sh")
    with pytest.raises(BenchError, match="run_cpu.sh"):
        ripple.cpu_line()


def test_ripple_source_is_100mv_square_at_20mhz():
    lines = deck_lines(ripple.coarse_passes()[0])
    low, high, _, rise, fall, width, period = pulse(lines, "Vrip")
    assert (float(low), float(high)) == (-0.05, 0.05)
    assert (rise, fall, width, period) == (2.0, 2.0, 23.0, 50.0)
    assert any(line.split()[:3] == ["Vrip", "vdd", "vdd_in"] for line in lines)
    assert "Xdut   vdd    0      clk   iin   out   log_encoder" in lines


def test_clean_deck_matches_the_coarse_clock():
    clean = deck_lines(ripple.clean_pass())
    for run in ripple.coarse_passes():
        assert pulse(clean, "Vclk") == pulse(deck_lines(run), "Vclk")
    assert pulse(clean, "Vrip")[2:] == pulse(deck_lines(ripple.coarse_passes()[0]), "Vrip")[2:]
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
#  Run logs
# ----------------------------------------------------------------------------

VDD = 1.8


def case(name):
    return (CASES / name).read_text()


def with_value(text, name, value):
    found = re.subn(rf"(?m)^{name} = \S+$", f"{name} = {value}", text)
    assert found[1] == 1, name
    return found[0]


def test_clean_log_passes():
    log = ripple.RunLog("ripple_coarse_2", case("ripple_run.txt"), VDD)
    assert (log.cpu_s, log.retried) == (141.27, False)


def test_retried_log_passes_and_is_noted(capsys):
    log = ripple.RunLog("ripple_coarse_2", case("ripple_retried.txt"), VDD)
    assert (log.cpu_s, log.retried) == (298.64, True)
    clean = ripple.RunLog("ripple_clean", case("ripple_run.txt"), VDD)
    ripple.report_logs([clean, log], lambda name: "the clean pass")
    notes = capsys.readouterr().err.splitlines()
    assert notes[0] == "note: CPU s per run: ripple_clean 141.3, ripple_coarse_2 298.6"
    assert len(notes) == 2
    assert notes[1].startswith(f"note: ripple_coarse_2 was run again with {ripple.FALLBACK}")
    assert notes[1].endswith("the clean pass")


def test_the_deck_echo_marks_a_retry():
    echo, = [line for line in decks.transient("52u") if line.strip().startswith("echo")]
    printed = echo.strip().removeprefix("echo").strip().strip('"')
    assert ripple.RETRIED.search(f"No. of Data Rows : 3\n{printed}\n")
    assert not ripple.RETRIED.search(case("ripple_run.txt"))


@pytest.mark.parametrize("name, value, void", [("rrep_high_v", "2.3001", True),
                                               ("rrep_high_v", "2.2999", False),
                                               ("rrep_low_v", "-0.5001", True),
                                               ("rrep_low_v", "-0.4999", False)])
def test_rrep_band_edges(name, value, void):
    text = with_value(case("ripple_run.txt"), name, value)
    if void:
        with pytest.raises(BenchError, match=r"^ripple_coarse_2: false state.*R_REP"):
            ripple.RunLog("ripple_coarse_2", text, VDD)
    else:
        ripple.RunLog("ripple_coarse_2", text, VDD)


def test_the_band_follows_the_corner_supply():
    text = with_value(case("ripple_run.txt"), "rrep_high_v", "2.0")
    ripple.RunLog("ripple_coarse_2", text, 1.6)
    with pytest.raises(BenchError, match="false state"):
        ripple.RunLog("ripple_coarse_2", text, 1.4)


def test_false_state_after_the_retry_is_void():
    with pytest.raises(BenchError, match=r"ripple_coarse_2: false state.*312\.4 V"):
        ripple.RunLog("ripple_coarse_2", case("ripple_false_state.txt"), VDD)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("rrep_high_v = 1.041027e-01\n", ""), "not printed: rrep_high_v"),
    (lambda text: text.replace("rrep_low_v = -2.15930e-04\n", ""), "not printed: rrep_low_v"),
    (lambda text: with_value(text, "rrep_high_v", "1.04e-01V"), "not a number"),
    (lambda text: with_value(text, "rrep_low_v", "nan"), "not finite"),
    (lambda text: text + "rrep_high_v = 2.0e-01\n", "printed twice"),
    (lambda text: text.replace("run_cpu_s = 141.27\n", ""), "not printed: run_cpu_s"),
    (lambda text: with_value(text, "run_cpu_s", "nan"), "not finite"),
    (lambda text: "", "not printed")])
def test_missing_or_garbled_log_is_void(change, message):
    with pytest.raises(BenchError, match=f"ripple_coarse_2: .*{message}"):
        ripple.RunLog("ripple_coarse_2", change(case("ripple_run.txt")), VDD)


def test_read_logs_names_every_void_run(tmp_path):
    (tmp_path / "ripple_clean.log").write_text(case("ripple_run.txt"))
    (tmp_path / "ripple_coarse_1.log").write_text(case("ripple_false_state.txt"))
    (tmp_path / "ripple_coarse_2.log").write_text(case("ripple_retried.txt"))
    names = ["ripple_clean", "ripple_coarse_1", "ripple_coarse_2", "ripple_coarse_3"]
    with pytest.raises(BenchError) as error:
        ripple.read_logs(tmp_path, names, VDD)
    text = str(error.value)
    assert "ripple_coarse_1: false state" in text and "ripple_coarse_3: cannot read its log" in text
    assert "ripple_clean" not in text and "ripple_coarse_2" not in text
    logs = ripple.read_logs(tmp_path, ["ripple_clean", "ripple_coarse_2"], VDD)
    assert [log.retried for log in logs] == [False, True]


@pytest.mark.parametrize("vdd", ["1.8V", "nan", "-1.8", "0"])
def test_unreadable_supply_fails(tmp_path, vdd):
    environ = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path),
               "SIGNOFF_NETLIST": str(tmp_path), "SIGNOFF_VDD": vdd}
    with pytest.raises(BenchError, match="SIGNOFF_VDD"):
        ripple.Setting(environ)


def fake_ngspice(folder, bin_folder):
    """An ngspice that prints NAME.fake of the run folder, or default.fake."""
    fake = bin_folder / "ngspice"
    bin_folder.mkdir()
    fake.write_text('#!/bin/sh\nname=$(basename "$2" .sp)\n'
                    'if [ -f "$name.once" ]; then cat "$name.once"; rm "$name.once"\n'
                    'elif [ -f "$name.fake" ]; then cat "$name.fake"; else cat default.fake; fi\n')
    fake.chmod(0o755)
    (folder / "default.fake").write_text(case("ripple_run.txt"))


def signoff_environment(monkeypatch, tmp_path, vdd="1.8"):
    folder = tmp_path / "run"
    folder.mkdir()
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(".subckt log_encoder vdd vss clk iin out\n.ends\n")
    for name, value in (("DIR", folder), ("HEADER", tmp_path / "header.spice"),
                        ("NETLIST", tmp_path / "cells.spice"), ("VDD", vdd)):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    fake_ngspice(folder, tmp_path / "bin")
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}:/usr/bin:/bin")
    return folder


def test_false_state_fails_the_command(tmp_path, monkeypatch, capsys):
    folder = signoff_environment(monkeypatch, tmp_path)
    (folder / "ripple_coarse_3.fake").write_text(case("ripple_false_state.txt"))
    assert ripple.main() == 1
    out = capsys.readouterr().out.splitlines()
    assert len(out) == 1
    assert out[0].startswith("FAIL: ripple_coarse_3: false state: an inner node of R_REP reached 312.4 V")
    for name in ["ripple_clean"] + [f"ripple_coarse_{number}" for number in range(1, 4)]:
        assert (folder / f"{name}.log").is_file()
    assert not list(folder.glob("ripple_fine*"))


def test_missing_probe_fails_the_command(tmp_path, monkeypatch, capsys):
    folder = signoff_environment(monkeypatch, tmp_path)
    (folder / "ripple_clean.fake").write_text(case("ripple_run.txt").replace("rrep_low_v", "rrep_lo_v"))
    assert ripple.main() == 1
    assert capsys.readouterr().out.startswith("FAIL: ripple_clean: not printed: rrep_low_v")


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


STOPPED_LOG = """doAnalyses: TRAN:  Timestep too small; time = 1.2002e-05, timestep = 1.25e-20: trouble with node "xdut.xcomp.g3"
tran simulation(s) aborted
run_cpu_s = 42.07
"""


def stopped_deck(folder, name):
    (folder / f"{name}.sp").write_text(f"* test deck\n{ripple.OPTIONS}\n.end\n")
    (folder / f"{name}.once").write_text(STOPPED_LOG)


def test_collapsed_step_is_run_again_with_the_fallback(tmp_path, monkeypatch, capsys):
    folder = signoff_environment(monkeypatch, tmp_path)
    for name in ("first", "second"):
        (folder / f"{name}.sp").write_text(f"* test deck\n{ripple.OPTIONS}\n.end\n")
    stopped_deck(folder, "second")
    ripple.run_decks(folder, ["first", "second"], 2)
    assert (folder / "second_stopped.log").read_text() == STOPPED_LOG
    assert "Timestep" not in (folder / "second.log").read_text()
    assert f".options reltol=1e-4 {ripple.FALLBACK}" in (folder / "second.sp").read_text()
    assert ripple.OPTIONS in (folder / "first.sp").read_text()
    notes = capsys.readouterr().err
    assert "second: the time step collapsed" in notes
    assert not re.search(r"Timestep too small|simulation\\(s\\) aborted", notes)


def test_step_collapsed_twice_fails(tmp_path, monkeypatch):
    folder = signoff_environment(monkeypatch, tmp_path)
    stopped_deck(folder, "again")
    (folder / "again.fake").write_text(STOPPED_LOG)
    with pytest.raises(BenchError, match="collapsed twice"):
        ripple.run_decks(folder, ["again"])


def test_collapsed_step_without_the_options_line_fails(tmp_path, monkeypatch):
    folder = signoff_environment(monkeypatch, tmp_path)
    stopped_deck(folder, "bare")
    (folder / "bare.sp").write_text("* test deck\n.end\n")
    with pytest.raises(BenchError, match="holds no"):
        ripple.run_decks(folder, ["bare"])
