# ============================================================================
#  test_faults.py    Planted faults caught by the own checks
# ============================================================================

import shutil
import subprocess
import sys

import pytest

FAULTS = {
    "one_sided_mirror": "pitch apart",
    "dropped_tap_segment": "is open",
}


def copy_of(root, tmp_path):
    copy = tmp_path / "copy"
    copy.mkdir()
    for name in ("todas", "cells", "Makefile"):
        source = root / name
        if source.is_dir():
            shutil.copytree(source, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy(source, copy / name)
    return copy


def own_checks(copy):
    run = subprocess.run(["make", "--no-print-directory", "check", f"PYTHON={sys.executable}"],
                         cwd=copy, capture_output=True, text=True, timeout=300)
    return run.returncode, run.stdout + run.stderr


def test_clean_copy_passes(root, tmp_path):
    status, output = own_checks(copy_of(root, tmp_path))
    assert status == 0, output


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_fault_is_caught(root, tmp_path, fault):
    patch = root / "tests" / "faults" / f"{fault}.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0]
    copy = copy_of(root, tmp_path)
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(patch)], cwd=copy, check=True)
    status, output = own_checks(copy)
    assert status != 0
    assert FAULTS[fault] in output
