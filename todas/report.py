# ============================================================================
#  report.py    Placement map and centroids printed by the build
# ============================================================================

from collections import Counter
from fractions import Fraction
from itertools import combinations

from todas import place
from todas.cell import Cap

DUMMY = "D"
EMPTY = "."
SPARE = "ABCEFGHIJKLMNOPQRSTUVWXYZabcdefghijklmnopqrstuvwxyz0123456789"


def arrays(cell):
    """Report lines of every matched array of a validated cell.

    The slots are those of place.array, which the tiler draws for each
    match, so the map shows what the GDS holds before any check reads it.
    """
    lines = []
    for index, match in enumerate(cell.matches):
        lines += array(cell, index, match, place.array(cell, match))
    return lines


def array(cell, index, match, slots):
    names = list(match.groups)
    marks = letters(match)
    rows, cols = grid(slots, names)
    drawn = [[EMPTY] * cols for _ in range(rows)]
    for slot in slots:
        drawn[slot.row][slot.col] = DUMMY if slot.group is None else marks[slot.group]

    # the tiler turns a MiM array that sits over a resistor array
    kinds = sorted(type(cell.groups[each.groups[0]].unit).__name__ for each in cell.matches)
    turned = kinds == ["Cap", "Res"] and isinstance(cell.groups[names[0]].unit, Cap)
    note = ", drawn a quarter turn clockwise" if turned else ""
    pattern = match.pattern
    counts = {name: cell.groups[name].count for name in names}
    if pattern == "common_centroid" and place.columns(cell, match, counts):
        pattern = "common_centroid in ABBA columns"

    lines = [f"  array {index}, {pattern}, {cols} columns by {rows} rows, top row first{note}:"]
    lines += ["    " + "".join(row) for row in reversed(drawn)]
    lines.append("  centroids from the array centre (pitches):")
    centroids = offsets(slots, names)
    width = max(len("group"), *map(len, names))
    lines.append(f"    {'group':<{width}}  letter  units       x       y")
    for name in names:
        x, y = centroids[name]
        units = sum(1 for slot in slots if slot.group == name)
        lines.append(f"    {name:<{width}}  {marks[name]:<6}  {units:>5}  {float(x):>+6.2f}  {float(y):>+6.2f}")
    if len(names) > 1:
        dx, dy = apart(centroids)
        lines.append(f"    {'largest difference':<{width + 15}}  {float(dx):>6.2f}  {float(dy):>6.2f}")
    return lines


# ----------------------------------------------------------------------------
#  Letters
# ----------------------------------------------------------------------------

def letters(match):
    """One letter a group, D and '.' kept for dummies and empty positions.

    A group takes its symbol in the match's legend, else the first letter
    of its name upper-cased, else a spare letter where first letters clash.
    """
    names = list(match.groups)
    chosen = {}
    for symbol, name in (match.legend or {}).items():
        if name in names and name not in chosen and usable(symbol) and symbol not in chosen.values():
            chosen[name] = symbol

    left = [name for name in names if name not in chosen]
    firsts = Counter(str(name)[:1].upper() for name in left)
    for name in left:
        first = str(name)[:1].upper()
        if firsts[first] == 1 and usable(first) and first not in chosen.values():
            chosen[name] = first

    spare = [letter for letter in SPARE if letter not in chosen.values()]
    for name in names:
        if name in chosen:
            continue
        if not spare:
            raise ValueError(f"{len(names)} groups in one match, more than the map has letters")
        chosen[name] = spare.pop(0)
    return {name: chosen[name] for name in names}


def usable(symbol):
    return isinstance(symbol, str) and len(symbol) == 1 and symbol.isalnum() and symbol != DUMMY


# ----------------------------------------------------------------------------
#  Grid and centroids
# ----------------------------------------------------------------------------

def grid(slots, names):
    """Rows and columns of the slots, refusing a placement that is no grid."""
    if not slots:
        raise ValueError("the placement holds no position")
    seen = set()
    for slot in slots:
        for value in (slot.row, slot.col):
            if not isinstance(value, int) or isinstance(value, bool) or value < 0:
                raise ValueError(f"position ({slot.row}, {slot.col}) is not on the grid")
        if (slot.row, slot.col) in seen:
            raise ValueError(f"position ({slot.row}, {slot.col}) is placed twice")
        seen.add((slot.row, slot.col))
        if slot.group is not None and slot.group not in names:
            raise ValueError(f"position ({slot.row}, {slot.col}) holds '{slot.group}', "
                             f"which is no group of the match")
    for name in names:
        if not any(slot.group == name for slot in slots):
            raise ValueError(f"group {name} has no position in the placement")
    return max(slot.row for slot in slots) + 1, max(slot.col for slot in slots) + 1


def offsets(slots, names):
    """Centroid of every group from the grid's centre, (x, y) in pitches."""
    rows, cols = grid(slots, names)
    centre = Fraction(cols - 1, 2), Fraction(rows - 1, 2)
    centroids = {}
    for name in names:
        own = [slot for slot in slots if slot.group == name]
        centroids[name] = (Fraction(sum(slot.col for slot in own), len(own)) - centre[0],
                           Fraction(sum(slot.row for slot in own), len(own)) - centre[1])
    return centroids


def apart(centroids):
    """Largest centroid difference of two groups, on x and on y."""
    pairs = list(combinations(centroids.values(), 2))
    if not pairs:
        raise ValueError("one group has no other to differ from")
    return (max(abs(a[0] - b[0]) for a, b in pairs),
            max(abs(a[1] - b[1]) for a, b in pairs))
