# ============================================================================
#  review_checks.py    Edited copies of built cells for the own checks
# ============================================================================

import klayout.db as kdb

from todas import kit, tile
from todas.checks import resistors

# spacing of a moved device from the outer edge of the ring (dbu)
CLEAR = 2000


def layer(layout, name):
    return layout.layer(*kit.LAYERS[name])


def own(layout, top, name):
    return top.shapes(layer(layout, name))


def flat(layout, top, name):
    return kdb.Region(top.begin_shapes_rec(layer(layout, name))).merged()


def built(cell, folder):
    path = folder / f"{cell.name}.gds"
    tile.write(cell, path)
    return path


def copy_of(source, cell, folder, change, name="copy"):
    """A built GDS read back, changed by klayout.db and written anew.

    Returns the path of the copy and what the change returned.
    """
    layout = kdb.Layout()
    layout.read(str(source))
    top = layout.cell(cell.name)
    outcome = change(layout, top)
    path = folder / f"{name}.gds"
    layout.write(str(path), tile.save_options())
    return path, outcome


def touches(region, point):
    return region.interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1))).count() > 0


def microns(point, dbu=0.001):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f}) um"


# ----------------------------------------------------------------------------
#  Ring and hole
# ----------------------------------------------------------------------------

def ring(layout, top):
    """Outer box and hole box of the cell's p-tap ring (dbu)."""
    ptap = (kdb.Region(own(layout, top, "tap")) & kdb.Region(own(layout, top, "psdm"))).merged()
    loop = next(ptap.each())
    hole = kdb.Polygon(list(loop.each_point_hole(0)))
    return loop.bbox(), hole.bbox()


def innermost_hole(layout, top):
    """Hole box of the innermost tap ring, p-tap or n-tap (dbu)."""
    holes = []
    for loop in kdb.Region(own(layout, top, "tap")).merged().each():
        for index in range(loop.holes()):
            holes.append(kdb.Polygon(list(loop.each_point_hole(index))).bbox())
    return min(holes, key=lambda box: box.area())


# ----------------------------------------------------------------------------
#  Devices moved out of the ring of the timing core
# ----------------------------------------------------------------------------

def segment_outside(cell, group="rt"):
    """One segment of a group flattened into the top cell right of the ring.

    Returns the centre of the moved body.
    """
    def change(layout, top):
        found = resistors.segments(layout, top)
        members, _ = resistors.assign(cell, cell.matches[0], found)
        chosen = members[group][0]
        centre = kdb.Point(round(chosen.x / layout.dbu), round(chosen.y / layout.dbu))
        instance = next(inst for inst in top.each_inst()
                        if inst.cell.name.endswith("_segment") and inst.bbox().contains(centre))
        outer, _ = ring(layout, top)
        instance.transform(kdb.Trans(outer.right + CLEAR - instance.bbox().left, 0))
        body = instance.cell.bbox_per_layer(layer(layout, "polyres")).transformed(instance.trans)
        instance.flatten()
        return body.center()
    return change


def plate_outside(layout, top):
    """One unit of the MiM array flattened into the top cell right of the ring.

    Returns the centre of the moved capm.
    """
    array = next(inst for inst in top.each_inst() if inst.cell.name.endswith("_mim"))
    unit = next(array.cell.each_inst())
    whole = array.cplx_trans * unit.cplx_trans
    outer, _ = ring(layout, top)
    placed = unit.bbox().transformed(array.cplx_trans)
    shift = kdb.ICplxTrans(outer.right + CLEAR - placed.left, 0)
    moved = top.insert(kdb.CellInstArray(unit.cell_index, shift * whole))
    plate = unit.cell.bbox_per_layer(layer(layout, "capm")).transformed(shift * whole)
    unit.delete()
    moved.flatten()
    return plate.center()


def nfet_gate_at(centre):
    """A bare nfet gate of the top cell's own shapes centred on a point (dbu)."""
    def change(layout, top):
        for name, box in (("diff", kdb.Box(-500, -300, 500, 300)),
                          ("poly", kdb.Box(-150, -430, 150, 430)),
                          ("nsdm", kdb.Box(-625, -425, 625, 425))):
            own(layout, top, name).insert(box.moved(centre.x, centre.y))
        return centre
    return change


# layers of a bare device of each kind, as drawn on the hole's edge
KINDS = {
    "MOS gate": ("diff", "poly", "nsdm"),
    "res_xhigh_po body": ("poly", "polyres", "urpm", "psdm", "npc"),
    "poly resistor body": ("poly", "polyres"),
    "cap_mim_m3_1 plate": ("capm",),
}


def device_on_hole_edge(kind, past):
    """A 0.4 um square device whose right edge lies past um beyond the hole's right edge.

    Returns the centre of the device.
    """
    def change(layout, top):
        _, hole = ring(layout, top)
        right = hole.right + round(past / layout.dbu)
        square = kdb.Box(right - 400, hole.center().y - 200, right, hole.center().y + 200)
        for name in KINDS[kind]:
            own(layout, top, name).insert(square)
        return square.center()
    return change


# ----------------------------------------------------------------------------
#  Wells of subcells over a p-tap of the top cell
# ----------------------------------------------------------------------------

def ptap_in_hole(layout, top):
    """A 0.5 um p-tap of the top cell between the innermost ring and the array.

    Returns the box of the tap.
    """
    hole = innermost_hole(layout, top)
    diff = flat(layout, top, "diff").bbox()
    x = (hole.left + diff.left) // 2
    y = diff.center().y
    tap = kdb.Box(x - 250, y - 250, x + 250, y + 250)
    own(layout, top, "tap").insert(tap)
    own(layout, top, "psdm").insert(tap.enlarged(125, 125))
    return tap


def well_over_ptap(name, where):
    """A p-tap in the hole under a well of one layer, drawn in the top cell or a subcell.

    An nwell that the cell draws already is moved whole; a layer that the
    cell lacks is drawn as a box 0.5 um round the tap.
    """
    def change(layout, top):
        tap = ptap_in_hole(layout, top)
        shapes = own(layout, top, name)
        well = kdb.Region(shapes)
        if well.is_empty():
            well = kdb.Region(tap.enlarged(500, 500))
        if not well.covering(kdb.Region(tap)).count():
            raise LookupError(f"the {name} does not cover the added p-tap")
        shapes.clear()
        holder = top
        if where == "subcell":
            holder = layout.create_cell(f"{top.name}_{name}")
            top.insert(kdb.CellInstArray(holder.cell_index(), kdb.Trans()))
        holder.shapes(layer(layout, name)).insert(well)
        return tap
    return change


# ----------------------------------------------------------------------------
#  Labels on resistor chains and pins
# ----------------------------------------------------------------------------

def _head_point(segment, unit, upper, dbu):
    """A point on the met1 of one head, half way along it (dbu)."""
    y = segment.y + unit.l / 2 + 1.0 if upper else segment.y - unit.l / 2 - 1.0
    return kdb.Point(round(segment.x / dbu), round(y / dbu))


def label_middle(cell, text, group="a"):
    """A met1 label on the net between the first two segments of a group's chain."""
    def change(layout, top):
        unit = cell.groups[group].unit
        members, _ = resistors.assign(cell, cell.matches[0], resistors.segments(layout, top))
        chain = members[group]
        if len(chain) < 2:
            raise LookupError(f"group {group} has no internal net to label")
        first, second = chain[0], chain[1]
        middle = ({first.a, first.b} & {second.a, second.b}).pop()
        point = _head_point(first, unit, first.b == middle, layout.dbu)
        if not touches(flat(layout, top, "met1"), point):
            raise LookupError("no met1 under the label")
        own(layout, top, "met1.lbl").insert(kdb.Text(text, kdb.Trans(point)))
        return middle
    return change


def label_on_met4(net, stack=True):
    """A pin label moved from its metal to met4.

    With stack, via2, a met3 pad, via3 and a met4 pad join the met4 label to
    the met2 under the old label; without it the label lies on no met4.
    """
    def change(layout, top):
        moved = None
        for name in ("met1.lbl", "met2.lbl", "met3.lbl"):
            shapes = own(layout, top, name)
            for shape in list(shapes.each()):
                if shape.text_string == net:
                    moved = shape.text.trans
                    shapes.erase(shape)
        if moved is None:
            raise LookupError(f"no label {net} below met4")
        x, y = moved.disp.x, moved.disp.y
        if not touches(flat(layout, top, "met2"), kdb.Point(x, y)):
            raise LookupError(f"label {net} lies on no met2")
        if stack:
            for name, half in (("via2", 100), ("met3", 300), ("via3", 100), ("met4", 300)):
                own(layout, top, name).insert(kdb.Box(x - half, y - half, x + half, y + half))
        own(layout, top, "met4.lbl").insert(kdb.Text(net, moved))
        return moved
    return change
