# ============================================================================
#  resistors.py    Res_xhigh_po segments and their chains, from GDS
# ============================================================================

from dataclasses import dataclass

import klayout.db as kdb

from todas import kit
from todas.cell import Res
from todas.checks import TwoTerminal, flat_netlister
from todas.checks.devices import _centroid


@dataclass(eq=False)
class Segment(TwoTerminal):
    x: float           # body centroid (um)
    y: float
    area: float        # body area (um2)
    a: str             # net of the head nearer the origin
    b: str             # net of the other head

    KIND = "res"

    def ends(self):
        return self.a, self.b

    def other(self, net):
        return self.b if net == self.a else self.a


def bodies(polygons):
    """Res_xhigh_po bodies, given a function from a layer name to its region."""
    body = polygons("poly") & polygons("polyres") & polygons("urpm") & polygons("psdm")
    return (body & polygons("npc")) - polygons("rpm")


def segments(layout, top):
    """Every res_xhigh_po body of the flattened cell with the nets of its heads.

    A body is poly under the resistor-body marker, urpm, psdm and npc, and
    not under rpm. The poly beyond it is its heads, which reach li1 through
    their slot licons. Nets take their names from text labels on li1 to
    met5; an unlabelled net keeps KLayout's '$n' name. A body without
    exactly two heads gets an open net of its own at each end.
    """
    flat, cell, l2n = flat_netlister(layout, top)
    made = {}

    # each layer is made once, as the extractor refuses a name twice
    def polygons(name):
        if name not in made:
            made[name] = l2n.make_polygon_layer(flat.layer(*kit.LAYERS[name]), name)
        return made[name]

    body = bodies(polygons)
    heads = polygons("poly") - polygons("polyres")
    l2n.register(body, "body")
    l2n.register(heads, "heads")
    metals = {name: polygons(name) for name in kit.STACK}

    # A via3 on a capm joins met4 to that MiM top plate, not to the met3
    # under it, so a MiM array drawn over the segments keeps its plates apart.
    capm = polygons("capm")
    on_capm = metals["via3"] & capm
    l2n.register(on_capm, "via3_capm")
    metals["via3"] = metals["via3"] - capm
    l2n.register(metals["via3"], "via3_met3")

    # connectivity through the heads only, so a body parts its two nets
    for region in [heads, capm] + list(metals.values()):
        l2n.connect(region)
    l2n.connect(heads, metals["licon"])
    for lower, upper in zip(kit.STACK, kit.STACK[1:]):
        l2n.connect(metals[lower], metals[upper])
    l2n.connect(metals["met4"], on_capm)
    l2n.connect(on_capm, capm)
    for name in kit.METALS:
        text = l2n.make_text_layer(flat.layer(*kit.LAYERS[f"{name}.lbl"]), f"{name}.lbl")
        l2n.connect(metals[name], text)
    l2n.extract_netlist()

    dbu = flat.dbu
    found = []
    for index, piece in enumerate(body.merged().each()):
        ends = []
        for head in heads.interacting(kdb.Region(piece)).each():
            net = l2n.probe_net(heads, kdb.Point(*_inside(head)))
            centre = head.bbox().center()
            ends.append(((centre.y, centre.x), net.expanded_name() if net else f"(open {index})"))
        ends.sort()
        if len(ends) == 2:
            a, b = ends[0][1], ends[1][1]
        else:
            a, b = f"(open {index}a)", f"(open {index}b)"
        x, y = _centroid(piece)
        found.append(Segment(x * dbu, y * dbu, piece.area() * dbu * dbu, a, b))
    return found


def _inside(polygon):
    """A point inside a polygon, away from its edges where it can be."""
    centre = polygon.bbox().center()
    if polygon.inside(centre):
        return centre.x, centre.y
    for piece in kdb.Region(polygon).decompose_trapezoids_to_region().each():
        point = piece.bbox().center()
        if polygon.inside(point):
            return point.x, point.y
    return centre.x, centre.y


# ----------------------------------------------------------------------------
#  Chains
# ----------------------------------------------------------------------------

def walk(first, start, finish, ends, stops):
    """Segments from start to finish through nets of two ends each.

    An internal net may carry a label, as the tap of a divider does. Returns
    None where the chain forks, breaks or loops, or reaches a net of stops
    before its finish.
    """
    path, net = [first], first.other(start)
    while net != finish:
        if net in stops or len(ends.get(net, [])) != 2:
            return None
        following = [segment for segment in ends[net] if segment is not path[-1]]
        if len(following) != 1 or any(following[0] is segment for segment in path):
            return None
        path.append(following[0])
        net = following[0].other(net)
    return path


def assign(cell, match, found):
    """Members by group and the dummies.

    A dummy has both heads on the substrate supply. A group's segments are
    the chain that runs from its p net to its n net, walked from the end
    that is not the supply. The chain may pass through a labelled net but
    never through a pin of the cell or an end of a resistor group.
    """
    supply = cell.isolation.supply
    dummies = [segment for segment in found if segment.a == segment.b == supply]
    ends = {}
    for segment in found:
        if segment.a == segment.b:
            continue
        for net in (segment.a, segment.b):
            ends.setdefault(net, []).append(segment)

    # pins and the ends of every resistor chain of the cell
    terminals = set(cell.pins) | {supply}
    for group in cell.groups.values():
        if isinstance(group.unit, Res):
            terminals.update(group.nets[terminal] for terminal in kit.RES_TERMINALS)

    seen = {}
    members = {name: [] for name in match.groups}
    for name in match.groups:
        nets = cell.groups[name].nets
        key = frozenset((nets["p"], nets["n"]))
        if key in seen:
            raise ValueError(f"groups {seen[key]} and {name} join the same nets, so their "
                             "segments cannot be told apart")
        seen[key] = name
        start, finish = (nets["n"], nets["p"]) if nets["p"] == supply else (nets["p"], nets["n"])
        for first in ends.get(start, []):
            path = walk(first, start, finish, ends, terminals - {finish})
            if path:
                members[name] += path
    return members, dummies


def extract(cell, match, layout, top):
    """Members by group, dummies and every unit of one passive array.

    Units are res_xhigh_po segments, weighed by body area.
    """
    found = segments(layout, top)
    members, dummies = assign(cell, match, found)
    return members, dummies, found
