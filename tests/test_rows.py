# ============================================================================
#  test_rows.py    Device rows, tap rows and wells of unmatched devices
# ============================================================================

import math

import klayout.db as kdb
import pytest

from cases import rows as cases
from cases.regions import flat, own
from todas import kit, lef, netlist, primitives, symbol, tile
from todas.cell import Cell, DescriptionError, Isolation, Mos
from todas.checks import __main__ as command
from todas.checks import devices, read_layout, rings
from todas.kit import rule
from todas.primitives import device_rows
from todas.primitives.tap_row import reach, tap_row

LIMIT = rule("LU.2")
UM = 1000


@pytest.fixture(scope="module")
def mixed(tmp_path_factory):
    cell = cases.mixed().validate()
    path = tmp_path_factory.mktemp("rows") / f"{cell.name}.gds"
    tile.write(cell, path)
    layout, top = read_layout(path, cell.name)
    return cell, path, layout, top


def instances(top, ending):
    return [instance for instance in top.each_inst() if instance.cell.name.endswith(ending)]


# ----------------------------------------------------------------------------
#  Descriptions
# ----------------------------------------------------------------------------

def test_mixed_rows_pass():
    assert cases.mixed().validate()
    assert cases.two_wells().validate()


def refused(cell, field, words):
    with pytest.raises(DescriptionError) as error:
        cell.validate()
    assert error.value.field == field
    assert words in str(error.value)


def test_row_of_nfets_and_pfets_is_refused():
    cell = cases.mixed()
    cell.device_rows = [["mn_inv", "mp_inv", "mn_starve", "mn_cap"], ["mp_sw"]]
    refused(cell, "rows[0]", "one kind of device")


def test_row_across_two_wells_is_refused():
    cell = cases.two_wells()
    cell.device_rows[0] = ["mp_bias", "mp_a"]
    cell.device_rows.remove(["mp_a"])
    refused(cell, "rows[0]", "share one well net")


def test_group_in_two_rows_is_refused():
    cell = cases.mixed()
    cell.row(["mn_cap"])
    refused(cell, "group mn_cap", "placed 2 times")


def test_rows_beside_a_match_are_refused():
    cell = cases.mixed()
    cell.group("ma", cases.LOGIC_N, count=2, d="CT", g="CT", s="VSS", b="VSS")
    cell.group("mb", cases.LOGIC_N, count=2, d="X", g="CT", s="VSS", b="VSS")
    cell.match(["ma", "mb"])
    refused(cell, "rows", "not both yet")


# ----------------------------------------------------------------------------
#  Rows and units
# ----------------------------------------------------------------------------

def test_nfet_rows_go_under_the_wells_gathered_by_net():
    order = [(row.groups, row.well) for row in device_rows.stack(cases.two_wells().validate())]
    assert order == [(["mn_a"], None), (["mn_b"], None), (["mp_bias"], "VB"),
                     (["mp_a"], "VDD"), (["mp_b"], "VDD")]


def test_units_of_one_width_share_and_a_width_change_breaks():
    cell = cases.mixed().validate()
    placed, width = device_rows.arrange(cell, ["mn_inv", "mn_starve", "mn_cap"], "VSS")
    assert [unit.group.name for unit in placed] == ["mn_inv", "mn_starve", "mn_starve", "mn_cap"]
    assert [unit.right.shared for unit in placed] == [True, True, False, False]
    assert [unit.left.shared for unit in placed] == [False, True, True, False]
    for unit, after in zip(placed, placed[1:]):
        assert unit.nets[2] == after.nets[0] or not unit.right.shared

    # hand sums: gates, two shared regions, one break, two ends, implant margins
    gates = 0.55 + 4.0 + 4.0 + 4.0
    shared = 2 * (2 * rule("licon.11") + rule("licon.1"))
    end = rule("licon.11") + rule("licon.1") + rule("licon.5c")
    ends = 2 * end + 2 * end + rule("difftap.3")
    assert width == pytest.approx(gates + shared + ends + 2 * 0.215)
    assert width == pytest.approx(14.95)


def test_netlist_has_one_line_a_unit_in_drawn_order():
    units = netlist.lines(cases.two_wells().validate())[1:-1]
    names = [line.split()[0] for line in units]
    assert names == ["Xmn_a0", "Xmn_a1", "Xmn_b0", "Xmp_bias0", "Xmp_bias1", "Xmp_a0",
                     "Xmp_b0", "Xmp_b1", "Xmp_b2"]
    assert units[2].split()[1:] == ["OUT", "MID", "VSS", "VSS", "sky130_fd_pr__nfet_01v8",
                                    "w=0.42", "l=4"]
    assert units[3].split()[1:] == ["BIAS", "BIAS", "VB", "VB", "sky130_fd_pr__pfet_01v8",
                                    "w=0.42", "l=0.6"]
    assert not any(" m=" in line for line in units)


def test_netlist_of_the_mixed_cell():
    units = netlist.lines(cases.mixed().validate())[1:-1]
    assert units == [
        "Xmn_inv0 X CLK NS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.55",
        "Xmn_starve0 NS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4",
        "Xmn_starve1 NS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4",
        "Xmn_cap0 VSS CT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4",
        "Xmp_inv0 X CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.55",
        "Xmp_sw0 CT X VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.6"]


# ----------------------------------------------------------------------------
#  Drawing
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [["mn_inv", "mn_starve", "mn_cap"],
                                   ["mn_cap", "mn_inv", "mn_starve"]])
def test_row_height_follows_its_tallest_unit_and_channels_line_up(order):
    cell = cases.mixed()
    cell.device_rows[0] = order
    layout, top = cases.built(cell)
    nfets = [instance for instance in top.each_inst() if "_r0_unit" in instance.cell.name]
    tallest = max(nfets, key=lambda instance: instance.cell.bbox().height())
    assert tallest.cell.bbox().height() > min(instance.cell.bbox().height() for instance in nfets)

    # every unit's stubs end at the top of the one channel
    assert len({instance.bbox().top for instance in nfets}) == 1
    assert len({instance.bbox().bottom for instance in nfets}) == 2
    strips = sorted(instance.trans.disp.y for instance in instances(top, "_ptap"))
    ptap = instances(top, "_ptap")[0].cell.bbox().height()
    assert strips[1] - strips[0] == ptap + tallest.cell.bbox().height()


def test_tap_rows_under_between_and_over_the_rows(mixed):
    _, _, layout, top = mixed
    assert len(instances(top, "_ptap")) == 2
    assert len(instances(top, "_ntap")) == 2
    well = own(layout, top, "nwell")
    assert well.count() == 1
    for instance in instances(top, "_ptap"):
        assert (kdb.Region(instance.bbox()) & well).is_empty()
    ntap = flat(layout, top, "tap") & flat(layout, top, "nsdm")
    assert ntap.count() == 2
    assert (ntap - well.sized(-round(rule("difftap.10") * UM))).is_empty()
    pdiff = (flat(layout, top, "diff") & flat(layout, top, "psdm"))
    assert (pdiff - well.sized(-round(rule("difftap.8") * UM))).is_empty()


def test_p_tap_rows_keep_their_spacing_to_the_well(mixed):
    _, _, layout, top = mixed
    well = own(layout, top, "nwell")
    ptap = flat(layout, top, "tap") & flat(layout, top, "psdm")
    assert ptap.separation_check(well, round(rule("difftap.11") * UM)).is_empty()
    assert not ptap.separation_check(well, round(rule("difftap.11") * UM) + 5).is_empty()


def test_tap_rows_stay_clear_of_the_guard_ring(mixed):
    _, _, layout, top = mixed
    ring = own(layout, top, "tap") & own(layout, top, "psdm")
    for ending in ("_ptap", "_ntap"):
        for instance in instances(top, ending):
            taps = kdb.Region(instance.cell.shapes(layout.layer(*kit.LAYERS["tap"])))
            taps.transform(instance.trans)
            assert taps.separation_check(ring, round(rule("difftap.3") * UM)).is_empty()
            assert not taps.interacting(ring).count()


def net_of(layout, top, point):
    """Name of the net of the tap at a point, through the flattened conductor stack."""
    flat_top = top.dup()
    flat_top.flatten(True)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, flat_top, []))
    l2n.threads = 1
    stack = ["tap"] + kit.STACK
    regions = {name: l2n.make_polygon_layer(layout.layer(*kit.LAYERS[name]), name)
               for name in stack}
    for name in stack:
        l2n.connect(regions[name])
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(regions[lower], regions[upper])
    for name in kit.METALS:
        text = l2n.make_text_layer(layout.layer(*kit.LAYERS[f"{name}.lbl"]), f"{name}.lbl")
        l2n.connect(regions[name], text)
    l2n.extract_netlist()
    net = l2n.probe_net(regions["tap"], point)
    name = net.name if net is not None else None
    layout.delete_cell(flat_top.cell_index())
    return name


@pytest.mark.parametrize("ending, net", [("_ptap", "VSS"), ("_ntap", "VDD")])
def test_tap_rows_are_tied_on_metal(mixed, ending, net):
    _, _, layout, top = mixed
    for instance in instances(top, ending):
        box = instance.bbox()
        assert net_of(layout, top, kdb.Point(box.center().x, box.center().y)) == net


def farthest_from_contacts(diffusion, contacts):
    """Greatest distance from a 0.1 um grid over each diffusion box to its nearest contact (um)."""
    centres = [piece.bbox().center() for piece in contacts.each()]
    worst = 0.0
    for piece in diffusion.each():
        box = piece.bbox()
        xs = list(range(box.left, box.right, 100)) + [box.right]
        ys = list(range(box.bottom, box.top, 100)) + [box.top]
        for x in xs:
            for y in ys:
                near = min(math.hypot(x - c.x, y - c.y) for c in centres)
                worst = max(worst, near)
    return worst / UM


def test_every_diffusion_lies_within_the_latch_up_reach(mixed):
    _, _, layout, top = mixed
    diff, tap, licon = (flat(layout, top, name) for name in ("diff", "tap", "licon"))
    well = flat(layout, top, "nwell")
    ndiff = (diff & flat(layout, top, "nsdm")) - well
    pdiff = diff & flat(layout, top, "psdm") & well
    ptap_contacts = licon & (tap & flat(layout, top, "psdm"))
    ntap_contacts = licon & (tap & flat(layout, top, "nsdm"))
    assert ndiff.count() == 2 and pdiff.count() == 1
    assert farthest_from_contacts(ndiff, ptap_contacts) < rule("LU.2")
    assert farthest_from_contacts(pdiff, ntap_contacts) < rule("LU.3")


def test_signal_pins_reach_the_left_edge(mixed):
    _, _, layout, top = mixed
    pins = kdb.Region(top.shapes(layout.layer(*kit.LAYERS["met2.pin"])))
    labels = {shape.text.string: shape.text.trans.disp
              for shape in top.shapes(layout.layer(*kit.LAYERS["met2.lbl"])).each()}
    assert set(labels) == {"VDD", "CLK", "VBN", "CT"}
    assert pins.count() == 4
    assert {piece.bbox().left for piece in pins.each()} == {0}


def test_pins_keep_clear_of_every_track(mixed):
    _, _, layout, top = mixed
    met2 = flat(layout, top, "met2")
    for piece in kdb.Region(top.shapes(layout.layer(*kit.LAYERS["met2.pin"]))).each():
        touching = met2.interacting(kdb.Region(piece))
        assert touching.count() == 1 and next(touching.each()).bbox() == piece.bbox()
        assert met2.not_interacting(kdb.Region(piece)).separation_check(
            kdb.Region(piece), round(device_rows.PIN_SPACE * UM) - 5).is_empty()


def test_build_is_repeatable(tmp_path):
    cell = cases.mixed().validate()
    first, second = tmp_path / "a.gds", tmp_path / "b.gds"
    tile.write(cell, first)
    tile.write(cell, second)
    assert first.read_bytes() == second.read_bytes()


# ----------------------------------------------------------------------------
#  Wells of two nets
# ----------------------------------------------------------------------------

def test_wells_of_two_nets_keep_their_spacing():
    layout, top = cases.built(cases.two_wells())
    wells = sorted((piece.bbox() for piece in own(layout, top, "nwell").each()),
                   key=lambda box: box.bottom)
    assert len(wells) == 2
    assert wells[1].bottom - wells[0].top == round(rule("nwell.2a") * UM)


def test_tiler_hands_both_row_wells_to_the_spacing_check(monkeypatch):
    seen = []
    monkeypatch.setattr(primitives, "check_well_spacing", lambda cell, wells: seen.append(wells))
    cases.built(cases.two_wells())
    assert len(seen) == 1
    assert [net for _, net in seen[0]] == ["VB", "VDD"]


# ----------------------------------------------------------------------------
#  Latch-up reach
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("lines", [[-0.5, 30.0], [30.0, -0.5]])
@pytest.mark.parametrize("top, far", [(20.0, 15.25), (10.0, 10.5)])
def test_reach_half_way_between_two_rows(lines, top, far):
    # half way between lines 30.5 um apart lies 15.25 um from both, when the
    # span gets there; a shorter span is farthest at its top
    assert reach((0.0, top), lines) == pytest.approx(far)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("below, far", [(-14.0, 15.0), (-14.005, 15.005)])
def test_reach_at_the_top_of_a_span(order, below, far):
    assert reach((0.0, 1.0), [below, 50.0][::order]) == pytest.approx(far)


@pytest.mark.parametrize("order", [1, -1])
def test_reach_at_the_bottom_of_a_span(order):
    # the bottom lies 16 um under the line above, the top 15 um
    assert reach((0.0, 1.0), [16.0, -50.0][::order]) == pytest.approx(16.0)


def test_reach_takes_the_nearest_line():
    for lines in ([-1.0, -10.0], [-10.0, -1.0]):
        assert reach((0.0, 2.0), lines) == pytest.approx(3.0)


@pytest.mark.parametrize("span, lines", [
    ((0.0, 1.0), []),
    ((0.0, 1.0), None),
    ((1.0, 0.0), [2.0]),
    ((0.0,), [2.0]),
    (("0", 1.0), [2.0]),
    ((0.0, float("nan")), [2.0]),
    ((0.0, 1.0), [2.0, "3"]),
    ((0.0, 1.0), [True]),
])
def test_reach_refuses_a_missing_or_garbled_input(span, lines):
    with pytest.raises(ValueError):
        reach(span, lines)


@pytest.mark.parametrize("length, implant, words", [
    (10.0, "nwell", "psdm or nsdm"),
    (10.0, None, "psdm or nsdm"),
    (0.405, "psdm", "holds no contact"),
])
def test_tap_row_refuses_a_bad_request(length, implant, words):
    layout = kdb.Layout()
    with pytest.raises(ValueError, match=words):
        tap_row(layout, "t", length, implant)


def test_shortest_tap_row_holds_one_contact():
    layout = kdb.Layout()
    row = tap_row(layout, "t", 0.41, "psdm")
    assert kdb.Region(row.cell.shapes(layout.layer(*kit.LAYERS["licon"]))).count() == 1


def single(device, w):
    """One unit in one row, its source on the rail, so the channel holds three tracks."""
    wells = {"m": "VDD"} if device == "pfet_01v8" else {}
    rail = "VDD" if wells else "VSS"
    cell = Cell("tall", pins=["VDD", "VSS", "IN", "OUT"] if wells else ["VSS", "IN", "OUT"],
                isolation=Isolation(wells=wells))
    cell.group("m", Mos(device, w=w, l=1.0), count=1, d="OUT", g="IN", s=rail, b=rail)
    cell.row(["m"])
    return cell.validate()


# Widest units in reach of the tap rows, by hand. The farthest point lies
# half way between the contact lines under and over the row: 0.565 um under
# the diffusion, and above it the head and channel of three tracks (1.3 um)
# with the stub margins, 2.67 um for an nfet and 2.705 um for a pfet.
WIDEST = {"nfet_01v8": 2 * LIMIT - 0.565 - 2.67, "pfet_01v8": 2 * LIMIT - 0.565 - 2.705}


@pytest.mark.parametrize("device, name", [("nfet_01v8", "LU.2"), ("pfet_01v8", "LU.3")])
def test_widest_unit_in_reach_is_drawn_and_one_step_more_is_refused(device, name):
    widest = round(WIDEST[device], 3)
    assert widest == {"nfet_01v8": 26.765, "pfet_01v8": 26.73}[device]
    tile.build(single(device, widest))
    with pytest.raises(DescriptionError) as error:
        tile.build(single(device, round(widest + 0.005, 3)))
    assert error.value.field == "group m.unit.w"
    assert f"15.0 um of {name}" in str(error.value)


# ----------------------------------------------------------------------------
#  Ring check, views and extraction
# ----------------------------------------------------------------------------

def test_ring_check_passes_a_cell_of_rows(mixed):
    cell, path, _, _ = mixed
    result = rings.check(cell, path)
    assert result.passed, result.report()


def test_ring_check_passes_two_wells(tmp_path):
    cell = cases.two_wells().validate()
    path = tmp_path / f"{cell.name}.gds"
    tile.write(cell, path)
    result = rings.check(cell, path)
    assert result.passed, result.report()


@pytest.mark.parametrize("flaw, words", [
    (cases.row_outside, "outside the ring"),
    (cases.tap_row_to_ring, "outside the ring"),
])
def test_ring_check_fails_a_flawed_cell_of_rows(tmp_path, flaw, words):
    cell = cases.mixed().validate()
    layout, top = cases.built(cell)
    flaw(layout, top)
    result = rings.check(cell, cases.write(layout, tmp_path / "flawed.gds"))
    assert not result.passed
    assert any(words in failure for failure in result.failures), result.report()


def test_all_checks_skip_the_centroid_of_a_cell_of_rows(root, mixed, capsys, tmp_path):
    _, path, _, _ = mixed
    # a description is named after its cell, so the case file is copied under that name
    description = tmp_path / "rows_mixed.py"
    description.write_text((root / "tests" / "cases" / "rows.py").read_text())
    assert command.main(["all", str(description), str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "N/A  centroid rows_mixed: the cell holds no matched array, nothing to judge"
    assert lines[1] == "PASS rings rows_mixed"
    assert command.main(["centroid", str(description), str(path)]) != 0
    assert "no matched array to check" in capsys.readouterr().out


def test_lef_of_a_cell_of_rows(mixed, tmp_path):
    cell, _, layout, top = mixed
    path = tmp_path / "rows.lef"
    lef.write(cell, layout, top, path, "test")
    text = path.read_text()
    bbox = top.dbbox()
    assert f"SIZE {bbox.width():.3f} BY {bbox.height():.3f} ;" in text
    order = [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")]
    assert order == ["VDD", "VSS", "CLK", "VBN", "CT"]
    uses = {"VDD": ("POWER", "met2"), "VSS": ("GROUND", "met1"), "CLK": ("ANALOG", "met2"),
            "VBN": ("ANALOG", "met2"), "CT": ("ANALOG", "met2")}
    for name, (use, metal) in uses.items():
        block = text.split(f"  PIN {name}\n")[1].split(f"END {name}")[0]
        assert f"USE {use} ;" in block and f"LAYER {metal} ;" in block


def test_symbol_of_a_cell_of_rows():
    text = symbol.lines(cases.mixed().validate(), "test")
    boxes = [line for line in text if line.startswith("B 5 ")]
    names = [line.split("name=")[1].split()[0] for line in boxes]
    assert names == ["VDD", "VSS", "CLK", "VBN", "CT"]


def test_extracted_devices_match_the_netlist(mixed):
    cell, _, layout, top = mixed
    found = devices.extract(layout, top)
    kinds = {"sky130_fd_pr__nfet_01v8": "NMOS", "sky130_fd_pr__pfet_01v8": "PMOS"}
    described = []
    for line in netlist.lines(cell)[1:-1]:
        words = line.split()
        w, l = (float(word.split("=")[1]) for word in words[6:8])
        described.append((kinds[words[5]], round(w * l, 4)))
    assert sorted((device.kind, round(device.area, 4)) for device in found) == sorted(described)

    # terminals on pins: the capacitor, the switch and the starved pull-downs
    cap = next(device for device in found if device.area == pytest.approx(16.0))
    assert (cap.d, cap.g, cap.s) == ("VSS", "CT", "VSS")
    switch = next(device for device in found if device.area == pytest.approx(0.252))
    assert "CT" in (switch.d, switch.s) and "VDD" in (switch.d, switch.s) and switch.b == "VDD"
    starved = [device for device in found if device.area == pytest.approx(1.68)]
    assert len(starved) == 2 and all(device.g == "VBN" for device in starved)
