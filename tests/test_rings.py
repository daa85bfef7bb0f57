# ============================================================================
#  test_rings.py    Substrate guard-ring check on drawn mirrors
# ============================================================================

import dataclasses

import pytest

from cases import rings as cases
from todas.checks import CheckError, rings


def judged(root, tmp_path, flaw):
    cell, layout, top = cases.built(root)
    flaw(layout, top)
    path = cases.write(layout, tmp_path / "ring.gds")
    return rings.check(cell, path)


@pytest.mark.parametrize("change", [cases.clean, cases.label_on_met3, cases.empty_subcells])
def test_good_rings_pass(root, tmp_path, change):
    result = judged(root, tmp_path, change)
    assert result.passed, result.report()


@pytest.mark.parametrize("flaw, words", [
    (cases.gap, "is open"),
    (cases.left_side_bare, "ring without contacts"),
    (cases.device_outside, "outside the ring"),
    (cases.gate_outside, "MOS gate at"),
    (cases.wrong_net, "not on VSS"),
    (cases.corner_touch, "2 pieces"),
    (cases.psdm_sliver, "narrower than 0.15 um"),
])
def test_flawed_rings_fail(root, tmp_path, flaw, words):
    result = judged(root, tmp_path, flaw)
    assert not result.passed
    assert any(words in failure for failure in result.failures), result.report()


@pytest.mark.parametrize("gap, passes", [(0.85, True), (1.0, True), (1.01, False), (1.19, False)])
def test_longest_stretch_without_contacts(root, tmp_path, gap, passes):
    result = judged(root, tmp_path, cases.contact_gap(gap))
    assert result.passed is passes, result.report()


def test_deep_nwell_request_cannot_pass_yet(root, mirror, mirror_gds):
    isolated = dataclasses.replace(mirror, isolation=dataclasses.replace(
        mirror.isolation, deep_nwell=True, well="IN"))
    result = rings.check(isolated, mirror_gds)
    assert not result.passed
    assert "deep n-well" in result.failures[0]


def test_missing_gds_cannot_pass(mirror, tmp_path):
    with pytest.raises(CheckError, match="no such GDS"):
        rings.check(mirror, tmp_path / "none.gds")


def test_garbled_gds_cannot_pass(mirror, mirror_gds, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\xff" * 40)
    with pytest.raises(CheckError):
        rings.check(mirror, garbled)


def test_empty_file_cannot_pass(mirror, tmp_path):
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    with pytest.raises(CheckError, match="empty"):
        rings.check(mirror, empty)
