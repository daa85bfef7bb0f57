# ============================================================================
#  test_run_cpu.py    CPU time that each ngspice run prints
# ============================================================================

import re
import resource
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "run_cpu.sh"

# about a second of work: an RC network at a 0.1 ns step over 150 us
DECK = """* run_cpu test deck
R1 a b 1k
C1 b 0 1n
V1 a 0 pulse(0 1 1u 1n 1n 1u 2u)
.control
  tran 0.1n 150u
  shell sh {script}
.endc
.end
"""


def test_printed_cpu_time_agrees_with_the_kernel(tmp_path):
    (tmp_path / "run.sp").write_text(DECK.format(script=SCRIPT))
    (tmp_path / ".spiceinit").write_text("set norefvalue\nset num_threads=1\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                          check=True).stdout
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    kernel = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    printed, = re.findall(r"^run_cpu_s = (\S+)$", text, re.M)
    assert kernel > 0.5
    assert float(printed) == pytest.approx(kernel, rel=0.1, abs=0.1)


def test_without_ngspice_above_it_prints_nan():
    text = subprocess.run(["sh", str(SCRIPT)], capture_output=True, text=True, check=True).stdout
    assert text == "run_cpu_s = nan\n"
