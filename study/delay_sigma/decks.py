# ============================================================================
#  decks.py    Decks of the delay sigma study
# ============================================================================

import math
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

from encoder_decks import EDGE_NS, FIRST, OPTIONS, PERIOD, edge, rrep_probe, steps  # noqa: E402

PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"

# The kit's continuous models, included as signoff includes them for a
# mismatch sample at tt, so that a seed draws the same devices here
MODEL_FILES = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
               "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
               "continuous/models_fet.spice", "continuous/models_bjt.spice",
               "continuous/models_diodes.spice", "continuous/models_resistors.spice",
               "continuous/models_capacitors.spice", "corners/tt.spice",
               "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
               "rescap/res_typical__cap_typical__lin.spice"]

# Iin of the three periods: start-up, the period before the 100 nA one in
# the mismatch bench, and the measured 100 nA period
CURRENTS = [1e-6, 10 ** -6.75, 1e-7]
MEASURED = 3

# Offset deck: CT forced down through the 100 mV of IIN at 0.5 mV/us
RAMP_FROM_V  = 0.112
RAMP_TO_V    = 0.088
RAMP_RATE    = 0.5e3
FALL_US      = 1.0

# Upper devices of the VBN diode, whose drain currents add up to the
# reference current: one unit before the diode was made of four, two after
BIAS_UNIT = "@m.xdut.xbias.xcore.xn1{index}.msky130_fd_pr__nfet_01v8[id]"


def bias_devices(netlist):
    body = re.search(r"(?ims)^\.subckt\s+bias_core\s.*?^\.ends", netlist)
    if not body:
        raise ValueError("no subcircuit bias_core")
    count = len(re.findall(r"(?im)^Xn1\d+\s+VBN\s", body[0]))
    if count not in (1, 2):
        raise ValueError(f"{count} devices of the VBN diode on VBN, one or two expected")
    return [BIAS_UNIT.format(index=index) for index in range(count)]


def header(seed, mismatch=True):
    lines = [f".param MC_MM_SWITCH={int(mismatch)}", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {PDK / name}" for name in MODEL_FILES]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [".temp 27", ".param vdd=1.8"]
    return lines


def exposed(netlist):
    """The netlist with CT of log_encoder brought out as a sixth pin.

    Only the pin list changes, so the instances and the mismatch draws stay
    as they are.
    """
    text, count = re.subn(r"(?im)^(\.subckt\s+log_encoder\s+VDD\s+VSS\s+CLK\s+IIN\s+OUT)\s*$",
                          r"\1 CT", netlist)
    if count != 1:
        raise ValueError("no .subckt log_encoder VDD VSS CLK IIN OUT line to extend")
    return text


def delay_deck(netlist_path, seed, mismatch=True, extra=()):
    devices = bias_devices(pathlib.Path(netlist_path).read_text())
    start, end = edge(MEASURED), edge(MEASURED + 1)
    stop = end - EDGE_NS / 2e3
    lines = ["* delay sigma study, 100 nA delay and its terms, written by study/delay_sigma/decks.py"]
    lines += header(seed, mismatch)
    lines += [f".include {netlist_path}", OPTIONS, *extra, "",
              "Vdd    vdd    0     pwl(0 0 0.5u 1.8)",
              "Vsrc   vsrc   0     pwl(0 0 0.5u 1.8)",
              f"Iin    vsrc   iin   {steps(CURRENTS, 1)}",
              f"Vclk   clk    0     pulse(0 1.8 {FIRST:g}u {EDGE_NS:g}n {EDGE_NS:g}n "
              f"{PERIOD / 2 - EDGE_NS / 1e3:g}u {PERIOD:g}u)",
              "Cout   out    0     50f",
              "Xdut   vdd    0     clk   iin   out   log_encoder",
              "",
              ".control",
              f"  save all {' '.join(devices)}",
              f"  tran 2n {stop:.3f}u 0 10n uic",
              *rrep_probe(),
              "  print rrep_high_v rrep_low_v",
              f"  meas tran tclk when v(clk)=0.9 rise={MEASURED}",
              f"  meas tran rstb_fall when v(xdut.rstb)=0.9 fall=1 from={start:.3f}u",
              f"  meas tran rstb_rise when v(xdut.rstb)=0.9 rise=1 from={start:.3f}u",
              f"  meas tran tcross when v(xdut.ct)=v(iin) fall=1 from={start + 0.3:.3f}u to={end:.3f}u",
              f"  meas tran tout when v(out)=0.9 rise=1 from={start:.3f}u to={end:.3f}u",
              f"  meas tran viin avg v(iin) from={start + 1:.3f}u to={end - 1:.3f}u",
              f"  let bias_sum = {' + '.join(devices)}",
              f"  meas tran ibias avg bias_sum from={start + 1:.3f}u to={end - 1:.3f}u",
              "  let at_a = rstb_rise + 0.5e-6",
              "  let at_b = rstb_rise + 2.0e-6",
              "  meas tran vct_a find v(xdut.ct) at=at_a",
              "  meas tran vct_b find v(xdut.ct) at=at_b",
              "  let tau_us = 1.5 / ln(vct_a / vct_b)",
              "  let v0_v = vct_a * exp(0.5 / tau_us)",
              "  let delay_us = (tout - tclk) * 1e6",
              "  let rst_start_ns = (rstb_fall - tclk) * 1e9",
              "  let rst_end_ns = (rstb_rise - tclk) * 1e9",
              "  let cross_us = (tcross - tclk) * 1e6",
              "  let latency_us = (tout - tcross) * 1e6",
              "  let viin_mv = viin * 1e3",
              "  let ibias_na = ibias * 1e9",
              "  print delay_us rst_start_ns rst_end_ns cross_us latency_us tau_us v0_v viin_mv ibias_na",
              ".endc",
              ".end"]
    return lines


def offset_deck(netlist_path, seed, mismatch=True, extra=()):
    """Two resets with CT held at VDD, then CT ramped through IIN at 100 nA.

    The first reset comes while the reference is still settling from the
    supply ramp, so the ramp follows the second.
    """
    devices = bias_devices(pathlib.Path(netlist_path).read_text())
    clock = FIRST + PERIOD
    ramp_at = clock + 1.0
    slow_at = ramp_at + FALL_US
    stop = slow_at + (RAMP_FROM_V - RAMP_TO_V) / RAMP_RATE * 1e6
    lines = ["* delay sigma study, trip point and resistors at 100 nA, written by study/delay_sigma/decks.py"]
    lines += header(seed, mismatch)
    lines += [f".include {netlist_path}", OPTIONS, *extra, "",
              "Vdd    vdd    0     pwl(0 0 0.5u 1.8)",
              "Vsrc   vsrc   0     pwl(0 0 0.5u 1.8)",
              "Iin    vsrc   iin   pwl(0 0 0.5u 100n)",
              f"Vclk   clk    0     pwl(0 0 {FIRST:g}u 0 {FIRST + EDGE_NS / 1e3:g}u 1.8 {FIRST + PERIOD / 2:g}u 1.8 "
              f"{FIRST + PERIOD / 2 + EDGE_NS / 1e3:g}u 0 {clock:g}u 0 {clock + EDGE_NS / 1e3:g}u 1.8)",
              f"Vct    ct     0     pwl(0 0 0.5u 1.8 {ramp_at:g}u 1.8 {slow_at:g}u {RAMP_FROM_V:g} "
              f"{stop:g}u {RAMP_TO_V:g})",
              "Cout   out    0     50f",
              "Xdut   vdd    0     clk   iin   out   ct   log_encoder",
              "",
              ".control",
              f"  save all {' '.join(devices)}",
              f"  tran 2n {stop:g}u 0 20n uic",
              *rrep_probe(),
              "  print rrep_high_v rrep_low_v",
              f"  meas tran tout when v(out)=0.9 rise=1 from={slow_at:g}u",
              "  meas tran vtrip find v(ct) at=tout",
              "  meas tran viin find v(iin) at=tout",
              f"  meas tran ict find i(Vct) at={slow_at + 1:g}u",
              f"  meas tran vct find v(ct) at={slow_at + 1:g}u",
              f"  meas tran iiin find v(iin) at={slow_at + 1:g}u",
              f"  let bias_sum = {' + '.join(devices)}",
              f"  meas tran ibias avg bias_sum from={slow_at:g}u to={slow_at + 2:g}u",
              "  let offset_mv = (vtrip - viin) * 1e3",
              "  let rt_mohm = -vct / ict / 1e6",
              "  let rrep_mohm = iiin / 100e-9 / 1e6",
              "  let ratio_pct = 100 * (rt_mohm / rrep_mohm - 1)",
              "  let ibias_na = ibias * 1e9",
              "  print offset_mv rt_mohm rrep_mohm ratio_pct ibias_na",
              ".endc",
              ".end"]
    return lines
