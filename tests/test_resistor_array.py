# ============================================================================
#  test_resistor_array.py    Res_xhigh_po segments, their array and checks
# ============================================================================

import subprocess
import sys

import klayout.db as kdb
import pytest

from cases import resistors as cases
from todas import devices, kit, netlist, place, tile
from todas.cell import Res
from todas.checks import CheckError, centroid, rings
from todas.checks.resistors import Segment, assign, segments
from todas.devices.resistor import HEAD, draw_res_unit


@pytest.fixture(scope="module")
def pair():
    return cases.timing_pair()


@pytest.fixture(scope="module")
def pair_gds(tmp_path_factory, pair):
    path = tmp_path_factory.mktemp("resistors") / f"{pair.name}.gds"
    tile.write(pair, path)
    return path


def flat_region(layout, top, name):
    return kdb.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS[name]))).merged()


def microns(box, dbu=devices.DBU):
    return tuple(round(value * dbu, 3) for value in (box.left, box.bottom, box.right, box.top))


# ----------------------------------------------------------------------------
#  The segment
# ----------------------------------------------------------------------------

def drawn_unit(w, l=4.0):
    layout = kdb.Layout()
    layout.dbu = devices.DBU
    unit = draw_res_unit(layout, "segment", Res("res_xhigh_po", w=w, l=l))
    return layout, unit.cell


@pytest.mark.parametrize("w", kit.RES_WIDTHS)
def test_slot_licons_of_each_width(w):
    layout, cell = drawn_unit(w)
    slots = list(flat_region(layout, cell, "licon").each())
    assert len(slots) == 2 * kit.RES_SLOTS[w]
    for slot in slots:
        box = slot.bbox()
        assert microns(box)[2] - microns(box)[0] == pytest.approx(kit.rule("licon.1b"))
        assert microns(box)[3] - microns(box)[1] == pytest.approx(kit.rule("licon.1c"))


def test_body_marker_is_the_described_body_and_slots_start_at_its_edges():
    layout, cell = drawn_unit(0.69, 19.815)
    assert microns(flat_region(layout, cell, "polyres").bbox()) == (0.0, 0.0, 0.69, 19.815)
    assert microns(flat_region(layout, cell, "poly").bbox()) == (0.0, -HEAD, 0.69, 21.895)
    edges = sorted({microns(slot.bbox())[k] for slot in flat_region(layout, cell, "licon").each()
                    for k in (1, 3)})
    assert edges == [-2.0, 0.0, 19.815, 21.815]


@pytest.mark.parametrize("w", [0.69, 1.41])
def test_implants_enclose_the_whole_segment(w):
    layout, cell = drawn_unit(w)
    poly = flat_region(layout, cell, "poly").bbox()
    for name, rule in (("psdm", "rpm.4"), ("npc", "rpm.5")):
        grown = microns(poly.enlarged(round(kit.rule(rule) / devices.DBU)))
        assert microns(flat_region(layout, cell, name).bbox()) == grown
    x0, y0, x1, y1 = microns(flat_region(layout, cell, "urpm").bbox())
    assert (y0, y1) == (-2.28, 6.28)
    assert x1 - x0 == pytest.approx(max(w + 2 * kit.rule("rpm.3"), kit.rule("rpm.1a")))
    assert x0 + x1 == pytest.approx(w)


def test_width_the_kit_does_not_model_is_refused():
    layout = kdb.Layout()
    with pytest.raises(ValueError, match="kit's widths"):
        draw_res_unit(layout, "segment", Res("res_xhigh_po", w=1.0, l=4.0))


# ----------------------------------------------------------------------------
#  The timing pair
# ----------------------------------------------------------------------------

def test_two_groups_of_one_even_count_go_in_abba_columns(pair):
    slots = place.array(pair, pair.matches[0])
    rows, cols = place.shape(slots)
    assert (rows, cols) == (4, 18)
    names = {(s.row, s.col): s.group for s in slots}
    for row in (1, 2):
        line = "".join({"rt": "A", "rrep": "B", None: "D"}[names[(row, c)]] for c in range(cols))
        assert line == "DABBAABBAABBAABBAD"


def test_pair_passes_both_own_checks(pair, pair_gds):
    judged = centroid.check(pair, pair_gds)
    assert judged.passed, judged.report()
    assert "group rt: centroid at (12.385, 50.325) um" in judged.notes
    assert "group rrep: centroid at (12.385, 50.325) um" in judged.notes
    assert rings.check(pair, pair_gds).passed


def test_pair_fits_its_area_budget(pair):
    layout, top = tile.build(pair)
    assert tile.area_um2(layout, top) < 5500


def test_every_segment_is_extracted_with_the_described_body(pair, pair_gds):
    layout = kdb.Layout()
    layout.read(str(pair_gds))
    found = segments(layout, layout.cell(pair.name))
    units = [line for line in netlist.lines(pair) if line.startswith("X")]
    assert len(found) == len(units) == 72
    assert {round(s.area, 6) for s in found} == {round(0.69 * 19.815, 6)}
    members, dummies = assign(pair, pair.matches[0], found)
    assert [len(members["rt"]), len(members["rrep"]), len(dummies)] == [16, 16, 40]


def test_pins_leave_on_met2_and_met3_and_met4_stay_free(pair):
    layout, top = tile.build(pair)
    for name in ("via2", "met3", "via3", "met4"):
        assert flat_region(layout, top, name).is_empty(), name
    labels = {text.text_string for text in top.shapes(layout.layer(*kit.LAYERS["met2.lbl"])).each()}
    assert labels == {"CT", "IIN"}
    left = top.bbox().left
    pins = flat_region(layout, top, "met2.pin")
    assert pins.count() == 2 and all(pin.bbox().left == left for pin in pins.each())


def test_command_line_builds_and_checks_the_pair(root, tmp_path):
    source = root / "tests" / "cases" / "resistors.py"
    subprocess.run([sys.executable, "-m", "todas", "build", str(source), "--out", str(tmp_path)],
                   cwd=root, check=True, capture_output=True)
    gds = tmp_path / "gds" / "resistors.gds"
    run = subprocess.run([sys.executable, "-m", "todas.checks", "all", str(source), str(gds)],
                         cwd=root, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout
    assert "PASS centroid" in run.stdout and "PASS rings" in run.stdout


# ----------------------------------------------------------------------------
#  Centroid check on resistor patterns
# ----------------------------------------------------------------------------

def judged(tmp_path, rows, change=None):
    cell = cases.pair("res_case", rows)
    layout, top = tile.build(cell)
    if change:
        change(cell, layout, top)
    path = tmp_path / "res_case.gds"
    layout.write(str(path), tile.save_options())
    return centroid.check(cell, path)


def test_abab_row_without_a_ring_fails(tmp_path):
    result = judged(tmp_path, cases.ABAB)
    assert not result.passed
    assert any("1.000 pitch apart in x" in failure for failure in result.failures)
    assert any("outer ring" in failure for failure in result.failures)


def test_one_sided_split_fails(tmp_path):
    result = judged(tmp_path, cases.ONE_SIDED)
    assert not result.passed
    assert any("4.000 pitch apart in x" in failure for failure in result.failures)


def test_ringed_abba_columns_pass(tmp_path):
    result = judged(tmp_path, cases.ABBA_RINGED)
    assert result.passed, result.report()


def test_half_a_pitch_apart_passes(tmp_path):
    result = judged(tmp_path, cases.HALF_PITCH)
    assert result.passed, result.report()


def test_just_past_half_a_pitch_fails(tmp_path):
    result = judged(tmp_path, cases.JUST_PAST)
    assert not result.passed
    assert any("0.583 pitch apart in x" in failure for failure in result.failures)


def test_pins_joined_by_metal_fail(tmp_path):
    result = judged(tmp_path, cases.ABBA_RINGED, cases.join_pins)
    assert "group a: 0 devices in the layout, 2 described" in result.failures
    assert "group b: 0 devices in the layout, 2 described" in result.failures


def test_short_between_two_chains_fails(tmp_path):
    result = judged(tmp_path, cases.ABBA_RINGED, cases.short)
    assert not result.passed
    assert any("devices in the layout" in failure for failure in result.failures)


def test_missing_head_connection_fails(tmp_path):
    result = judged(tmp_path, cases.ABBA_RINGED, lambda c, l, t: cases.cut_head(c, l, t, "a"))
    assert not result.passed
    assert "group a: 0 devices in the layout, 2 described" in result.failures


def test_dummy_with_an_open_head_is_no_dummy(tmp_path):
    result = judged(tmp_path, cases.ABBA_RINGED, cases.cut_dummy)
    assert not result.passed
    assert any("is not a dummy" in failure for failure in result.failures)


def test_body_without_its_implant_is_no_segment(tmp_path):
    def strip(cell, layout, top):
        for index in layout.layer_indexes():
            if layout.get_info(index).layer == kit.LAYERS["psdm"][0]:
                for each in layout.each_cell():
                    each.shapes(index).clear()
    result = judged(tmp_path, cases.ABBA_RINGED, strip)
    assert "group a: 0 devices in the layout, 2 described" in result.failures


def test_missing_gds_cannot_pass(pair, tmp_path):
    with pytest.raises(CheckError, match="no such GDS"):
        centroid.check(pair, tmp_path / "none.gds")


def test_garbled_gds_cannot_pass(pair, pair_gds, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(pair_gds.read_bytes()[:400])
    with pytest.raises(CheckError, match="unreadable"):
        centroid.check(pair, garbled)


# ----------------------------------------------------------------------------
#  Weights and chains on their own
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_segments_are_weighed_by_body_area(order):
    # A at x 0 and 3 weighs 0.75 when the first body is three times the
    # second, B at 1 and 2 sits at 1.5: 0.75 pitch apart, and level unweighed
    cell = cases.pair("weights", cases.ABBA_RINGED)
    a = [Segment(0.0, 0.0, 3.0, "PA", "$1"), Segment(3.0, 0.0, 1.0, "$1", "NA")]
    b = [Segment(1.0, 0.0, 1.0, "PB", "$2"), Segment(2.0, 0.0, 1.0, "$2", "VSS")]
    dummies = [Segment(x, y, 1.0, "VSS", "VSS") for x in range(-1, 5) for y in (-5.0, 5.0)]
    dummies += [Segment(x, 0.0, 1.0, "VSS", "VSS") for x in (-1.0, 4.0)]
    everything = (a + b + dummies)[::order]
    result = centroid.Result("centroid", cell.name)
    centroid.judge(cell, cell.matches[0], everything, result, ({"a": a, "b": b}, dummies, []))
    assert any("0.750 pitch apart in x" in failure for failure in result.failures)


@pytest.mark.parametrize("order", [1, -1])
def test_chain_is_walked_from_either_listing(order):
    cell = cases.pair("chains", cases.ABBA_RINGED)
    found = [Segment(0.0, 0.0, 1.0, "PA", "$1"), Segment(3.0, 0.0, 1.0, "NA", "$1"),
             Segment(1.0, 0.0, 1.0, "$2", "PB"), Segment(2.0, 0.0, 1.0, "VSS", "$2"),
             Segment(5.0, 0.0, 1.0, "VSS", "VSS")][::order]
    members, dummies = assign(cell, cell.matches[0], found)
    assert sorted(s.x for s in members["a"]) == [0.0, 3.0]
    assert sorted(s.x for s in members["b"]) == [1.0, 2.0]
    assert [s.x for s in dummies] == [5.0]


def test_forked_internal_net_assigns_nothing():
    cell = cases.pair("fork", cases.ABBA_RINGED)
    found = [Segment(0.0, 0.0, 1.0, "PA", "$1"), Segment(3.0, 0.0, 1.0, "$1", "NA"),
             Segment(1.0, 0.0, 1.0, "PB", "$1"), Segment(2.0, 0.0, 1.0, "$1", "VSS")]
    members, _ = assign(cell, cell.matches[0], found)
    assert members == {"a": [], "b": []}


@pytest.mark.parametrize("order", [1, -1])
def test_chain_passes_through_a_labelled_tap(order):
    cell = cases.pair("tapped", cases.ABBA_RINGED)
    found = [Segment(0.0, 0.0, 1.0, "PA", "A_MID"), Segment(3.0, 0.0, 1.0, "A_MID", "NA"),
             Segment(1.0, 0.0, 1.0, "PB", "$2"), Segment(2.0, 0.0, 1.0, "$2", "VSS")][::order]
    members, _ = assign(cell, cell.matches[0], found)
    assert sorted(s.x for s in members["a"]) == [0.0, 3.0]
    assert sorted(s.x for s in members["b"]) == [1.0, 2.0]


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("pin", ["PB", "VSS"])
def test_chain_through_another_pin_assigns_nothing(order, pin):
    cell = cases.pair("through", cases.ABBA_RINGED)
    found = [Segment(0.0, 0.0, 1.0, "PA", pin), Segment(3.0, 0.0, 1.0, pin, "NA"),
             Segment(1.0, 0.0, 1.0, "PB", "$2"), Segment(2.0, 0.0, 1.0, "$2", "VSS")][::order]
    members, _ = assign(cell, cell.matches[0], found)
    assert members["a"] == []


def test_chain_through_the_end_of_a_group_of_no_pin_assigns_nothing():
    cell = cases.pair("inner", cases.ABBA_RINGED)
    cell.groups["b"].nets.update(p="X")
    found = [Segment(0.0, 0.0, 1.0, "PA", "X"), Segment(3.0, 0.0, 1.0, "X", "NA")]
    members, _ = assign(cell, cell.matches[0], found)
    assert members["a"] == []


def test_groups_on_the_same_two_nets_cannot_be_told_apart():
    cell = cases.pair("same", cases.ABBA_RINGED)
    cell.groups["b"].nets.update(p="PA", n="NA")
    with pytest.raises(ValueError, match="cannot be told apart"):
        assign(cell, cell.matches[0], [])
