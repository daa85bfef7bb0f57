# ============================================================================
#  resistors.py    Resistor arrays for the tiler and the centroid check
# ============================================================================

import klayout.db as kdb

from todas import devices, kit
from todas.cell import Cell, Isolation, Res
from todas.checks import resistors

# R_T and R_REP of the timing core, 16 segments of 0.69 by 19.815 um each.
# In the kit's model a segment is 2000 (l - 0.0592) / (w - 0.056) ohm of body
# and 188.2 / (w - 0.056 + 1.41) ohm for each head: 62,321 + 184 ohm, so a
# chain of 16 is 1.0001 Mohm. An operating point in ngspice 45 at tt with
# 1 V across each chain of the SPICE view gives 1.0003 Mohm.
SEGMENT = Res("res_xhigh_po", w=0.69, l=19.815)
COUNT = 16

SHORT = Res("res_xhigh_po", w=0.69, l=4.0)
LEGEND = {"A": "a", "B": "b", "D": None}


def timing_pair(name="res_timing_pair"):
    cell = Cell(name, pins=["CT", "IIN", "VSS"], isolation=Isolation())
    cell.group("rt", SEGMENT, count=COUNT, p="CT", n="VSS")
    cell.group("rrep", SEGMENT, count=COUNT, p="IIN", n="VSS")
    cell.match(["rt", "rrep"], pattern="common_centroid", dummies="ring")
    return cell.validate()


def pair(name, rows, unit=SHORT):
    """Two chains drawn in an explicit pattern, top row first, D for a dummy."""
    counts = {symbol: sum(row.count(symbol) for row in rows) for symbol in "AB"}
    cell = Cell(name, pins=["PA", "PB", "NA", "VSS"], isolation=Isolation())
    cell.group("a", unit, count=counts["A"], p="PA", n="NA")
    cell.group("b", unit, count=counts["B"], p="PB", n="VSS")
    cell.match(["a", "b"], pattern="explicit", rows=rows, legend=LEGEND)
    return cell.validate()


# an ABAB row without its ring, a one-sided split and ringed ABBA columns
ABAB = ["ABAB"]
ONE_SIDED = ["DDDDDDDDDD", "DAAAABBBBD", "DDDDDDDDDD"]
ABBA_RINGED = ["DDDDDD", "DABBAD", "DDDDDD"]
# A at columns 1, 2, 6, 8 and B at 3, 4, 5, 7: half a pitch apart
HALF_PITCH = ["DDDDDDDDDD", "DAABBBABAD", "DDDDDDDDDD"]
# A at columns 1, 3, 7 and B at 2, 4, 5, 6: 0.583 pitch apart
JUST_PAST = ["DDDDDDDDD", "DABABBBAD", "DDDDDDDDD"]

# the description read by the command line, named after this file
CELL = timing_pair("resistors")


# ----------------------------------------------------------------------------
#  Flaws drawn into a built array
# ----------------------------------------------------------------------------

def _found(layout, top):
    return resistors.segments(layout, top)


def _head_box(segment, unit, upper):
    """The met1 pad region of one head, from the slot front outwards (dbu)."""
    half_w, half_l = unit.w / 2, unit.l / 2
    reach = 3.0
    if upper:
        y0, y1 = segment.y + half_l, segment.y + half_l + reach
    else:
        y0, y1 = segment.y - half_l - reach, segment.y - half_l
    return devices.box(segment.x - half_w, y0, segment.x + half_w, y1)


def _vias(layout, top):
    return top.shapes(layout.layer(*kit.LAYERS["via1"]))


def cut_head(cell, layout, top, group="a"):
    """The via1 of one internal head of a group taken out, so its chain breaks."""
    unit = cell.groups[group].unit
    for segment in _found(layout, top):
        for net, upper in ((segment.a, False), (segment.b, True)):
            if net.startswith("$") and segment.other(net) == cell.groups[group].nets["p"]:
                box = _head_box(segment, unit, upper)
                vias = _vias(layout, top)
                gone = [shape for shape in vias.each() if box.contains(shape.box.center())]
                for shape in gone:
                    vias.erase(shape)
                return len(gone)
    raise LookupError(f"no internal head next to the p end of group {group}")


def cut_dummy(cell, layout, top):
    """The via1 of the lower head of the first dummy taken out."""
    supply = cell.isolation.supply
    unit = cell.groups[cell.matches[0].groups[0]].unit
    dummy = next(s for s in _found(layout, top) if s.a == s.b == supply)
    box = _head_box(dummy, unit, False)
    vias = _vias(layout, top)
    for shape in [shape for shape in vias.each() if box.contains(shape.box.center())]:
        vias.erase(shape)
    return dummy


def join_pins(cell, layout, top):
    """A met2 bar down the left edge across the pins of both chains."""
    shapes = top.shapes(layout.layer(*kit.LAYERS["met2.pin"]))
    pins = [shape.box for shape in shapes.each()]
    span = pins[0]
    for pin in pins[1:]:
        span += pin
    top.shapes(layout.layer(*kit.LAYERS["met2"])).insert(
        kdb.Box(span.left, span.bottom, span.left + 300, span.top))


def short(cell, layout, top):
    """A met1 bar across two neighbour heads on internal nets of different chains."""
    match = cell.matches[0]
    unit = cell.groups[match.groups[0]].unit
    found = _found(layout, top)
    members, _ = resistors.assign(cell, match, found)
    first, second = (members[name] for name in match.groups)
    pitch = unit.w + kit.rule("poly.9")
    for left in found:
        for right in found:
            beside = abs(right.x - left.x - pitch) < 0.01 and abs(right.y - left.y) < 0.01
            apart = (left in first and right in second) or (left in second and right in first)
            if not (beside and apart):
                continue
            for upper in (False, True):
                nets = [segment.b if upper else segment.a for segment in (left, right)]
                if all(net.startswith("$") for net in nets):
                    box = _head_box(left, unit, upper) + _head_box(right, unit, upper)
                    y = box.center().y
                    bar = kdb.Box(box.left, y - 200, box.right, y + 200)
                    top.shapes(layout.layer(*kit.LAYERS["met1"])).insert(bar)
                    return left, right
    raise LookupError("no two neighbour heads on internal nets")
