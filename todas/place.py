# ============================================================================
#  place.py    Placement patterns for matched unit arrays
# ============================================================================

from dataclasses import dataclass

from todas.cell import DescriptionError


@dataclass(frozen=True)
class Slot:
    row: int
    col: int
    group: str      # None for a dummy


# ----------------------------------------------------------------------------
#  Common centroid
# ----------------------------------------------------------------------------

def common_centroid(cell, counts):
    """Core rows of group names in mirrored pairs, both rows balanced.

    Units are placed in pairs mirrored about the vertical axis, so every group
    has its x centroid on that axis. The pairs of each group are spread over
    the rows so that the y centroids agree as well.
    """
    total = sum(counts.values())
    for name, count in counts.items():
        if count % 2:
            raise DescriptionError(cell, f"group {name}.count",
                                   f"{count} is odd; a common-centroid array takes even counts")
    rows = 2 if total >= 4 else 1
    if total % (2 * rows):
        rows = 1
    cols = total // rows
    pairs_per_row = cols // 2

    # pairs each group owes each row
    owed = {}
    for name, count in counts.items():
        pairs = count // 2
        owed[name] = [pairs // rows + (1 if r < pairs % rows else 0) for r in range(rows)]
    _balance(owed, rows, pairs_per_row, cell)

    core = []
    order = list(counts)
    for r in range(rows):
        sequence = []
        names = order[r % len(order):] + order[:r % len(order)]
        left = dict((name, owed[name][r]) for name in names)
        while len(sequence) < pairs_per_row:
            for name in names:
                if left[name] and len(sequence) < pairs_per_row:
                    sequence.append(name)
                    left[name] -= 1
        half = list(sequence)
        core.append(half + half[::-1])
    return core


def _balance(owed, rows, pairs_per_row, cell):
    # move pairs between rows until every row holds exactly pairs_per_row
    for _ in range(100):
        loads = [sum(owed[name][r] for name in owed) for r in range(rows)]
        if all(load == pairs_per_row for load in loads):
            return
        heavy = loads.index(max(loads))
        light = loads.index(min(loads))
        for name in owed:
            if owed[name][heavy] > owed[name][light]:
                owed[name][heavy] -= 1
                owed[name][light] += 1
                break
    raise DescriptionError(cell, "match", "group counts cannot be balanced over the rows")


# ----------------------------------------------------------------------------
#  Arrays with their dummy ring
# ----------------------------------------------------------------------------

def array(cell, match):
    """Slots of one matched array, dummy ring included, row 0 at the bottom."""
    if match.pattern == "explicit":
        core = [[match.legend[symbol] for symbol in row] for row in match.rows]
        core.reverse()
        ring = False
    else:
        counts = {name: cell.groups[name].count for name in match.groups}
        core = common_centroid(cell.name, counts)
        ring = match.dummies == "ring"
    if ring:
        width = len(core[0]) + 2
        core = [[None] * width] + [[None] + row + [None] for row in core] + [[None] * width]
    return [Slot(r, c, name) for r, row in enumerate(core) for c, name in enumerate(row)]


def shape(slots):
    return max(s.row for s in slots) + 1, max(s.col for s in slots) + 1
