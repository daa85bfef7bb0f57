# ============================================================================
#  tile.py    Cell description to GDS on klayout.db
# ============================================================================

import klayout.db as kdb

from todas import kit, place, primitives
from todas.devices import DBU, box, layer, rect, snap, via1
from todas.kit import rule
from todas.cell import Cap, DescriptionError, Res
from todas.primitives import Drawn, device_rows, mim_array, resistor_array


def build(cell):
    """Draw a validated cell; return the layout and its top cell."""
    layout = kdb.Layout()
    layout.dbu = DBU
    top = layout.create_cell(cell.name)
    if cell.device_rows:
        drawn, wells, inner, clearance, pins = rows(layout, top, cell)
    else:
        drawn, wells, inner, clearance, pins = array(layout, top, cell)
    primitives.check_well_spacing(cell.name, wells)

    # substrate guard ring
    if cell.isolation.guard_ring:
        loop = primitives.guard_ring(layout, top, inner, clearance)
        pins[cell.isolation.supply] = loop.pins
        tie(layout, top, drawn, cell.isolation.supply, loop.centres)
        outer = loop.outer
    else:
        outer = inner

    # signal pins reach the left edge of the cell
    for net, shapes in drawn.pins.items():
        pins[net] = []
        for name, _, y0, x1, y1 in shapes:
            rect(layout, top, name, outer[0], y0, x1, y1)
            pins[net].append((name, outer[0], y0, x1, y1))

    label_pins(layout, top, pins)
    top.transform(kdb.Trans(-round(outer[0] / DBU), -round(outer[1] / DBU)))
    return layout, top


def array(layout, top, cell):
    """One matched array, in its n-well if it is of pfets."""
    kinds = [type(cell.groups[match.groups[0]].unit) for match in cell.matches]
    if sorted(kind.__name__ for kind in kinds) == ["Cap", "Res"]:
        return stack(layout, top, cell, cell.matches[kinds.index(Res)], cell.matches[kinds.index(Cap)])
    arrays = []
    for index, match in enumerate(cell.matches):
        prefix = f"{cell.name}_a{index}"
        unit = cell.groups[match.groups[0]].unit
        if isinstance(unit, Res):
            arrays.append(resistor_array.resistor_array(layout, top, cell, match, prefix)[0])
        elif isinstance(unit, Cap):
            arrays.append(mim_array.mim_array(layout, top, cell, match, prefix)[0])
        else:
            arrays.append(primitives.mirror_array(layout, top, cell, match, prefix)[0])
    if len(arrays) != 1:
        raise NotImplementedError(f"{cell.name}: the tiler places exactly one array a cell for now")
    drawn = arrays[0]
    pins = {}

    # n-well of a pfet array, tied by its n-tap ring
    wells = []
    inner, clearance = drawn.box, primitives.RING_CLEARANCE
    well = cell.well_of(cell.matches[0])
    if well:
        well_box, loop = primitives.nwell(layout, top, drawn.box)
        wells.append((well_box, well))
        pins[well] = loop.pins
        tie(layout, top, drawn, well, loop.centres)
        inner, clearance = well_box, rule("difftap.11")
    return drawn, wells, inner, clearance, pins


# ----------------------------------------------------------------------------
#  MiM array stacked over a resistor array
# ----------------------------------------------------------------------------

def stack(layout, top, cell, resistor_match, cap_match):
    """A resistor array with a MiM array over it, the MiM's rail sheet between.

    The MiM array is drawn in a subcell with every connection on its left,
    and turned a quarter clockwise so that this margin lies above the
    resistor array's highest met2. Its top-plate pin then runs left and
    drops on met3 to the resistor array's pin of the same net, outside both
    arrays. Only the resistor array's pins reach the cell's edge.
    """
    drawn, _ = resistor_array.resistor_array(layout, top, cell, resistor_match, f"{cell.name}_a0")
    urpm = own_box(layout, top, "urpm")
    ceiling = own_box(layout, top, "met2")[3]

    # MiM array in its own frame
    mim = layout.create_cell(f"{cell.name}_mim")
    plates, grid = mim_array.mim_array(layout, mim, cell, cap_match, f"{cell.name}_a1",
                                       outer_ties=False)
    unit = cell.groups[cap_match.groups[0]].unit
    height = (grid.rows - 1) * grid.pitch_y + unit.l
    margin = own_box(layout, mim, "met2")[2]

    # quarter turn, centred over the urpm, its met2 clear of the resistors'
    dx = snap((urpm[0] + urpm[2] - height) / 2)
    dy = snap(ceiling + rule("m2.2") + margin)
    turn = kdb.Trans(kdb.Trans.R270, round(dx / DBU), round(dy / DBU))
    top.insert(kdb.CellInstArray(mim.cell_index(), turn))

    def placed(x, y):
        return snap(y + dx), snap(dy - x)

    x0, y0, x1, y1 = plates.box
    corners = [placed(x0, y0), placed(x1, y1)]
    ties = {net: list(points) for net, points in drawn.ties.items()}
    for net, points in plates.ties.items():
        ties.setdefault(net, []).extend(placed(x, y) for x, y in points)

    # top-plate pins down to the resistor pins of their nets
    reach, half = mim_array.VIA2_REACH, mim_array.TRACK / 2
    drop = snap(drawn.box[0] - rule("m3.2") - reach)
    for net, shapes in plates.pins.items():
        if net not in drawn.pins:
            raise DescriptionError(cell.name, "matches",
                                   f"the top-plate net {net} reaches no resistor group; a MiM array "
                                   f"drawn over a resistor array brings its pins out through the "
                                   f"resistor pins")
        _, _, pin_y0, pin_x1, pin_y1 = shapes[0]
        end, y = placed(pin_x1 - half, (pin_y0 + pin_y1) / 2)
        _, _, low, _, high = drawn.pins[net][0]
        target = snap((low + high) / 2)
        rect(layout, top, "met2", drop - reach, y - half, end + half, y + half)
        mim_array.tie_via(layout, top, drop, y)
        mim_array.via2(layout, top, drop, target)
        rect(layout, top, "met3", drop - reach, target - reach, drop + reach, y + reach)
        corners.append((drop - reach - rule("via2.5"), y + reach))

    xs = [x for x, _ in corners] + [drawn.box[0], drawn.box[2]]
    ys = [y for _, y in corners] + [drawn.box[1], drawn.box[3]]
    joined = Drawn((min(xs), min(ys), max(xs), max(ys)), drawn.pins, ties)
    return joined, [], joined.box, primitives.RING_CLEARANCE, {}


def own_box(layout, cell, name):
    found = cell.bbox_per_layer(layout.layer(*kit.LAYERS[name]))
    if found.empty():
        raise ValueError(f"{cell.name}: nothing on {name}")
    return found.left * DBU, found.bottom * DBU, found.right * DBU, found.top * DBU


def rows(layout, top, cell):
    """Device rows with their tap rows and wells."""
    drawn, wells = device_rows.device_rows(layout, top, cell, f"{cell.name}_r")
    return drawn, wells, drawn.box, device_rows.CLEARANCE, {}


def tie(layout, top, array, net, centres):
    """Run the array's track ends of a net out to a ring's met1 on either side."""
    for x, y in array.ties.get(net, []):
        side = centres[0] if x < (array.box[0] + array.box[2]) / 2 else centres[1]
        x0, x1 = sorted((x, side))
        rect(layout, top, "met2", x0 - 0.16, y - 0.15, x1 + 0.16, y + 0.15)
        via1(layout, top, side, y)


def label_pins(layout, top, pins):
    """A pin shape and a text label for every pin, on its metal."""
    for net, shapes in pins.items():
        for index, (name, x0, y0, x1, y1) in enumerate(shapes):
            top.shapes(layer(layout, f"{name}.pin")).insert(box(x0, y0, x1, y1))
            if index == 0:
                text = kdb.Text(net, kdb.Trans(round((x0 + x1) / 2 / DBU), round((y0 + y1) / 2 / DBU)))
                top.shapes(layer(layout, f"{name}.lbl")).insert(text)


def save_options():
    # no timestamps, so a rebuilt GDS is byte for byte the same
    options = kdb.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    return options


def write(cell, path):
    layout, top = build(cell)
    layout.write(str(path), save_options())
    return layout, top


def area_um2(layout, top):
    bbox = top.dbbox()
    return bbox.width() * bbox.height()


def gate_share(cell, layout, top):
    """Gate area of the matched units, and of all units with the dummies, over the cell's box.

    Gate areas are W L of the described units. The drawn gates (diff under
    poly) must add up to exactly the described ones, so a layout of another
    cell or a damaged one is refused rather than measured.
    """
    if layout is None or top is None:
        raise ValueError(f"{cell.name}: no layout to measure")
    if top.name != cell.name:
        raise ValueError(f"{cell.name}: the layout's cell is {top.name}")
    if not cell.matches:
        raise ValueError(f"{cell.name}: the description has no matched array")
    bbox = top.bbox()
    if bbox.empty() or bbox.area() == 0:
        raise ValueError(f"{cell.name}: the layout is empty")

    # described gates, counted in database units
    active = every = 0
    for match in cell.matches:
        unit = cell.groups[match.groups[0]].unit
        gate = round(unit.w / layout.dbu) * round(unit.l / layout.dbu)
        slots = place.array(cell, match)
        active += gate * sum(1 for slot in slots if slot.group)
        every += gate * len(slots)

    def flat(name):
        return kdb.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS[name])))

    drawn = (flat("diff") & flat("poly")).area()
    if drawn != every:
        raise ValueError(f"{cell.name}: the drawn gates cover {drawn * layout.dbu ** 2:.6f} um2, "
                         f"the described units {every * layout.dbu ** 2:.6f} um2")
    return active / bbox.area(), every / bbox.area()
