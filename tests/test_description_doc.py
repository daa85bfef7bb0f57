# ============================================================================
#  test_description_doc.py    Worked examples of the description guide build
# ============================================================================

import re
import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

from todas import cell as description

GUIDE = Path(__file__).resolve().parent.parent / "doc" / "description.rst"

# an example is an rst comment naming its file, then a python code block
MARKER = re.compile(r"^\.\. example: (\S+)\s*$")
BLOCK = re.compile(r"^\.\. code-block:: python\s*$")

DEVICES = {"nfet_01v8", "pfet_01v8", "res_xhigh_po", "cap_mim_m3_1"}
PATTERNS = {"common_centroid", "interdigitated", "explicit", "rows"}


def examples(text):
    """(file name, code) of every marked example, in the order of the text."""
    lines = text.splitlines()
    found, names = [], set()
    for index, line in enumerate(lines):
        marker = MARKER.match(line)
        if not marker:
            continue
        name = marker.group(1)
        if not name.endswith(".py") or "/" in name:
            raise ValueError(f"line {index + 1}: example '{name}' is not a file name NAME.py")
        if name in names:
            raise ValueError(f"line {index + 1}: example '{name}' is named twice")
        names.add(name)

        # the code block follows after blank lines only
        following = index + 1
        while following < len(lines) and not lines[following].strip():
            following += 1
        if following == len(lines) or not BLOCK.match(lines[following]):
            raise ValueError(f"line {index + 1}: example '{name}' has no python code block after it")
        body = []
        for line in lines[following + 1:]:
            if line.strip() and not line.startswith((" ", "\t")):
                break
            body.append(line)
        code = textwrap.dedent("\n".join(body)).strip("\n")
        if not code:
            raise ValueError(f"line {index + 1}: example '{name}' has an empty code block")
        found.append((name, code + "\n"))
    return found


def verdict(returncode, output):
    """Problems of one run of the own checks; an empty list is a pass."""
    lines = output.splitlines()
    problems = []
    if returncode != 0:
        problems.append(f"exit status {returncode}")
    problems += [line for line in lines if line.startswith("FAIL")]
    if not any(line.startswith("PASS ") for line in lines):
        problems.append("no PASS line")
    unknown = [line for line in lines if not line.startswith(("PASS ", "FAIL ", "N/A ", "  "))]
    problems += [f"unparsed line: {line}" for line in unknown]
    return problems


EXAMPLES = examples(GUIDE.read_text())


def run(root, *args):
    return subprocess.run([sys.executable, *map(str, args)], cwd=root, capture_output=True,
                          text=True, timeout=600)


# ----------------------------------------------------------------------------
#  The guide's examples
# ----------------------------------------------------------------------------

def test_guide_has_examples_of_every_device_and_pattern(tmp_path):
    assert EXAMPLES, f"no marked example in {GUIDE}"
    devices, patterns = set(), set()
    for name, code in EXAMPLES:
        path = tmp_path / name
        path.write_text(code)
        cell = description.load(path)
        devices |= {group.unit.device for group in cell.groups.values()}
        patterns |= {match.pattern for match in cell.matches}
        if cell.device_rows:
            patterns.add("rows")
    assert devices >= DEVICES, f"no example of {sorted(DEVICES - devices)}"
    assert patterns >= PATTERNS, f"no example of {sorted(PATTERNS - patterns)}"


@pytest.mark.parametrize("name, code", EXAMPLES, ids=[name for name, _ in EXAMPLES])
def test_example_builds_and_passes_the_checks(root, tmp_path, name, code):
    path = tmp_path / name
    path.write_text(code)
    out = tmp_path / "build"
    built = run(root, "-m", "todas", "build", path, "--out", out)
    assert built.returncode == 0, built.stderr
    gds = out / "gds" / f"{path.stem}.gds"
    assert gds.is_file()
    checked = run(root, "-m", "todas.checks", "all", path, gds)
    assert verdict(checked.returncode, checked.stdout) == [], checked.stdout + checked.stderr


# ----------------------------------------------------------------------------
#  Extraction and verdict on bad input
# ----------------------------------------------------------------------------

def test_text_without_markers_has_no_examples():
    assert examples("3 Worked Examples\n=================\n\n.. code-block:: python\n\n   X = 1\n") == []


@pytest.mark.parametrize("text, words", [
    (".. example: a.py\n\nSome prose.\n", "no python code block"),
    (".. example: a.py\n", "no python code block"),
    (".. example: a.py\n\n.. code-block:: python\n\nProse.\n", "empty code block"),
    (".. example: cells/a.py\n\n.. code-block:: python\n\n   X = 1\n", "not a file name"),
    (".. example: a.txt\n\n.. code-block:: python\n\n   X = 1\n", "not a file name"),
    (".. example: a.py\n\n.. code-block:: python\n\n   X = 1\n"
     ".. example: a.py\n\n.. code-block:: python\n\n   X = 2\n", "named twice"),
])
def test_garbled_example_is_refused(text, words):
    with pytest.raises(ValueError, match=words):
        examples(text)


def test_example_ends_at_the_next_unindented_line():
    found = examples(".. example: a.py\n\n.. code-block:: python\n\n   X = 1\n\n   Y = 2\nAfter.\n")
    assert found == [("a.py", "X = 1\n\nY = 2\n")]


@pytest.mark.parametrize("returncode, output", [
    (0, ""),
    (0, "N/A  centroid c: the cell holds no matched array, nothing to judge\n"),
    (1, "PASS centroid c\nPASS rings c\n"),
    (0, "PASS centroid c\nFAIL rings c\n  fail: the ring is open\n"),
    (0, "FAIL all: cannot run: no such GDS file\n"),
    (0, "PASS centroid c\nTraceback (most recent call last):\n"),
])
def test_check_run_that_is_not_a_clean_pass_fails(returncode, output):
    assert verdict(returncode, output)


def test_check_run_with_an_na_line_and_a_pass_passes():
    output = "N/A  centroid c: the cell holds no matched array, nothing to judge\nPASS rings c\n  note: 90\n"
    assert verdict(0, output) == []
