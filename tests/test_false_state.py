# ============================================================================
#  test_false_state.py    Guarded transient against the plain one
# ============================================================================

import importlib.util
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import encoder_decks as decks  # noqa: E402
from encoder_figures import check_rrep, printed  # noqa: E402

# the kit's models with mismatch, included as signoff includes them at tt
SPEC = importlib.util.spec_from_file_location("study_decks", ROOT / "study" / "delay_sigma" / "decks.py")
study_decks = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study_decks)

NETLIST = ROOT / "build" / "spice" / "log_encoder.spice"

# mismatch sample 2 of the sign-off, whose two periods here run clean
SEED = 2
CURRENTS = [1e-6, 1e-7]


# the options of every encoder bench before the guard and gear
BEFORE = ".options reltol=1e-4"


def deck(guarded, options=decks.OPTIONS):
    """A start-up period at 1 uA and one at 100 nA, with the plain or the guarded transient."""
    stop = f"{decks.edge(len(CURRENTS) + 1) - decks.EDGE_NS / 2e3:g}u"
    plain = [f"  tran 2n {stop} 0 {decks.TRAN_LIMIT} {decks.START}"]
    lines = ["* guarded transient test, sample 2 of the mismatch bench"]
    lines += study_decks.header(SEED) + [f".include {NETLIST}"]
    lines += [options if line == decks.OPTIONS else line for line in decks.sources(decks.steps(CURRENTS, 1))]
    lines += [".control"] + (decks.transient(stop) if guarded else plain) + decks.half()
    lines += decks.period("1u", 1) + decks.period("100n", 2)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(folder, guarded, options=decks.OPTIONS):
    folder.mkdir()
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset norefvalue\n"
                                       "set ng_nomodcheck\n")
    (folder / "run.sp").write_text(deck(guarded, options))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    assert not re.search(r"(?m)^\s*(Error|Timestep too small)", result.stdout), result.stdout[-2000:]
    return printed(result.stdout)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Sample 2 with the settings before, and with the benches' own plain and guarded transient."""
    assert NETLIST.is_file(), "build/spice/log_encoder.spice is missing; run make views"
    folder = tmp_path_factory.mktemp("false_state")
    cases = {"before": (False, BEFORE), "plain": (False, decks.OPTIONS), "guarded": (True, decks.OPTIONS)}
    with ThreadPoolExecutor(len(cases)) as pool:
        found = pool.map(lambda item: (item[0], run(folder / item[0], *item[1])), cases.items())
        return dict(found)


def test_guard_leaves_a_clean_sample_within_1ns(runs):
    check_rrep(runs["guarded"], {"": 1.8})
    for name in ("delay_1u_us", "delay_100n_us"):
        assert abs(runs["guarded"][name] - runs["plain"][name]) * 1e3 < 1.0, name
    assert 0.5 < runs["plain"]["delay_1u_us"] < runs["plain"]["delay_100n_us"] < 9.0


# Listed in signoff/pending as todas:case:gear_moves_clean_delays: gear moves
# the clean delays by the numerical spread of the 10 ns step limit
@pytest.mark.xfail(strict=True, reason="gear moves a clean sample's delays by more than 1 ns")
def test_settings_leave_a_clean_sample_within_1ns_of_before(runs):
    for name in ("delay_1u_us", "delay_100n_us"):
        assert abs(runs["guarded"][name] - runs["before"][name]) * 1e3 < 1.0, name
