# ============================================================================
#  test_build_command.py    Build command: refusals, many cells, printed maps
# ============================================================================

import shutil
import subprocess
import sys
from fractions import Fraction
from itertools import permutations
from pathlib import Path

import pytest

from todas import __main__ as command
from todas import report, tile
from todas.cell import Cell, DescriptionError, Isolation, Match, Mos, Res
from todas.place import Slot

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "descriptions"
ONE_TO_THREE = CASES / "mirror_n_1to3.py"
NAMED_APART = CASES / "named_apart.py"
UNKNOWN_TERMINAL = CASES / "unknown_terminal.py"
MIRROR = ROOT / "cells" / "mirror_n_1to1.py"
HINT = "a description defines CELL = Cell(...) with its pins, groups and matches or rows, or BLOCK = Block(...)"
UNIT = Mos("nfet_01v8", w=1.5, l=4.0)


def build(*paths, out):
    return subprocess.run([sys.executable, "-m", "todas", "build", *map(str, paths), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)


def refused_alone(path, out):
    """Build one bad file; return its single refusal line."""
    done = build(path, out=out)
    assert done.returncode == 2, done.stdout + done.stderr
    assert done.stdout == ""
    lines = done.stderr.splitlines()
    assert len(lines) == 1, done.stderr
    assert lines[0].startswith(f"refused: {path}: ")
    assert not out.exists()
    return lines[0]


def printed(stdout, name):
    """Lines printed after 'built NAME' up to the next cell."""
    lines = stdout.splitlines()
    start = lines.index(f"built {name}") + 1
    end = start
    while end < len(lines) and lines[end].startswith(" "):
        end += 1
    return lines[start:end]


# ----------------------------------------------------------------------------
#  Many cells in one build
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bad_first", [True, False])
def test_bad_files_stop_no_other_cell(tmp_path, bad_first):
    bad = [NAMED_APART, UNKNOWN_TERMINAL]
    good = [ONE_TO_THREE, MIRROR]
    paths = bad + good if bad_first else good + bad
    out = tmp_path / "build"
    done = build(*paths, out=out)
    assert done.returncode == 2
    errors = done.stderr.splitlines()
    assert [line.split(": ")[1] for line in errors] == [str(path) for path in bad]
    assert all(line.startswith("refused: ") for line in errors)
    assert "Traceback" not in done.stderr
    built = [line for line in done.stdout.splitlines() if line.startswith("built ")]
    assert built == ["built mirror_n_1to3", "built mirror_n_1to1"]
    assert sorted(path.name for path in (out / "gds").iterdir()) == ["mirror_n_1to1.gds",
                                                                     "mirror_n_1to3.gds"]


def test_good_files_alone_exit_zero(tmp_path):
    done = build(ONE_TO_THREE, MIRROR, out=tmp_path / "build")
    assert done.returncode == 0, done.stderr
    assert done.stderr == ""


def test_second_file_of_one_cell_name_is_refused(tmp_path):
    copy = tmp_path / "copy" / ONE_TO_THREE.name
    copy.parent.mkdir()
    shutil.copy(ONE_TO_THREE, copy)
    done = build(ONE_TO_THREE, copy, out=tmp_path / "build")
    assert done.returncode == 2
    assert done.stderr == (f"refused: {copy}: name: the cell mirror_n_1to3 is built from "
                           f"{ONE_TO_THREE} already\n")


def test_crash_of_one_cell_is_reported_and_the_next_still_built(tmp_path, monkeypatch, capsys):
    drawn = tile.build

    def crash(cell):
        if cell.name == "mirror_n_1to3":
            raise KeyError("gate")
        return drawn(cell)

    monkeypatch.setattr(tile, "build", crash)
    status = command.main(["build", str(ONE_TO_THREE), str(MIRROR), "--out", str(tmp_path / "b")])
    captured = capsys.readouterr()
    assert status == 1
    assert captured.err.splitlines()[-1] == (f"failed: {ONE_TO_THREE}: the compiler raised "
                                             "KeyError: 'gate'")
    assert "built mirror_n_1to1" in captured.out.splitlines()
    assert not (tmp_path / "b" / "gds" / "mirror_n_1to3.gds").exists()


# ----------------------------------------------------------------------------
#  make views and make check
# ----------------------------------------------------------------------------

def make(copy, target):
    return subprocess.run(["make", "--no-print-directory", target, f"PYTHON={sys.executable}"],
                          cwd=copy, capture_output=True, text=True, timeout=300)


SINGLE = """\
from todas.cell import Cell, Mos

UNIT = Mos("nfet_01v8", w=1.5, l=4.0)
CELL = Cell("aa_single", pins=["IN", "OUT", "VSS"])
CELL.group("ref", UNIT, count={count}, d="IN", g="IN", s="VSS", b="VSS")
CELL.group("out", UNIT, count={count}, d="OUT", g="IN", s="VSS", b="VSS")
CELL.match(["ref", "out"])
"""


def test_make_check_judges_the_built_cells_and_fails_a_refused_one(tmp_path):
    copy = tmp_path / "copy"
    (copy / "cells").mkdir(parents=True)
    shutil.copytree(ROOT / "todas", copy / "todas", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "Makefile", copy / "Makefile")
    shutil.copy(MIRROR, copy / "cells")
    single = copy / "cells" / "aa_single.py"

    # a good build first leaves a GDS that must not be judged later
    single.write_text(SINGLE.format(count=2))
    assert make(copy, "views").returncode == 0
    assert (copy / "build" / "gds" / "aa_single.gds").is_file()

    # one unit a side is refused by the tiler, after the description loads
    single.write_text(SINGLE.format(count=1))
    views = make(copy, "views")
    assert views.returncode != 0
    assert "refused: cells/aa_single.py: match: groups ref and out hold one unit each" in views.stderr
    assert "built mirror_n_1to1" in views.stdout

    checked = make(copy, "check")
    lines = checked.stdout.splitlines()
    assert checked.returncode != 0
    assert "PASS centroid mirror_n_1to1" in lines and "PASS rings mirror_n_1to1" in lines
    assert any(line.startswith("FAIL all: cannot run") and "no such GDS" in line for line in lines)


# ----------------------------------------------------------------------------
#  Refusals of a file
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("data, words", [
    (b"\x00\x06\x00\x02\x02X", "not Python source but binary data (a NUL byte at offset 0)"),
    (b"CELL = 3\n\x00", "a NUL byte at offset 9"),
    (b"NAME = 'caf\xe9'\n", "not UTF-8 text (byte 0xe9 at offset 11)"),
    (b"", "empty file"),
    (b"\n  \n\t\n", "empty file"),
    (b"UNIT = 1\n", "the description defines no CELL"),
    (b"# only a comment\n", "the description defines no CELL"),
    (b"CELL = 3\n", "3 is not a Cell"),
], ids=["binary", "nul_late", "latin1", "empty", "blank", "no_cell", "comment", "not_cell"])
def test_unusable_file_says_what_a_description_defines(tmp_path, data, words):
    path = tmp_path / "case.py"
    path.write_bytes(data)
    line = refused_alone(path, tmp_path / "build")
    assert words in line
    assert HINT in line
    assert "None" not in line


def test_gds_passed_as_description_is_refused(tmp_path):
    gds = tmp_path / "views"
    assert build(MIRROR, out=gds).returncode == 0
    path = gds / "gds" / "mirror_n_1to1.gds"
    line = refused_alone(path, tmp_path / "build")
    assert "not Python source but binary data" in line and "line None" not in line


def test_syntax_error_names_its_line(tmp_path):
    path = tmp_path / "case.py"
    path.write_text("CELL = 1\nCELL = Cell(\n")
    line = refused_alone(path, tmp_path / "build")
    assert ": file: line 2: " in line and "a description is Python source" in line


def test_folder_is_refused(tmp_path):
    path = tmp_path / "cell.py"
    path.mkdir()
    assert refused_alone(path, tmp_path / "build").endswith("is a folder, not a description file")


def test_cell_named_apart_from_its_file_is_refused(tmp_path):
    line = refused_alone(NAMED_APART, tmp_path / "build")
    assert line == (f"refused: {NAMED_APART}: name: the Cell is named 'other' but its file is "
                    "named_apart.py; the views are named after the Cell and make check looks for "
                    "build/gds/named_apart.gds")


def test_cell_name_differing_only_in_case_is_refused(tmp_path):
    path = tmp_path / "mirror_n_1to3.py"
    path.write_text(ONE_TO_THREE.read_text().replace('Cell("mirror_n_1to3"', 'Cell("Mirror_n_1to3"'))
    assert "is named 'Mirror_n_1to3' but its file is mirror_n_1to3.py" in refused_alone(
        path, tmp_path / "build")


def test_cell_named_as_its_file_elsewhere_builds(tmp_path):
    path = tmp_path / "mirror_n_1to3.py"
    shutil.copy(ONE_TO_THREE, path)
    out = tmp_path / "build"
    assert build(path, out=out).returncode == 0
    assert (out / "gds" / "mirror_n_1to3.gds").is_file()


def test_checks_of_a_cell_named_apart_cannot_run(tmp_path):
    gds = tmp_path / "other.gds"
    done = subprocess.run([sys.executable, "-m", "todas.checks", "all", str(NAMED_APART), str(gds)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert done.stdout.startswith("FAIL all: cannot run: ") and "named 'other'" in done.stdout


def test_validation_refusal_names_the_file(tmp_path):
    line = refused_alone(UNKNOWN_TERMINAL, tmp_path / "build")
    assert line == f"refused: {UNKNOWN_TERMINAL}: group out.x: unknown terminal (use d, g, s, b)"


# ----------------------------------------------------------------------------
#  Description fields refused by validation
# ----------------------------------------------------------------------------

def mirror(name="m", pins=("IN", "OUT", "VSS"), group="out", out_net="OUT", **match):
    cell = Cell(name, pins=list(pins), isolation=Isolation())
    cell.group("ref", UNIT, count=2, d="IN", g="IN", s="VSS", b="VSS")
    cell.group(group, UNIT, count=2, d=out_net, g="IN", s="VSS", b="VSS")
    cell.match(["ref", group], **match)
    return cell


def refused(cell, field, words):
    with pytest.raises(DescriptionError) as error:
        cell.validate()
    assert error.value.field == field
    assert words in error.value.message
    return error.value.message


@pytest.mark.parametrize("name", ["m", "M", "m_1", "a1b2"])
def test_cell_names_that_pass(name):
    assert mirror(name=name).validate()


@pytest.mark.parametrize("name", ["", "1m", "_m", "m-1", "m 1", 3, None])
def test_cell_names_that_are_refused(name):
    refused(mirror(name=name), "name", "is not a cell name")


@pytest.mark.parametrize("group", ["2out", "out put", "out-1"])
def test_group_names_that_are_refused(group):
    refused(mirror(group=group), f"group {group}", "is not a group name")


@pytest.mark.parametrize("pins, words", [
    ((), "one pin or more"),
    (("IN", "OUT", "VSS", ""), "'' is not a net name"),
    (("IN", "OUT", "VSS", 5), "5 is not a net name"),
    (("IN", "OUT", "V SS"), "'V SS' is not a net name"),
])
def test_pins_that_are_refused(pins, words):
    refused(mirror(pins=pins), "pins", words)


def test_net_with_a_space_is_refused():
    refused(mirror(pins=("IN", "OUT X", "VSS"), out_net="OUT X"), "pins", "is not a net name")
    refused(mirror(out_net="N 1"), "group out.d", "'N 1' is not a net name")


def test_isolation_that_is_no_isolation_is_refused():
    cell = mirror()
    cell.isolation = {"guard_ring": True}
    refused(cell, "isolation", "is not an Isolation")


def test_rows_without_the_explicit_pattern_are_refused():
    refused(mirror(rows=["AB", "BA"], legend={"A": "ref", "B": "out"}), "match[0].rows",
            "only by the explicit pattern, not by common_centroid")


def test_legend_that_is_no_mapping_is_refused():
    refused(mirror(legend=["A", "B"]), "match[0].legend", "is not a mapping")


@pytest.mark.parametrize("rows", [[3, 4], "ABBA", [["A", "B"], ""]])
def test_garbled_explicit_rows_are_refused(rows):
    cell = mirror(pattern="explicit", rows=rows, legend={"A": "ref", "B": "out", "D": None})
    refused(cell, "match[0].rows", "rows must be a list of rows")


def test_cell_that_places_nothing_is_refused():
    cell = Cell("m", pins=["VSS"])
    refused(cell, "matches", "places nothing")


def test_two_mos_arrays_are_refused_and_one_passes():
    cell = mirror()
    assert cell.validate()
    cell.group("a", UNIT, count=2, d="IN", g="IN", s="VSS", b="VSS")
    cell.group("b", UNIT, count=2, d="OUT", g="IN", s="VSS", b="VSS")
    cell.match(["a", "b"])
    refused(cell, "matches", "not arrays of Mos, Mos")


def test_two_resistor_arrays_are_refused():
    segment = Res("res_xhigh_po", w=0.69, l=4.0)
    cell = Cell("m", pins=["A", "B", "C", "D", "VSS"])
    for name, net in zip("abcd", "ABCD"):
        cell.group(name, segment, count=2, p=net, n="VSS")
    cell.match(["a", "b"])
    cell.match(["c", "d"])
    refused(cell, "matches", "not arrays of Res, Res")


def test_cell_without_guard_ring_is_refused_and_with_one_passes():
    unit = Mos("nfet_01v8", w=1.0, l=1.0)
    for ring in (False, True):
        cell = Cell("m", pins=["A", "B", "VSS"], isolation=Isolation(guard_ring=ring))
        cell.group("a", unit, count=2, d="A", g="A", s="VSS", b="VSS")
        cell.group("b", unit, count=2, d="B", g="A", s="VSS", b="VSS")
        cell.match(["a", "b"])
        if ring:
            assert cell.validate()
        else:
            refused(cell, "isolation.guard_ring", "not drawn yet")


def test_plate_net_that_reaches_no_resistor_is_refused_when_built():
    from todas.cell import Cap
    segment = Res("res_xhigh_po", w=0.69, l=4.0)
    plate = Cap("cap_mim_m3_1", w=4.0, l=4.0)
    cell = Cell("m", pins=["A", "B", "TOP", "VSS"])
    cell.group("a", segment, count=2, p="A", n="VSS")
    cell.group("b", segment, count=2, p="B", n="VSS")
    cell.group("c", plate, count=4, top="TOP", bottom="VSS")
    cell.match(["a", "b"])
    cell.match(["c"])
    cell.validate()
    with pytest.raises(DescriptionError, match="TOP reaches no resistor group"):
        tile.build(cell)


def test_group_defined_twice_is_refused_when_loaded(tmp_path):
    path = tmp_path / "m.py"
    path.write_text("from todas.cell import Cell, Mos\n"
                    "CELL = Cell('m', pins=['IN', 'VSS'])\n"
                    "CELL.group('ref', Mos('nfet_01v8', 1.5, 4.0), 2, d='IN', g='IN', s='VSS', b='VSS')\n"
                    "CELL.group('ref', Mos('nfet_01v8', 1.5, 4.0), 2, d='IN', g='IN', s='VSS', b='VSS')\n")
    line = refused_alone(path, tmp_path / "build")
    assert line == f"refused: {path}: group ref: defined twice"


# ----------------------------------------------------------------------------
#  Printed map and centroids
# ----------------------------------------------------------------------------

def test_mirror_map_as_printed(tmp_path):
    done = build(MIRROR, out=tmp_path / "build")
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout, "mirror_n_1to1") == [
        "  array 0, common_centroid, 6 columns by 4 rows, top row first:",
        "    DDDDDD",
        "    DORROD",
        "    DROORD",
        "    DDDDDD",
        "  centroids from the array centre (pitches):",
        "    group  letter  units       x       y",
        "    ref    R           4   +0.00   +0.00",
        "    out    O           4   +0.00   +0.00",
        "    largest difference      0.00    0.00",
    ]


def test_one_to_three_mirror_shows_its_third_of_a_pitch(tmp_path):
    # The T puts ref in row 2 of rows 0 to 3, half a row above the centre
    # at 1.5. The three out units sit in rows 2, 2 and 1, a mean of 5/3, so
    # 1/6 above the centre, and the centroids lie 1/2 - 1/6 = 1/3 apart in y.
    done = build(ONE_TO_THREE, out=tmp_path / "build")
    assert done.returncode == 0, done.stderr
    lines = printed(done.stdout, "mirror_n_1to3")
    assert lines[1:5] == ["    DDDDD", "    DOROD", "    DDODD", "    DDDDD"]
    assert lines[-3].split() == ["ref", "R", "1", "+0.00", "+0.50"]
    assert lines[-2].split() == ["out", "O", "3", "+0.00", "+0.17"]
    assert lines[-1].split() == ["largest", "difference", "0.00", "0.33"]


def test_timing_core_maps_both_arrays(tmp_path):
    done = build(ROOT / "cells" / "timing_core.py", out=tmp_path / "build")
    assert done.returncode == 0, done.stderr
    lines = printed(done.stdout, "timing_core")
    headers = [line for line in lines if line.startswith("  array ")]
    assert headers == [
        "  array 0, common_centroid in ABBA columns, 18 columns by 4 rows, top row first:",
        "  array 1, explicit, 19 columns by 4 rows, top row first, drawn a quarter turn clockwise:",
    ]
    start = lines.index(headers[1]) + 1
    cap_rows = ["D" * 19] + ["D" + "C" * 17 + "D"] * 2 + ["D" * 19]
    assert [line.strip() for line in lines[start:start + 4]] == cap_rows
    assert "largest difference" not in "\n".join(lines[start:])


def test_cell_of_rows_prints_no_map(tmp_path):
    done = build(ROOT / "cells" / "rows_reset.py", out=tmp_path / "build")
    assert done.returncode == 0, done.stderr
    assert done.stdout == "built rows_reset\n"


# ----------------------------------------------------------------------------
#  Letters
# ----------------------------------------------------------------------------

def letters(groups, legend=None):
    return report.letters(Match(list(groups), "common_centroid", "ring", None, legend))


def test_first_letters_upper_cased():
    assert letters(["ref", "out"]) == {"ref": "R", "out": "O"}


def test_clashing_first_letters_take_spare_letters_in_both_orders():
    assert letters(["rt", "rrep"]) == {"rt": "A", "rrep": "B"}
    assert letters(["rrep", "rt"]) == {"rrep": "A", "rt": "B"}


def test_only_the_clashing_groups_take_spare_letters():
    assert letters(["out1", "ref", "out2"]) == {"out1": "A", "ref": "R", "out2": "B"}
    assert letters(["ref", "out1", "amp", "out2"]) == {"ref": "R", "out1": "B", "amp": "A",
                                                       "out2": "C"}


def test_a_first_d_is_kept_for_dummies():
    assert letters(["delay", "ref"]) == {"delay": "A", "ref": "R"}


def test_legend_symbols_come_first():
    assert letters(["ref", "out"], {"X": "ref", "Y": "out", "D": None}) == {"ref": "X", "out": "Y"}


def test_unusable_legend_symbols_fall_back():
    legend = {"D": "ref", "OUT": "out", ".": None}
    assert letters(["ref", "out"], legend) == {"ref": "R", "out": "O"}
    assert letters(["ref", "out"], {"O": "ref"}) == {"ref": "O", "out": "A"}


def test_more_groups_than_letters_fail():
    with pytest.raises(ValueError, match="more than the map has letters"):
        letters([f"g{index}" for index in range(len(report.SPARE) + 1)])


# ----------------------------------------------------------------------------
#  Grid and centroids
# ----------------------------------------------------------------------------

def placed(*rows):
    """Slots from rows written top first, '.' for no slot and D for a dummy."""
    names = {"A": "a", "B": "b", "C": "c", "D": None}
    return [Slot(r, c, names[symbol]) for r, row in enumerate(reversed(rows))
            for c, symbol in enumerate(row) if symbol != "."]


def test_empty_position_is_a_dot():
    cell = Cell("m", pins=["IN", "OUT", "VSS"])
    cell.group("a", UNIT, count=2, d="IN", g="IN", s="VSS", b="VSS")
    cell.group("b", UNIT, count=2, d="OUT", g="IN", s="VSS", b="VSS")
    cell.match(["a", "b"])
    lines = report.array(cell, 0, cell.matches[0], placed("AB.", "BAD"))
    assert lines[1:3] == ["    AB.", "    BAD"]


def test_offsets_are_signed_from_the_grid_centre():
    found = report.offsets(placed("A..", "..B"), ["a", "b"])
    assert found == {"a": (Fraction(-1), Fraction(1, 2)), "b": (Fraction(1), Fraction(-1, 2))}


@pytest.mark.parametrize("order", list(permutations("abc")))
def test_largest_difference_in_every_order(order):
    # columns 0, 1 and 3 put a and c furthest apart in x, rows 0, 2 and 1
    # put a and b furthest apart in y
    slots = placed(".B..", "...C", "A...")
    centroids = report.offsets(slots, list(order))
    assert report.apart({name: centroids[name] for name in order}) == (3, 2)


def test_one_group_has_no_difference():
    with pytest.raises(ValueError, match="no other"):
        report.apart({"a": (0, 0)})


@pytest.mark.parametrize("slots, words", [
    ([], "no position"),
    ([Slot(0, 0, "a"), Slot(0, 0, "b")], "placed twice"),
    ([Slot(-1, 0, "a"), Slot(0, 0, "b")], "not on the grid"),
    ([Slot(0, 0.5, "a"), Slot(0, 1, "b")], "not on the grid"),
    ([Slot(0, 0, "a"), Slot(0, 1, "x")], "no group of the match"),
    ([Slot(0, 0, "a"), Slot(0, 1, None)], "group b has no position"),
])
def test_garbled_placement_fails(slots, words):
    with pytest.raises(ValueError, match=words):
        report.grid(slots, ["a", "b"])


# ----------------------------------------------------------------------------
#  Block descriptions in the build
# ----------------------------------------------------------------------------

BLOCKS = ROOT / "tests" / "cases" / "blocks"


def test_block_builds_its_netlist_and_symbol(tmp_path):
    done = build(BLOCKS / "mirror_chain.py", out=tmp_path)
    assert done.returncode == 0, done.stderr
    assert "not drawn yet" in printed(done.stdout, "mirror_chain")[0]
    text = (tmp_path / "spice" / "mirror_chain.spice").read_text()
    assert text.startswith("* Generated by todas")
    assert ".subckt mirror_chain VDD VSS IREF OUT1 OUT2" in text
    assert (tmp_path / "sym" / "mirror_chain.sym").exists()
    assert not (tmp_path / "gds").exists()


def test_block_and_cell_in_one_build(tmp_path):
    done = build(BLOCKS / "mirror_chain.py", MIRROR, out=tmp_path)
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "gds" / "mirror_n_1to1.gds").exists()
    assert (tmp_path / "spice" / "mirror_chain.spice").exists()


def test_block_named_apart_from_its_file_is_refused(tmp_path):
    source = tmp_path / "other_name.py"
    source.write_text((BLOCKS / "mirror_chain.py").read_text())
    line = refused_alone(source, tmp_path / "out")
    assert "the Block is named 'mirror_chain' but its file is other_name.py" in line


def test_file_with_neither_cell_nor_block_is_refused(tmp_path):
    source = tmp_path / "no_block.py"
    source.write_text((BLOCKS / "no_block.py").read_text())
    line = refused_alone(source, tmp_path / "out")
    assert "defines no CELL" in line and HINT in line


def test_refused_block_names_its_instance(tmp_path):
    source = tmp_path / "broken.py"
    source.write_text("from todas.block import Block, cell\n"
                      "BLOCK = Block('broken', pins=['IN', 'OUT', 'VSS'])\n"
                      "BLOCK.instance('sink', cell('mirror_n_1to1'), row=0, IN='IN', VSS='VSS')\n")
    line = refused_alone(source, tmp_path / "out")
    assert "sink" in line and "OUT" in line
