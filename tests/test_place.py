# ============================================================================
#  test_place.py    Common-centroid placement patterns
# ============================================================================

import pytest

from todas import place
from todas.cell import DescriptionError


def test_one_to_one_is_abba_over_baab():
    assert place.common_centroid("m", {"a": 4, "b": 4}) == [["a", "b", "b", "a"],
                                                            ["b", "a", "a", "b"]]


def test_ratio_keeps_both_centroids_in_the_middle():
    core = place.common_centroid("m", {"a": 4, "b": 8})
    for name in ("a", "b"):
        cells = [(r, c) for r, row in enumerate(core) for c, g in enumerate(row) if g == name]
        assert len(cells) == {"a": 4, "b": 8}[name]
        assert sum(c for _, c in cells) / len(cells) == pytest.approx((len(core[0]) - 1) / 2)
        assert sum(r for r, _ in cells) / len(cells) == pytest.approx((len(core) - 1) / 2)


def test_odd_count_is_refused():
    with pytest.raises(DescriptionError, match="group a.count"):
        place.common_centroid("m", {"a": 3, "b": 4})


def test_ring_surrounds_the_core(mirror):
    slots = place.array(mirror, mirror.matches[0])
    rows, cols = place.shape(slots)
    assert (rows, cols) == (4, 6)
    edge = [s for s in slots if s.row in (0, rows - 1) or s.col in (0, cols - 1)]
    assert len(edge) == 16 and all(s.group is None for s in edge)
