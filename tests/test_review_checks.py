# ============================================================================
#  test_review_checks.py    Ring devices, subcell wells and labelled chain nets
# ============================================================================

import klayout.db as kdb
import pytest

from cases import resistors as pairs
from cases import review_checks as cases
from cases.review_checks import microns
from todas import cell as description
from todas.checks import centroid, resistors, rings


@pytest.fixture(scope="module")
def core(root):
    return description.load(root / "cells" / "timing_core.py")


@pytest.fixture(scope="module")
def core_gds(core, tmp_path_factory):
    return cases.built(core, tmp_path_factory.mktemp("core"))


def cell_and_gds(root, name, folder):
    cell = description.load(root / "cells" / f"{name}.py")
    return cell, cases.built(cell, folder)


def failed_with(result, words):
    assert not result.passed
    assert any(words in failure for failure in result.failures), result.report()


# ----------------------------------------------------------------------------
#  Every device inside the ring
# ----------------------------------------------------------------------------

def test_clean_timing_core_passes_the_ring_check(core, core_gds):
    result = rings.check(core, core_gds)
    assert result.passed, result.report()


def test_segment_moved_out_of_the_ring_fails(core, core_gds, tmp_path):
    path, centre = cases.copy_of(core_gds, core, tmp_path, cases.segment_outside(core))
    failed_with(rings.check(core, path), f"res_xhigh_po body at {microns(centre)} is outside the ring")


def test_nfet_gate_at_the_same_spot_fails(core, core_gds, tmp_path):
    _, centre = cases.copy_of(core_gds, core, tmp_path, cases.segment_outside(core), "segment")
    path, _ = cases.copy_of(core_gds, core, tmp_path, cases.nfet_gate_at(centre), "gate")
    failed_with(rings.check(core, path), f"MOS gate at {microns(centre)} is outside the ring")


def test_plate_moved_out_of_the_ring_fails(core, core_gds, tmp_path):
    path, centre = cases.copy_of(core_gds, core, tmp_path, cases.plate_outside)
    failed_with(rings.check(core, path), f"cap_mim_m3_1 plate at {microns(centre)} is outside the ring")


@pytest.mark.parametrize("kind", sorted(cases.KINDS))
@pytest.mark.parametrize("past, passes", [(0.0, True), (0.005, False)])
def test_device_on_the_hole_edge_passes_and_just_past_fails(core, core_gds, tmp_path, kind, past,
                                                              passes):
    path, centre = cases.copy_of(core_gds, core, tmp_path, cases.device_on_hole_edge(kind, past))
    result = rings.check(core, path)
    assert result.passed is passes, result.report()
    if not passes:
        assert result.failures == [f"{kind} at {microns(centre)} is outside the ring"]


# ----------------------------------------------------------------------------
#  Wells of subcells
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, layer", [("mirror_p_bias", "nwell"), ("mirror_n_1to1", "dnwell")])
def test_ptap_in_a_well_of_a_subcell_is_no_substrate_tap(root, tmp_path, name, layer):
    cell, source = cell_and_gds(root, name, tmp_path)
    verdicts = {}
    for where in ("top", "subcell"):
        path, _ = cases.copy_of(source, cell, tmp_path, cases.well_over_ptap(layer, where), where)
        result = rings.check(cell, path)
        assert result.passed, result.report()
        verdicts[where] = result.report()
    assert verdicts["top"] == verdicts["subcell"]


def test_ptap_on_the_substrate_in_the_hole_fails(root, tmp_path):
    cell, source = cell_and_gds(root, "mirror_n_1to1", tmp_path)
    path, tap = cases.copy_of(source, cell, tmp_path, cases.ptap_in_hole)
    failed_with(rings.check(cell, path),
                f"p-tap piece at ({tap.left / 1000:.3f}, {tap.bottom / 1000:.3f}) um: "
                f"the ring is in 2 pieces")


# ----------------------------------------------------------------------------
#  Labels on resistor chains
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def pair():
    return pairs.pair("res_case", pairs.ABBA_RINGED)


@pytest.fixture(scope="module")
def pair_gds(pair, tmp_path_factory):
    return cases.built(pair, tmp_path_factory.mktemp("pair"))


def nets_of(cell, path):
    layout = kdb.Layout()
    layout.read(str(path))
    found = resistors.segments(layout, layout.cell(cell.name))
    return {net for segment in found for net in segment.ends()}


def test_unlabelled_chain_passes(pair, pair_gds):
    result = centroid.check(pair, pair_gds)
    assert result.passed, result.report()


def test_chain_through_a_labelled_tap_passes(pair, pair_gds, tmp_path):
    path, _ = cases.copy_of(pair_gds, pair, tmp_path, cases.label_middle(pair, "A_MID"))
    assert "A_MID" in nets_of(pair, path)
    result = centroid.check(pair, path)
    assert result.passed, result.report()


@pytest.mark.parametrize("pin", ["PB", "VSS"])
def test_chain_that_reaches_another_pin_is_refused(pair, pair_gds, tmp_path, pin):
    path, _ = cases.copy_of(pair_gds, pair, tmp_path, cases.label_middle(pair, pin))
    result = centroid.check(pair, path)
    assert result.failures == ["group a: 0 devices in the layout, 2 described"], result.report()


# ----------------------------------------------------------------------------
#  Labels on met4
# ----------------------------------------------------------------------------

def labelled(root, pair, pair_gds, folder, kind):
    """Cell, GDS and net of a resistor group's p pin or a mirror's output drain."""
    if kind == "drain":
        cell, source = cell_and_gds(root, "mirror_n_1to1", folder)
        return cell, source, "OUT"
    return pair, pair_gds, "PA"


@pytest.mark.parametrize("kind", ["resistor pin", "drain"])
def test_label_on_met4_joined_to_the_net_names_it(root, pair, pair_gds, tmp_path, kind):
    cell, source, net = labelled(root, pair, pair_gds, tmp_path, kind)
    path, _ = cases.copy_of(source, cell, tmp_path, cases.label_on_met4(net))
    result = centroid.check(cell, path)
    assert result.passed, result.report()


@pytest.mark.parametrize("kind, words", [
    ("resistor pin", "group a: 0 devices in the layout, 2 described"),
    ("drain", "group out: 0 devices in the layout, 4 described"),
])
def test_label_on_met4_without_met4_names_nothing(root, pair, pair_gds, tmp_path, kind, words):
    cell, source, net = labelled(root, pair, pair_gds, tmp_path, kind)
    path, _ = cases.copy_of(source, cell, tmp_path, cases.label_on_met4(net, stack=False))
    failed_with(centroid.check(cell, path), words)
