# ============================================================================
#  tile.py    Cell description to GDS on klayout.db
# ============================================================================

import klayout.db as kdb

from todas import primitives
from todas.devices import DBU, box, layer, rect, via1


def build(cell):
    """Draw a validated cell; return the layout and its top cell."""
    layout = kdb.Layout()
    layout.dbu = DBU
    top = layout.create_cell(cell.name)

    drawn = []
    for index, match in enumerate(cell.matches):
        prefix = f"{cell.name}_a{index}"
        drawn.append(primitives.mirror_array(layout, top, cell, match, prefix)[0])
    if len(drawn) != 1:
        raise NotImplementedError(f"{cell.name}: the tiler places exactly one array a cell for now")
    array = drawn[0]

    pins = {}
    if cell.isolation.guard_ring:
        outer, ring_pins, ring_x = primitives.guard_ring(layout, top, array.box)
        pins[cell.isolation.supply] = ring_pins
        for x, y in array.ties.get(cell.isolation.supply, []):
            side = ring_x[0] if x < (array.box[0] + array.box[2]) / 2 else ring_x[1]
            x0, x1 = sorted((x, side))
            rect(layout, top, "met2", x0 - 0.16, y - 0.15, x1 + 0.16, y + 0.15)
            via1(layout, top, side, y)
    else:
        outer = array.box

    # signal pins reach the left edge of the cell
    for net, shapes in array.pins.items():
        pins[net] = []
        for name, _, y0, x1, y1 in shapes:
            rect(layout, top, name, outer[0], y0, x1, y1)
            pins[net].append((name, outer[0], y0, x1, y1))

    label_pins(layout, top, pins)
    top.transform(kdb.Trans(-round(outer[0] / DBU), -round(outer[1] / DBU)))
    return layout, top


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
