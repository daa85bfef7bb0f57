# ============================================================================
#  conftest.py    Shared fixtures of the TODAS tests
# ============================================================================

import os
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from todas import cell as description  # noqa: E402
from todas import tile  # noqa: E402

MIRROR = ROOT / "cells" / "mirror_n_1to1.py"
MODELS = pathlib.Path("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def mirror():
    return description.load(MIRROR)


@pytest.fixture(scope="session")
def mirror_gds(tmp_path_factory, mirror):
    path = tmp_path_factory.mktemp("mirror") / "mirror_n_1to1.gds"
    tile.write(mirror, path)
    return path


@pytest.fixture(scope="session")
def models():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is needed for the sky130A models"
    path = pathlib.Path(root) / MODELS
    assert path.is_file(), f"model library {path} is missing"
    return path
