# ============================================================================
#  test_timing_core.py    C_T stacked over the R_T and R_REP array
# ============================================================================

import collections

import klayout.db as kdb
import pytest

from cases.magic import run as magic_run
from todas import cell as description
from todas import kit, netlist, tile
from todas.checks import centroid, rings
from todas.devices import DBU


# a capm may reach this far past the urpm footprint of the resistors (um)
FOOTPRINT_MARGIN = 0.0

# capm edges inside the urpm footprint as drawn, right and top (um)
ROOM_RIGHT = 1.155


def um(value):
    return round(value / DBU)


def flat(layout, cell, name):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS[name]))).merged()


def own(layout, cell, name):
    return kdb.Region(cell.shapes(layout.layer(*kit.LAYERS[name]))).merged()


@pytest.fixture(scope="module")
def core(root):
    return description.load(root / "cells" / "timing_core.py")


def written(cell, folder, change=None):
    layout, top = tile.build(cell)
    if change:
        change(layout, top)
    path = folder / f"{cell.name}.gds"
    layout.write(str(path), tile.save_options())
    return path


@pytest.fixture(scope="module")
def core_gds(core, tmp_path_factory):
    return written(core, tmp_path_factory.mktemp("core"))


def read(path, name="timing_core"):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.cell(name)


# ----------------------------------------------------------------------------
#  Stacking check
# ----------------------------------------------------------------------------

def stacking(layout, top):
    """Failures of the MiM array's place over the resistor array.

    Every capm lies over the urpm footprint, within FOOTPRINT_MARGIN. The
    MiM array's met2, every via2 with its landing, and the cell's own met2
    that meets a via2 keep the met2 spacing from the resistor array's met2
    inside the urpm footprint.
    """
    capm, urpm = flat(layout, top, "capm"), flat(layout, top, "urpm")
    if capm.is_empty() or urpm.is_empty():
        raise ValueError("no capm or no urpm to stack")
    mims = [inst for inst in top.each_inst()
            if not inst.cell.bbox_per_layer(layout.layer(*kit.LAYERS["capm"])).empty()]
    if len(mims) != 1:
        raise ValueError(f"{len(mims)} subcells hold capm; one MiM array is expected")

    failures = []
    footprint = urpm.sized(um(FOOTPRINT_MARGIN))
    for piece in (capm - footprint).each():
        box = piece.bbox()
        failures.append(f"capm off the resistor array at ({box.left * DBU:.3f}, "
                        f"{box.bottom * DBU:.3f}) um")

    # the cell's own met2 apart: resistor routing meets a via1 on a head,
    # a MiM connection meets a via2 and no such via1
    inst = mims[0]
    shapes = kdb.Region(top.shapes(layout.layer(*kit.LAYERS["met2"])))
    shapes.merged_semantics = False
    heads = flat(layout, top, "via1") & urpm
    via2 = flat(layout, top, "via2")
    connections = kdb.Region(inst.cell.begin_shapes_rec(layout.layer(*kit.LAYERS["met2"])))
    connections.transform(inst.cplx_trans)
    connections += shapes.interacting(via2).not_interacting(heads)
    connections += via2.sized(um(kit.rule("via2.5")))
    routing = shapes.interacting(heads) & kdb.Region(urpm.bbox())
    near = connections.sized(um(kit.rule("m2.2")) - 1) & routing
    for piece in near.merged().each():
        box = piece.bbox()
        failures.append(f"MiM connection within {kit.rule('m2.2')} um of resistor met2 at "
                        f"({box.left * DBU:.3f}, {box.bottom * DBU:.3f}) um")
    return failures


def shift_mim(x, y):
    """The MiM subcell moved by (x, y) um, a planted fault."""
    def change(layout, top):
        for inst in top.each_inst():
            if not inst.cell.bbox_per_layer(layout.layer(*kit.LAYERS["capm"])).empty():
                inst.transform(kdb.Trans(um(x), um(y)))
    return change


# ----------------------------------------------------------------------------
#  Drawn cell
# ----------------------------------------------------------------------------

def test_mim_array_lies_over_the_resistors(core_gds):
    assert stacking(*read(core_gds)) == []


def test_both_own_checks_pass(core, core_gds):
    for check in (centroid.check, rings.check):
        result = check(core, core_gds)
        assert result.passed, result.report()


def test_one_pin_a_net_at_the_edge(core_gds):
    layout, top = read(core_gds)
    labels = collections.Counter()
    for metal in kit.METALS:
        for shape in top.shapes(layout.layer(*kit.LAYERS[f"{metal}.lbl"])).each():
            labels[shape.text.string] += 1
    assert labels == {"CT": 1, "IIN": 1, "VSS": 1}
    left = top.bbox().left
    signal = [shape.box for shape in top.shapes(layout.layer(*kit.LAYERS["met2.pin"])).each()]
    assert len(signal) == 2 and all(box.left == left for box in signal)


def test_area_is_inside_the_resistor_budget(core):
    layout, top = tile.build(core)
    assert tile.area_um2(layout, top) < 5500


def test_capacitor_rows_must_share_the_rail_sheet():
    cell = description.Cell("stack", pins=["CT", "BOT", "VSS"],
                            isolation=description.Isolation(guard_ring=True))
    segment = description.Res("res_xhigh_po", w=0.69, l=4.0)
    cell.group("ra", segment, count=2, p="CT", n="VSS")
    cell.group("rb", segment, count=2, p="BOT", n="VSS")
    cell.group("c", description.Cap("cap_mim_m3_1", w=2.0, l=2.0), count=4, top="CT", bottom="BOT")
    cell.match(["ra", "rb"], pattern="common_centroid", dummies="ring")
    cell.match(["c"], pattern="common_centroid", dummies="ring")
    with pytest.raises(description.DescriptionError, match="every bottom plate on VSS"):
        tile.build(cell.validate())


# ----------------------------------------------------------------------------
#  Planted faults of the stacking check
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("x, y, passes", [(ROOM_RIGHT, 0.0, True), (ROOM_RIGHT + 0.005, 0.0, False),
                                          (30.0, 0.0, False)])
def test_mim_array_shifted_off_the_resistors_fails(core, tmp_path, x, y, passes):
    failures = stacking(*read(written(core, tmp_path, shift_mim(x, y))))
    assert (failures == []) == passes, failures
    if not passes:
        assert any("capm off the resistor array" in failure for failure in failures)


@pytest.mark.parametrize("y", [-0.005, -2.0])
def test_mim_margin_lowered_onto_resistor_met2_fails(core, tmp_path, y):
    failures = stacking(*read(written(core, tmp_path, shift_mim(0.0, y))))
    assert any("MiM connection within" in failure for failure in failures), failures


def test_cell_without_a_mim_array_cannot_be_judged(tmp_path):
    from cases import resistors
    with pytest.raises(ValueError, match="no capm"):
        stacking(*read(written(resistors.timing_pair(), tmp_path), "res_timing_pair"))


def test_garbled_gds_cannot_be_judged(core_gds, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(core_gds.read_bytes()[:300])
    with pytest.raises(RuntimeError):
        read(garbled)


# ----------------------------------------------------------------------------
#  Magic
# ----------------------------------------------------------------------------

def magic(gds, folder):
    """Magic's DRC count and SPICE of a GDS flattened first, as the sign-off reads it.

    Magic finds no res_xhigh_po in a segment subcell, because the array's
    urpm is drawn in the parent, so the cell is flattened before it is read.
    """
    layout, top = read(gds)
    top.flatten(-1, True)
    layout.write(str(folder / "flat.gds"))
    count = magic_run(f"gds read {folder / 'flat.gds'}\nload {top.name}\nselect top cell\nexpand\n"
                      "extract do local\nextract no resistance\nextract all\next2spice lvs\n"
                      "ext2spice hierarchy off\next2spice subcircuit top on\n"
                      "ext2spice cthresh infinite\next2spice -o flat.spice\n"
                      "drc style drc(full)\ndrc check\ndrc catchup\n"
                      "puts \"Total DRC errors found: [drc list count total]\"\nquit -noprompt\n", folder)
    return count, (folder / "flat.spice").read_text()


def devices(text, ports):
    """Units by kind: capacitors by (top, bottom, w, l), resistor chains by end nets.

    Resistor chains are walked from each of ports to another port or VSS
    through nets that are neither, so internal node names do not matter.
    """
    caps, resistors = collections.Counter(), []
    model = f"{kit.DEVICES['res_xhigh_po']}_0p69"
    for line in text.splitlines():
        words = line.split()
        if not line.startswith("X"):
            continue
        sizes = dict(word.split("=") for word in words if "=" in word)
        if kit.DEVICES["cap_mim_m3_1"] in words:
            caps[(words[1], words[2], float(sizes["w"]), float(sizes["l"]))] += 1
        elif model in words:
            resistors.append((words[1], words[2], float(sizes["l"])))
    chains = collections.Counter()
    ends = collections.defaultdict(list)
    for index, (a, b, length) in enumerate(resistors):
        if a == b == "VSS":
            chains[("VSS", "VSS", length)] += 1
            continue
        ends[a].append(index)
        ends[b].append(index)
    for start in ports:
        for first in ends.get(start, []):
            count, net, index = 0, start, first
            while True:
                a, b, length = resistors[index]
                count += 1
                net = b if net == a else a
                if net in ports or net == "VSS":
                    break
                following = [other for other in ends[net] if other != index]
                if len(following) != 1:
                    net = "(fork)"
                    break
                index = following[0]
            chains[(start, net, length, count)] += 1
    return caps, chains


def test_magic_finds_no_errors_and_the_described_devices(core, core_gds, tmp_path):
    errors, text = magic(core_gds, tmp_path)
    assert errors == 0
    ports = ["CT", "IIN"]
    assert devices(text, ports) == devices("\n".join(netlist.lines(core)), ports)
    caps, chains = devices(text, ports)
    assert caps == {("CT", "VSS", 4.0, 4.0): 34, ("VSS", "VSS", 4.0, 4.0): 42}
    assert chains == {("CT", "VSS", 19.815, 16): 1, ("IIN", "VSS", 19.815, 16): 1,
                      ("VSS", "VSS", 19.815): 40}


@pytest.mark.parametrize("order", [1, -1])
def test_chain_walk_reads_lines_in_either_order(order):
    lines = ["X1 CT n1 VSS m l=2", "X2 n1 VSS VSS m l=2", "X3 IIN VSS VSS m l=2",
             "X4 VSS VSS VSS m l=2"][::order]
    text = "\n".join(line.replace(" m ", f" {kit.DEVICES['res_xhigh_po']}_0p69 ") for line in lines)
    assert devices(text, ["CT", "IIN"])[1] == {("CT", "VSS", 2.0, 2): 1, ("IIN", "VSS", 2.0, 1): 1,
                                               ("VSS", "VSS", 2.0): 1}
