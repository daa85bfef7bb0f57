# ============================================================================
#  test_symbol_sim.py    Mirror symbol netlisted by xschem, run in ngspice
# ============================================================================

import collections
import os
import pathlib
import re
import shutil
import subprocess

import pytest

from todas import netlist, symbol

GENERATOR = "todas (python3 -m todas build) from cells/mirror_n_1to1.py"
BENCH = pathlib.Path(__file__).resolve().parent / "cases" / "mirror_symbol_tb.sch"

# output current band about the 1 uA input, wide of the 2.3 % gain error at tt
LOW_A  = 0.9e-6
HIGH_A = 1.1e-6

TIMEOUT_S = 120

Verdict = collections.namedtuple("Verdict", "passed current detail")


# ----------------------------------------------------------------------------
#  Flow
# ----------------------------------------------------------------------------

def library(mirror, folder, subcircuit=True):
    """Symbol and SPICE view side by side, as in views/."""
    (folder / "sym").mkdir(parents=True)
    (folder / "spice").mkdir()
    netlist.write(mirror, folder / "spice" / f"{mirror.name}.spice", GENERATOR)
    lines = symbol.lines(mirror, GENERATOR)
    if not subcircuit:
        kept = [line for line in lines if not line.startswith("spice_sym_def=")]
        assert len(kept) == len(lines) - 1, "the symbol has no spice_sym_def to drop"
        lines = kept
    (folder / "sym" / f"{mirror.name}.sym").write_text("\n".join(lines) + "\n")
    return folder


def quiet_env(folder):
    # a clean HOME keeps the user's xschemrc and .spiceinit out of the run
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    return dict(os.environ, HOME=str(home), OMP_NUM_THREADS="1")


def netlist_bench(lib, folder):
    """Netlist the testbench in batch mode, away from both the bench and the library."""
    assert shutil.which("xschem"), "xschem is needed to netlist the testbench"
    out = folder / "netlist"
    work = folder / "work"
    out.mkdir()
    work.mkdir()
    setup = f"set undo_type memory; append XSCHEM_LIBRARY_PATH {{:{lib / 'sym'}}}"
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--tcl", setup, "-o", str(out), str(BENCH)],
                   cwd=work, env=quiet_env(folder), check=True, capture_output=True,
                   timeout=TIMEOUT_S)
    return out / f"{BENCH.stem}.spice"


# ----------------------------------------------------------------------------
#  Judging
# ----------------------------------------------------------------------------

def judge(deck):
    """Run a netlisted deck in ngspice and judge the printed output current."""
    deck = pathlib.Path(deck)
    if not deck.is_file():
        return Verdict(False, None, f"no netlist at {deck}")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                              env=quiet_env(deck.parent), capture_output=True, text=True,
                              timeout=TIMEOUT_S)
    except FileNotFoundError:
        return Verdict(False, None, "ngspice is not on PATH")
    except subprocess.TimeoutExpired:
        return Verdict(False, None, f"ngspice timed out after {TIMEOUT_S} s")
    log = done.stdout + done.stderr
    (deck.parent / "ngspice.log").write_text(log)
    if done.returncode != 0:
        return Verdict(False, None, f"ngspice exited with {done.returncode}")

    printed = re.findall(r"^iout\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    if len(printed) != 1:
        return Verdict(False, None, f"{len(printed)} printed output currents, one expected")
    try:
        current = float(printed[0])
    except ValueError:
        return Verdict(False, None, f"unparsed output current {printed[0]!r}")
    if not LOW_A <= current <= HIGH_A:
        return Verdict(False, current, f"output current {current:.4g} A is outside "
                                       f"{LOW_A:g} to {HIGH_A:g} A")
    return Verdict(True, current, f"output current {current:.4g} A")


# ----------------------------------------------------------------------------
#  Tests
# ----------------------------------------------------------------------------

def test_symbol_brings_its_subcircuit(mirror, models, tmp_path):
    lib = library(mirror, tmp_path / "lib")
    deck = netlist_bench(lib, tmp_path)
    text = deck.read_text()
    assert f'.include "{lib / "spice" / "mirror_n_1to1.spice"}"' in text.splitlines()
    assert not re.search(r"^\.subckt mirror_n_1to1\b", text, re.MULTILINE | re.IGNORECASE)

    verdict = judge(deck)
    assert verdict.passed, verdict.detail


def test_symbol_without_subcircuit_is_an_open_mirror(mirror, models, tmp_path):
    lib = library(mirror, tmp_path / "lib", subcircuit=False)
    deck = netlist_bench(lib, tmp_path)
    text = deck.read_text()
    assert ".subckt mirror_n_1to1 IN OUT VSS\n.ends" in text

    verdict = judge(deck)
    assert not verdict.passed
    assert "outside" in verdict.detail


def test_missing_netlist_fails(tmp_path):
    verdict = judge(tmp_path / "absent.spice")
    assert not verdict.passed
    assert "no netlist" in verdict.detail


def test_netlist_without_printed_current_fails(tmp_path):
    deck = tmp_path / "silent.spice"
    deck.write_text("* divider without a print\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.op\n.end\n")
    verdict = judge(deck)
    assert not verdict.passed
    assert "printed output current" in verdict.detail


def test_symbol_finds_its_subcircuit_in_a_folder_with_spaces(mirror, models, tmp_path):
    lib = library(mirror, tmp_path / "cell library")
    deck = netlist_bench(lib, tmp_path)
    verdict = judge(deck)
    assert verdict.passed, verdict.detail
