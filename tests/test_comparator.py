# ============================================================================
#  test_comparator.py    Comparator block against the plan's placement rules
# ============================================================================

import os
import re
import subprocess
from pathlib import Path

import pytest

from todas import block

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def comparator():
    return block.load(ROOT / "cells" / "comparator.py")


def instances(comparator):
    return {instance.name: instance for instance in comparator.instances}


def test_deep_nwell_holds_the_stages_and_not_the_input_side(comparator):
    held = {name for region in comparator.deep_nwells for name in region.instances}
    assert held == {"load", "logic"}
    assert all(region.well == "VDD" for region in comparator.deep_nwells)


def test_pair_well_is_the_filtered_node(comparator):
    pair = instances(comparator)["pair"]
    wells = set(pair.cell.isolation.wells.values())
    assert wells == {"VW"}
    assert pair.nets["VW"] == "VW" and pair.nets["TAIL"] != "VW"
    assert instances(comparator)["well"].nets["VDD"] == "VDD"


def test_no_pfet_of_the_input_switches_sits_in_a_vdd_well(comparator):
    switches = instances(comparator)["input"].cell
    assert set(switches.isolation.wells.values()) == {"VW"}


def test_netlist_repeats_instances_and_uses_no_multiplier(comparator, tmp_path):
    path = tmp_path / "comparator.spice"
    block.write(comparator, path, "test")
    lines = path.read_text().splitlines()
    assert not any(" m=" in line.lower() for line in lines if line.startswith("X"))
    assert ".subckt comparator VDD VSS CT IIN RSTB VBN VBP OUT" in lines


# ----------------------------------------------------------------------------
#  The load bench against a known capacitor
# ----------------------------------------------------------------------------

def load_bench(models, folder, capacitance):
    """The load bench with a plain capacitor on CT in place of the comparator."""
    deck = (ROOT / "benches" / "comparator_load.sp").read_text()
    lines = [f"Ctest  ct     0     {capacitance}" if line.startswith("Xdut ") else line
             for line in deck.splitlines()]
    lines[1:1] = [f".lib {models} tt", ".param vdd=1.8",
                  f".include {ROOT / 'build' / 'spice' / 'rows_reset.spice'}"]
    path = folder / "load.sp"
    path.write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          timeout=300, env=dict(os.environ, HOME=str(folder), OMP_NUM_THREADS="1"))
    found = re.findall(r"^cload_max_ff\s*=\s*(\S+)", done.stdout, re.MULTILINE)
    assert done.returncode == 0 and len(found) == 1, done.stdout[-2000:] + done.stderr[-2000:]
    return float(found[0])


@pytest.mark.parametrize("capacitance, femtofarads", [("100f", 100.0), ("200f", 200.0)])
def test_load_bench_reads_a_known_capacitor(models, tmp_path, capacitance, femtofarads):
    if not (ROOT / "build" / "spice" / "rows_reset.spice").is_file():
        pytest.fail("build/spice/rows_reset.spice is missing; run make views")
    assert load_bench(models, tmp_path, capacitance) == pytest.approx(femtofarads, rel=0.03)
