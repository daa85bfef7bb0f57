# ============================================================================
#  test_delay_sigma.py    Netlist edits and sums of the sigma study
# ============================================================================

import importlib.util
import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
STUDY = ROOT / "study" / "delay_sigma"
sys.path.insert(0, str(STUDY))


def load(name):
    spec = importlib.util.spec_from_file_location(f"study_{name}", STUDY / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


variants = load("variants")
decks = load("decks")
report = load("report")

NETLIST = """.subckt bias_res NR NM VSS
Xupper0 NR upper_1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=21
Xlower0 NM VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=21
.ends bias_res
.subckt bias_core VDD VSS VBN VBP NR NM
Xn10 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4
Xn20 VBP VBN NR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4
Xn21 VBP VBN NR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4
Xn22 VBP VBN NR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4
Xn23 VBP VBN NR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4
Xp10 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4
Xp20 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4
.ends bias_core
.subckt comparator VDD VSS CT IIN RSTB VBN VBP OUT
Xcaps X1 G1 IIN G2 D1 G3 D1B G3B VSS comp_caps
Xinput IIN CT X1 G1 G2 SAN SAP SBN SBP PHG VWM VW VSS comp_input
.ends comparator
.subckt log_encoder VDD VSS CLK IIN OUT
.ends log_encoder
"""


# ----------------------------------------------------------------------------
#  Netlist edits
# ----------------------------------------------------------------------------

def test_body_scaled_past_the_card_trim():
    # 0.0592 + 1.05 (21 - 0.0592) = 22.04704
    text = variants.VARIANTS["bias_res_plus5"](NETLIST)
    assert text.count("l=22.047040") == 2 and "l=21" not in text.split(".ends bias_res")[0]
    with pytest.raises(ValueError, match="no instance Xnone"):
        variants.scale_lengths(NETLIST, "Xnone", 1.1)


def test_offset_source_sits_on_the_iin_side_only():
    text = variants.offset(NETLIST, 1)
    assert "Xcaps X1 G1 IIN_OS G2" in text and "Xinput IIN_OS CT X1" in text
    assert "Vos IIN_OS IIN 1m\n.ends comparator" in text
    with pytest.raises(ValueError, match="not found"):
        variants.offset(NETLIST.replace("Xcaps X1 G1 IIN", "Xcaps X1 G1 CT"), 1)


def test_four_unit_devices_and_the_ratio():
    text = variants.reference(NETLIST, area=4)
    core = text.split(".subckt bias_core")[1].split(".ends")[0]
    assert core.count("sky130_fd_pr__nfet_01v8") == 4 * 5 and core.count("pfet_01v8") == 4 * 2
    assert "Xn10a VBN VBN Xn10_m VSS" in core and "Xn10c Xn10_m VBN VSS VSS" in core
    wide = variants.reference(NETLIST, ratio=16)
    assert wide.split(".subckt bias_core")[1].count("Xn2") == 16
    # the resistor doubles for ln 16 over ln 4
    assert f"l={0.0592 + 2 * (21 - 0.0592):.6f}" in wide


def test_ct_brought_out_once():
    assert ".subckt log_encoder VDD VSS CLK IIN OUT CT" in decks.exposed(NETLIST)
    with pytest.raises(ValueError, match="no .subckt log_encoder"):
        decks.exposed(NETLIST.replace("log_encoder", "other"))


def test_bias_probe_follows_the_diode():
    assert len(decks.bias_devices(NETLIST)) == 1
    composite = NETLIST.replace("Xn10 VBN VBN VSS", "Xn10 VBN VBN N1M").replace(
        "Xn20 VBP", "Xn11 VBN VBN N1M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4\nXn20 VBP")
    assert len(decks.bias_devices(composite)) == 2
    with pytest.raises(ValueError, match="0 devices"):
        decks.bias_devices(NETLIST.replace("Xn10 VBN", "Xm10 VBN"))


# ----------------------------------------------------------------------------
#  Sums
# ----------------------------------------------------------------------------

def sample(delay_ns, reset_ns, latency_ns, bias_na, **more):
    return {"d_delay_us": delay_ns / 1e3, "d_rst_end_ns": reset_ns, "d_cross_us": (delay_ns - latency_ns) / 1e3,
            "d_latency_us": latency_ns / 1e3, "d_ibias_na": bias_na, **more}


def test_terms_by_hand():
    # 3900 ns = 280 ns of reset, 3420 ns of decay and 200 ns of latency
    found = report.terms(sample(3900, 280, 200, 100, o_offset_mv=0.5, o_ratio_pct=0.3))
    assert found["decay"] == pytest.approx(3420) and found["latency"] == pytest.approx(200)
    assert found["bias_pct"] == pytest.approx(100 * math.log(100))
    with pytest.raises(report.StudyError, match="d_latency_us not measured"):
        report.terms({"seed": 3, "d_delay_us": 3.9, "d_rst_end_ns": 280, "d_cross_us": 3.7, "d_ibias_na": 100})


def test_sensitivity_per_percent_of_bias():
    # 33 ns more delay for 100 to 95 nA: 33 / (100 ln 0.95) = -6.43 ns per % of current
    nominal, lower = sample(3900, 280, 200, 100), sample(3933, 295, 218, 95)
    found = report.sensitivities(nominal, {"bias": (lower, "bias_pct", None)})
    assert found["bias_pct"] == pytest.approx(33 / (100 * math.log(0.95)))
    with pytest.raises(report.StudyError, match="step of bias_pct is zero"):
        report.sensitivities(nominal, {"bias": (nominal, "bias_pct", None)})


@pytest.mark.parametrize("order", [1, -1])
def test_regression_recovers_a_known_slope(order):
    samples = [{"delay": 3900 - 4 * bias + 11 * offset, "bias_pct": bias, "offset_mv": offset}
               for bias, offset in [(1, 0.2), (3, -0.5), (-2, 0.1), (5, 0.7), (0, -1.0)][::order]]
    fitted, explained = report.regression(samples, "delay", ["bias_pct", "offset_mv"])
    assert fitted["bias_pct"] == pytest.approx(-4) and fitted["offset_mv"] == pytest.approx(11)
    assert explained == pytest.approx(1)


def test_missing_or_short_input_fails(tmp_path):
    with pytest.raises(report.StudyError, match="is missing"):
        report.rows(tmp_path / "none.jsonl")
    (tmp_path / "empty.jsonl").write_text(json.dumps({"generated": "by a test"}) + "\n")
    with pytest.raises(report.StudyError, match="holds no sample"):
        report.rows(tmp_path / "empty.jsonl")
    with pytest.raises(report.StudyError, match="2 samples"):
        report.sigma([1.0, 2.0])
