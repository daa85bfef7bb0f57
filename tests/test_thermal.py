# ============================================================================
#  test_thermal.py    Thermal bench resistor scaling and span change
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import encoder_decks as decks  # noqa: E402
import ripple  # noqa: E402
import thermal  # noqa: E402
from encoder_figures import FigureError  # noqa: E402
from ripple import BenchError  # noqa: E402
from thermal import NetlistError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "encoder"

NETLIST = """\
* test netlist
.subckt timing_core CT IIN VSS
Xrt0 CT rt_1 VSS sky130_fd_pr__res_xhigh_po_0p69 l=19.815
Xrrep0 IIN VSS VSS sky130_fd_pr__res_xhigh_po_0p69 mult=2 L=10.0592
Xwell VDD VW VSS sky130_fd_pr__res_xhigh_po_0p35 l = 20.0592 mult=1
Xsplit VDD VW VSS sky130_fd_pr__res_xhigh_po
+ w=0.69 l=5.0592
Xhigh CT VSS VSS sky130_fd_pr__res_high_po_0p69 l=19.815
Xmn D G VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4
* Xrt9 CT VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=19.815
.ends timing_core
"""


def lengths(text):
    found = {}
    for line in text.split("\n"):
        match = thermal.LENGTH.search(" " + line)
        if match:
            found[line.split()[0]] = float(match[2])
    return found


# ----------------------------------------------------------------------------
#  Body factor
# ----------------------------------------------------------------------------

def test_factor_at_cold_and_hot():
    # rs 2000: tc1 = -1.47e-3 - 5e-7 * 2000 = -2.47e-3, tc2 = 2.7e-6
    # -40 C: 1 + 2.47e-3 * 65 + 2.7e-6 * 65 ** 2 = 1 + 0.16055 + 0.0114075 = 1.1719575
    #  85 C: 1 - 2.47e-3 * 60 + 2.7e-6 * 60 ** 2 = 1 - 0.1482 + 0.00972 = 0.86152
    assert thermal.factor(-40, 2000) == pytest.approx(1.1719575, abs=1e-12)
    assert thermal.factor(85, 2000) == pytest.approx(0.86152, abs=1e-12)
    assert thermal.factor(25, 2300) == 1


# ----------------------------------------------------------------------------
#  Netlist rewrite
# ----------------------------------------------------------------------------

def test_rewrite_scales_only_xhigh_po_lengths():
    before = NETLIST.split("\n")
    after = thermal.scale_resistors(NETLIST, 2.0).split("\n")
    assert len(after) == len(before)
    changed = {line.split()[0] for old, line in zip(before, after) if old != line}
    assert changed == {"Xrt0", "Xrrep0", "Xwell", "+"}
    assert lengths("\n".join(after)) == pytest.approx({
        "Xrt0": 0.0592 + 2 * 19.7558, "Xrrep0": 20.0592, "Xwell": 40.0592, "+": 10.0592,
        "Xhigh": 19.815, "Xmn": 4.0, "*": 19.815})


def test_rewrite_keeps_other_settings():
    after = thermal.scale_resistors(NETLIST, 0.5).split("\n")
    assert after[3] == "Xrrep0 IIN VSS VSS sky130_fd_pr__res_xhigh_po_0p69 mult=2 L=5.0592"
    assert after[4] == "Xwell VDD VW VSS sky130_fd_pr__res_xhigh_po_0p35 l = 10.0592 mult=1"
    assert after[6] == "+ w=0.69 l=2.5592"


def test_rewrite_refuses_a_netlist_without_xhigh_po():
    text = "\n".join(line for line in NETLIST.split("\n") if "xhigh" not in line and "+" not in line)
    with pytest.raises(NetlistError, match="no res_xhigh_po"):
        thermal.scale_resistors(text, 1.1)


@pytest.mark.parametrize("line", ["Xbad A B VSS sky130_fd_pr__res_xhigh_po_0p69 l={lr}",
                                  "Xbad A B VSS sky130_fd_pr__res_xhigh_po_0p69 l=20u",
                                  "Xbad A B VSS sky130_fd_pr__res_xhigh_po_0p69 mult=1",
                                  "Xbad A B VSS sky130_fd_pr__res_xhigh_po_0p69 l=2 l=3"])
def test_rewrite_refuses_an_unread_length(line):
    with pytest.raises(NetlistError, match="Xbad|l="):
        thermal.scale_resistors(NETLIST.replace(".ends", line + "\n.ends"), 1.1)


# ----------------------------------------------------------------------------
#  Figures
# ----------------------------------------------------------------------------

def test_span_change_in_either_order():
    assert thermal.span_change(6.0, 6.5, 7.3) == pytest.approx(20.0)
    assert thermal.span_change(7.3, 6.5, 6.0) == pytest.approx(20.0)


def test_missing_delay_gives_no_span_change():
    cold = thermal.span(1.2, None)
    assert cold is None
    assert thermal.span_change(cold, 6.5, 7.3) is None
    assert thermal.span_change(6.0, 6.5, thermal.span(None, 7.0)) is None


def test_span_must_be_positive():
    assert thermal.span(1.0, 7.5) == 6.5
    with pytest.raises(FigureError, match="not positive"):
        thermal.span(7.5, 1.0)


# ----------------------------------------------------------------------------
#  Decks and logs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("scaled", [True, False])
def test_deck_sets_one_temperature(scaled):
    lines, stop = thermal.deck("thermal_m40", -40, "header.spice", "cells.spice", scaled)
    assert [line for line in lines if line.lower().startswith((".temp", "option temp"))] == [".temp -40"]
    order = [lines.index(line) for line in (".include header.spice", ".temp -40", ".include cells.spice")]
    assert order == sorted(order)
    assert "benches/thermal.py" in lines[0]
    assert ("tc1 and tc2 because ngspice applies neither" in lines[0]) == scaled
    assert stop == pytest.approx(32e-6)
    assert [line.split()[-1] for line in lines if line.strip().startswith("tran")] == ["uic", "uic"]


@pytest.mark.parametrize("scaled", [True, False])
def test_deck_probes_rrep_and_prints_its_cpu_time(scaled):
    lines, _ = thermal.deck("thermal_kit_85", 85, "header.spice", "cells.spice", scaled)
    assert ".csparam vdd_level = {vdd}" in lines
    body = lines[lines.index(".control") + 1:lines.index(".endc")]
    transient = decks.transient("32u")
    assert body[:len(transient)] == transient
    assert body[len(transient):] == ["  write thermal_kit_85.raw v(clk) v(out)", ripple.cpu_line()]
    assert Path(body[-1].split()[-1]) == ROOT / "benches" / "run_cpu.sh"


def test_log_at_another_temperature_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n")
    thermal.check_temperature(log, -40)
    log.write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
                   "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n")
    with pytest.raises(BenchError, match="only -40"):
        thermal.check_temperature(log, -40)
    log.write_text("no analysis\n")
    with pytest.raises(BenchError):
        thermal.check_temperature(log, 85)


# ----------------------------------------------------------------------------
#  Runs
# ----------------------------------------------------------------------------

SHEET_LOG = """
Circuit: * log encoder thermal bench, sheet resistance probe, written by benches/thermal.py

sheet = 2.000000e+03
run_cpu_s = 0.02
"""


def test_retried_runs_name_their_kind():
    assert thermal.compared("thermal_kit_m40") == "the other kit runs"
    assert thermal.compared("thermal_85") == "the other scaled runs"


def signoff_environment(monkeypatch, tmp_path):
    """A run folder with an ngspice that prints NAME.fake, or default.fake, as its log."""
    folder = tmp_path / "run"
    folder.mkdir()
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(
        NETLIST + ".subckt log_encoder vdd vss clk iin out\n.ends log_encoder\n")
    for name, value in (("DIR", folder), ("HEADER", tmp_path / "header.spice"),
                        ("NETLIST", tmp_path / "cells.spice"), ("VDD", "1.8")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text('#!/bin/sh\nname=$(basename "$2" .sp)\n'
                    'if [ -f "$name.fake" ]; then cat "$name.fake"; else cat default.fake; fi\n')
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:/usr/bin:/bin")
    (folder / "thermal_sheet.fake").write_text(SHEET_LOG)
    (folder / "default.fake").write_text((CASES / "thermal_run.txt").read_text())
    return folder


def test_sheet_probe_prints_its_cpu_time(tmp_path, monkeypatch):
    folder = signoff_environment(monkeypatch, tmp_path)
    setting = ripple.Setting()
    assert thermal.sheet_resistance(setting) == 2000.0
    lines = (folder / "thermal_sheet.sp").read_text().splitlines()
    assert lines[lines.index(".endc") - 1] == ripple.cpu_line()


def test_false_state_fails_the_command(tmp_path, monkeypatch, capsys):
    folder = signoff_environment(monkeypatch, tmp_path)
    text = (CASES / "thermal_run.txt").read_text()
    (folder / "thermal_kit_85.fake").write_text(text.replace("rrep_low_v = -1.93204e-04",
                                                             "rrep_low_v = -2.76011e+02"))
    assert thermal.main() == 1
    out = capsys.readouterr().out.splitlines()
    assert len(out) == 1
    assert out[0].startswith("FAIL: thermal_kit_85: false state: an inner node of R_REP reached -276 V")
    assert len(list(folder.glob("thermal*.log"))) == 7


def test_missing_probe_fails_the_command(tmp_path, monkeypatch, capsys):
    folder = signoff_environment(monkeypatch, tmp_path)
    text = (CASES / "thermal_run.txt").read_text()
    (folder / "thermal_m40.fake").write_text(text.replace("rrep_high_v = 1.000418e+00\n", ""))
    assert thermal.main() == 1
    assert capsys.readouterr().out.startswith("FAIL: thermal_m40: not printed: rrep_high_v")
