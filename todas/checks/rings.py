# ============================================================================
#  rings.py    Substrate guard-ring check of one cell's own shapes
# ============================================================================

import klayout.db as kdb

from todas import kit
from todas.checks import Result, read_layout, layer_index
from todas.checks.resistors import bodies

# longest stretch of ring allowed between two contacts, edge to edge in a
# straight line (um)
MAX_CONTACT_GAP = 1.0

STACK = ["tap"] + kit.STACK


def own(layout, cell, name):
    return kdb.Region(cell.shapes(layer_index(layout, name)))


def flat(layout, cell, name):
    """Shapes of a layer in the whole hierarchy, in the cell's coordinates."""
    return kdb.Region(cell.begin_shapes_rec(layer_index(layout, name)))


def devices(layout, cell):
    """(kind, polygon) of every device body in the whole hierarchy.

    Every poly under the resistor-body marker counts, so a segment that has
    lost an implant is still judged; it is named res_xhigh_po when it holds
    a body as the resistor extraction defines one.
    """
    def layer(name):
        return flat(layout, cell, name)

    found = [("MOS gate", gate) for gate in (layer("diff") & layer("poly")).merged().each()]
    complete = bodies(layer)
    for body in (layer("poly") & layer("polyres")).merged().each():
        whole = complete.interacting(kdb.Region(body)).count()
        found.append(("res_xhigh_po body" if whole else "poly resistor body", body))
    found += [("cap_mim_m3_1 plate", plate) for plate in layer("capm").merged().each()]
    return found


def ring_net(layout, cell, point):
    """Name of the net that the ring's tap reaches through the cell's own shapes."""
    flat = kdb.Layout()
    flat.dbu = layout.dbu
    copy = flat.create_cell(cell.name)
    for name in STACK + [f"{metal}.lbl" for metal in kit.METALS]:
        target = flat.layer(*kit.LAYERS[name])
        copy.shapes(target).insert(cell.shapes(layer_index(layout, name)))
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(flat, copy, []))
    l2n.threads = 1
    regions = {name: l2n.make_polygon_layer(flat.layer(*kit.LAYERS[name]), name) for name in STACK}
    for name in STACK:
        l2n.connect(regions[name])
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(regions[lower], regions[upper])
    for name in kit.METALS:
        text = l2n.make_text_layer(flat.layer(*kit.LAYERS[f"{name}.lbl"]), f"{name}.lbl")
        l2n.connect(regions[name], text)
    l2n.extract_netlist()
    net = l2n.probe_net(regions["tap"], point)
    return net.name if net is not None else None


def check(cell, gds_path):
    result = Result("rings", cell.name)
    layout, top = read_layout(gds_path, cell.name)
    dbu = layout.dbu
    supply = cell.isolation.supply

    if cell.isolation.deep_nwell:
        result.fail("the deep n-well part of the ring check is not built yet, so an isolated cell "
                    "cannot pass")

    # p-taps of the cell's own shapes on the substrate; the wells of every
    # subcell count too, since a p-tap in any n-well or deep n-well is no
    # substrate tap. The n-tap ring of a pfet array carries nsdm and is no p-tap.
    ptap = own(layout, top, "tap") & own(layout, top, "psdm")
    ptap -= flat(layout, top, "dnwell") + flat(layout, top, "nwell")

    # shapes that touch only at a corner are not joined
    ptap = ptap.merged(True, 0)
    narrow = ptap.width_check(round(kit.rule("difftap.1") / dbu))
    for edge_pair in narrow.each():
        box = edge_pair.bbox()
        result.fail(f"p-tap ring narrower than {kit.rule('difftap.1')} um at "
                    f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) um")
    if narrow.count():
        return result
    pieces = list(ptap.each())
    if not pieces:
        result.fail("no p-tap ring in the cell's own shapes")
        return result
    if len(pieces) > 1:
        for piece in pieces:
            box = piece.bbox()
            result.fail(f"p-tap piece at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) um: "
                        f"the ring is in {len(pieces)} pieces, not one closed loop")
        return result
    ring = pieces[0]
    if ring.holes() != 1:
        box = ring.bbox()
        where = f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) um"
        if ring.holes() == 0:
            result.fail(f"the p-tap ring at {where} is open: it encloses nothing")
        else:
            result.fail(f"the p-tap ring at {where} has {ring.holes()} holes; one closed loop "
                        f"is required")
        return result
    hole = kdb.Polygon(list(ring.each_point_hole(0)))
    inside = kdb.Region(hole)

    # every device of the hierarchy and every subcell box lies in the hole
    for kind, body in devices(layout, top):
        if not kdb.Region(body).inside(inside).count():
            box = body.bbox()
            result.fail(f"{kind} at ({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f}) um "
                        f"is outside the ring")
    for instance in top.each_inst():
        box = instance.bbox()

        # an empty subcell has no box, a text-only one a point
        if box.empty():
            continue
        if box.area() == 0:
            if hole.inside(box.center()):
                continue
        elif kdb.Region(box).inside(inside).count():
            continue
        result.fail(f"subcell {instance.cell.name} at ({box.left * dbu:.3f}, "
                    f"{box.bottom * dbu:.3f}) um is outside the ring")

    # contacts along the whole loop: an uncontacted stretch that spans the
    # ring from its hole to its hull is a gap
    contacts = own(layout, top, "licon") & kdb.Region(ring)
    reach = round(MAX_CONTACT_GAP / 2 / dbu)
    bare = kdb.Region(ring) - contacts.sized(reach)
    hull_edges = kdb.Region(kdb.Polygon(list(ring.each_point_hull()))).edges()
    hole_edges = inside.edges()
    for piece in bare.each():
        region = kdb.Region(piece)
        if region.interacting(hull_edges).count() and region.interacting(hole_edges).count():
            box = piece.bbox()
            result.fail(f"ring without contacts from ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) "
                        f"to ({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")
    result.notes.append(f"{contacts.count()} contacts on the ring")

    # the ring is on the supply
    first = kdb.Point(*_inner_point(ring))
    name = ring_net(layout, top, first)
    if name != supply:
        result.fail(f"the ring is on net {name or 'without a name'}, not on {supply}")
    return result


def _inner_point(polygon):
    """A point inside the ring's body, not on its hole."""
    region = kdb.Region(polygon)
    for piece in region.decompose_trapezoids_to_region().each():
        box = piece.bbox()
        point = box.center()
        if polygon.inside(point):
            return point.x, point.y
    raise ValueError("ring has no interior point")
