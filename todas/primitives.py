# ============================================================================
#  primitives.py    Mirror array and substrate-tap guard ring
# ============================================================================

from dataclasses import dataclass, field

import klayout.db as kdb

from todas import devices, place
from todas.devices import DBU, rect, snap, via1, STUB_WIDTH, TRACK_WIDTH
from todas.kit import rule


@dataclass
class Drawn:
    """What a primitive leaves for the level above."""
    box: tuple                      # x0, y0, x1, y1 of everything drawn (um)
    pins: dict = field(default_factory=dict)    # net -> list of (layer, x0, y0, x1, y1)
    ties: dict = field(default_factory=dict)    # net -> list of (x, y) of met2 ends to reach


# ----------------------------------------------------------------------------
#  Mirror array
# ----------------------------------------------------------------------------

TRUNK_PITCH = 0.60
TRACK_SPACE_PIN = 0.30


def mirror_array(layout, top, cell, match, prefix):
    """Place the units of one matched array with their dummy ring and route them.

    Every unit is the same drawn cell. A channel of met2 tracks, one a net,
    runs above each row; a unit reaches its nets through via1 where its stubs
    cross the tracks. Signal nets leave through met1 trunks on the left and the
    supply tracks run out to both sides for the guard ring to pick up.
    """
    slots = place.array(cell, match)
    rows, cols = place.shape(slots)
    groups = [cell.groups[name] for name in match.groups]
    supply = cell.isolation.supply

    nets = [supply]
    for group in groups:
        for terminal in ("d", "g", "s"):
            if group.nets[terminal] not in nets:
                nets.append(group.nets[terminal])
    signals = nets[1:]

    unit = devices.draw_nfet_unit(layout, f"{prefix}_unit", groups[0].unit, len(nets))

    # units
    for slot in slots:
        x = slot.col * unit.pitch_x
        y = slot.row * unit.pitch_y
        top.insert(kdb.CellInstArray(unit.cell.cell_index(),
                                     kdb.Trans(round(x / DBU), round(y / DBU))))
        group = cell.groups[slot.group] if slot.group else None
        for terminal in ("d", "g", "s"):
            net = group.nets[terminal] if group else supply
            track = nets.index(net)
            via1(layout, top, x + unit.stub_x[terminal], y + devices.track_y(unit, track))

    width = cols * unit.pitch_x
    height = rows * unit.pitch_y

    # signal trunks on the left
    trunk_x = {net: -TRUNK_PITCH * (index + 1) + 0.2 for index, net in enumerate(signals)}
    half_track = TRACK_WIDTH / 2
    low = devices.track_y(unit, 0) - half_track
    high = (rows - 1) * unit.pitch_y + devices.track_y(unit, len(nets) - 1) + half_track
    for net, x in trunk_x.items():
        rect(layout, top, "met1", x - STUB_WIDTH / 2, low - 0.05, x + STUB_WIDTH / 2, high + 0.05)
    left = min(trunk_x.values(), default=0.0) - STUB_WIDTH / 2 if signals else 0.0

    # tracks
    ties = {supply: []}
    for row in range(rows):
        for index, net in enumerate(nets):
            y = row * unit.pitch_y + devices.track_y(unit, index)
            if net == supply:
                x0, x1 = left - 0.4, width + 0.4
                ties[supply] += [(x0, y), (x1, y)]
            else:
                x0 = trunk_x[net] - STUB_WIDTH / 2 - rule("m2.5")
                x1 = width - 0.1
                via1(layout, top, trunk_x[net], y)
            rect(layout, top, "met2", x0, y - half_track, x1, y + half_track)

    # signal pins: met2 from the trunk to the left edge, in the rows' device
    # bands, where no track runs; one slot a net, so no two pins share a height
    slots_y = []
    band_top = unit.channel_y0 - TRACK_SPACE_PIN
    for row in range(1, rows + 1):
        y = TRACK_SPACE_PIN + half_track
        while y + half_track <= band_top:
            slots_y.append(snap((row % rows) * unit.pitch_y + y))
            y += TRACK_WIDTH + TRACK_SPACE_PIN
    # pins beyond the bands go below the array
    below = 0
    while len(slots_y) < len(signals):
        below += 1
        slots_y.append(snap(-below * (TRACK_WIDTH + TRACK_SPACE_PIN)))
    bottom = min(0.0, min(slots_y, default=0.0) - half_track - 0.1)
    pins = {}
    for index, net in enumerate(signals):
        y = slots_y[index]
        x = trunk_x[net]
        via1(layout, top, x, y)
        # join the trunk, which starts at the first channel
        rect(layout, top, "met1", x - STUB_WIDTH / 2, min(y - 0.2, low), x + STUB_WIDTH / 2,
             max(y + 0.2, low + 0.2))
        pins[net] = [("met2", None, y - half_track, x + STUB_WIDTH / 2 + rule("m2.5"), y + half_track)]

    return Drawn((left, bottom, width, height), pins, ties), slots, unit


# ----------------------------------------------------------------------------
#  Guard ring
# ----------------------------------------------------------------------------

RING_WIDTH = 0.41
RING_CLEARANCE = 0.40


def guard_ring(layout, top, inner):
    """A closed p-tap loop round a box, contacted all round, strapped on li1 and met1.

    inner is the box the ring must clear. Returns the ring's outer box, the
    met1 pin shapes of the supply and the x of the left and right sides' centres.
    """
    x0, y0, x1, y1 = inner
    x0, y0 = snap(x0 - RING_CLEARANCE), snap(y0 - RING_CLEARANCE)
    x1, y1 = snap(x1 + RING_CLEARANCE), snap(y1 + RING_CLEARANCE)
    w = RING_WIDTH
    sides = [
        (x0 - w, y0 - w, x1 + w, y0),        # bottom
        (x0 - w, y1, x1 + w, y1 + w),        # top
        (x0 - w, y0, x0, y1),                # left
        (x1, y0, x1 + w, y1),                # right
    ]
    for side in sides:
        for name in ("tap", "li1", "met1"):
            rect(layout, top, name, *side)
    implant = rule("nsd.5a")
    outer = (x0 - w - implant, y0 - w - implant, x1 + w + implant, y1 + w + implant)
    rect(layout, top, "psdm", outer[0], outer[1], outer[2], y0 + implant)
    rect(layout, top, "psdm", outer[0], y1 - implant, outer[2], outer[3])
    rect(layout, top, "psdm", outer[0], outer[1], x0 + implant, outer[3])
    rect(layout, top, "psdm", x1 - implant, outer[1], outer[2], outer[3])

    # contacts on the ring's centre line
    cx0, cy0, cx1, cy1 = x0 - w / 2, y0 - w / 2, x1 + w / 2, y1 + w / 2
    for size, space, name in ((rule("licon.1"), rule("licon.2"), "licon"),
                              (rule("ct.1"), rule("ct.2"), "mcon")):
        half = size / 2
        points = set()
        for t in devices.cut_row(cx1 - cx0, size, space):
            points.add((snap(cx0 + t), cy0))
            points.add((snap(cx0 + t), cy1))
        for t in devices.cut_row(cy1 - cy0, size, space):
            if cy0 + t - half > cy0 + half + space - 1e-9 and cy0 + t + half < cy1 - half - space + 1e-9:
                points.add((cx0, snap(cy0 + t)))
                points.add((cx1, snap(cy0 + t)))
        for x, y in sorted(points):
            rect(layout, top, name, x - half, y - half, x + half, y + half)

    pins = [("met1",) + side for side in sides]
    return outer, pins, (cx0, cx1)
