# ============================================================================
#  block.py    Block descriptions of cell instances and their netlist
# ============================================================================

import pathlib
import re
import runpy
from dataclasses import dataclass, field

from todas import netlist
from todas.cell import Cell, DescriptionError, Isolation
from todas.cell import load as load_cell

ROOT  = pathlib.Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"

# block and instance names end up in SPICE, GDS and file names
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


@dataclass
class Instance:
    name: str
    cell: object
    row: int
    nets: dict


@dataclass
class DeepNwell:
    instances: list
    well: str


# ----------------------------------------------------------------------------
#  Block
# ----------------------------------------------------------------------------

@dataclass
class Block:
    name: str
    pins: list
    isolation: Isolation = field(default_factory=Isolation)
    instances: list = field(default_factory=list)
    deep_nwells: list = field(default_factory=list)
    source: str = ""

    def instance(self, name, cell, row, **nets):
        """Add an instance of a cell or block and return it.

        cell is a Cell (from cell() or todas.cell.load) or a Block (from
        block() or load). row is the floorplan row that holds the instance,
        0 at the bottom, and instances of one row are placed left to right
        in the order they are added. nets give every pin of the cell its
        block net and name no other pin. A net that is no block pin needs
        two instance pins or more. Every block pin must be reached by an
        instance pin, except the substrate pin (isolation.supply) and the
        well net of a deep n-well region, which the block's own rings reach.
        """
        self.instances.append(Instance(name, cell, row, dict(nets)))
        return self.instances[-1]

    def deep_nwell(self, instances, well="VDD"):
        """Record a deep n-well region round the named instances and return it.

        well is the block pin that the region's n-tap loop is tied to. An
        instance sits in one region at most.
        """
        self.deep_nwells.append(DeepNwell(list(instances), well))
        return self.deep_nwells[-1]

    def fail(self, field_name, message):
        raise DescriptionError(self.name, field_name, message)

    # ------------------------------------------------------------------------
    #  Validation
    # ------------------------------------------------------------------------

    def validate(self):
        """Raise DescriptionError on the first problem; return self."""
        self._check_name()
        self._check_pins()
        if not self.instances:
            self.fail("instances", "the block holds no instance")
        names = set()
        for instance in self.instances:
            self._check_instance(instance)
            if instance.name in names:
                self.fail(f"instance {instance.name}", "defined twice")
            names.add(instance.name)
        self._check_loops([self])
        for instance in self.instances:
            instance.cell.validate()
        for instance in self.instances:
            self._check_instance_nets(instance)
        self._check_nets()
        for index, region in enumerate(self.deep_nwells):
            self._check_deep_nwell(index, region)
        subcircuits(self)
        return self

    def _check_name(self):
        if not isinstance(self.name, str) or not NAME.fullmatch(self.name):
            self.fail("name", f"{self.name!r} is not a block name (a letter, then letters, "
                              "digits or underscores)")
        if not isinstance(self.isolation, Isolation):
            self.fail("isolation", f"{self.isolation!r} is not an Isolation")

    def _check_pins(self):
        if not isinstance(self.pins, (list, tuple)) or not self.pins:
            self.fail("pins", "a block needs a list of one pin or more")
        for pin in self.pins:
            if not is_net(pin):
                self.fail("pins", f"{pin!r} is not a net name")
        for pin in self.pins:
            if self.pins.count(pin) > 1:
                self.fail("pins", f"pin {pin} is listed twice")
        if self.isolation.supply not in self.pins:
            self.fail("isolation.supply", f"unknown pin '{self.isolation.supply}'")
        if self.isolation.deep_nwell and self.isolation.well not in self.pins:
            self.fail("isolation.well", f"unknown pin '{self.isolation.well}'")
        if self.isolation.wells:
            self.fail("isolation.wells", "a block has no device groups; name its deep n-well "
                                         "regions with deep_nwell()")

    def _check_instance(self, instance):
        where = f"instance {instance.name}"
        if not isinstance(instance.name, str) or not NAME.fullmatch(instance.name):
            self.fail(where, f"{instance.name!r} is not an instance name (a letter, then "
                             "letters, digits or underscores)")
        if not isinstance(instance.cell, (Cell, Block)):
            self.fail(f"{where}.cell", f"{short(instance.cell)} is not a Cell or a Block "
                                       "(load it with cell() or block())")
        row = instance.row
        if not isinstance(row, int) or isinstance(row, bool) or row < 0:
            self.fail(f"{where}.row", f"{short(row)} is not a row number (a whole number from 0)")

    def _check_loops(self, path):
        """Refuse a block that holds itself, directly or through sub-blocks."""
        for instance in path[-1].instances:
            inner = instance.cell
            if not isinstance(inner, Block):
                continue
            if any(inner is outer for outer in path):
                chain = " in ".join(block.name for block in reversed(path + [inner]))
                self.fail(f"instance {trail(path, instance)}", f"holds the block itself ({chain})")
            self._check_loops(path + [inner])

    def _check_instance_nets(self, instance):
        where = f"instance {instance.name}"
        cell = instance.cell
        for pin, net in instance.nets.items():
            if pin not in cell.pins:
                self.fail(f"{where}.{pin}", f"{cell.name} has no pin {pin} "
                                            f"(its pins are {', '.join(cell.pins)})")
            if not is_net(net):
                self.fail(f"{where}.{pin}", f"{net!r} is not a net name")
        for pin in cell.pins:
            if pin not in instance.nets:
                self.fail(f"{where}.{pin}", f"pin {pin} of {cell.name} is left unconnected")

    def _check_nets(self):
        reach = {}
        for instance in self.instances:
            for pin, net in instance.nets.items():
                reach.setdefault(net, []).append(f"{instance.name}.{pin}")
        wells = {region.well for region in self.deep_nwells}
        for pin in self.pins:
            if pin not in reach and pin != self.isolation.supply and pin not in wells:
                self.fail(f"pin {pin}", "dangling: no instance pin reaches it")
        for net, ends in reach.items():
            if net not in self.pins and len(ends) < 2:
                self.fail(f"net {net}", f"dangling: only {ends[0]} reaches it and it is no pin")

    def _check_deep_nwell(self, index, region):
        where = f"deep_nwell[{index}]"
        if not isinstance(region.instances, list) or not region.instances:
            self.fail(where, "a deep n-well region needs one instance or more")
        names = [instance.name for instance in self.instances]
        for name in region.instances:
            if name not in names:
                self.fail(where, f"unknown instance '{name}'")
        earlier = [name for other in self.deep_nwells[:index] for name in other.instances]
        for name in region.instances:
            if region.instances.count(name) > 1 or name in earlier:
                self.fail(where, f"instance {name} is in two deep n-well regions")
        if region.well not in self.pins:
            self.fail(f"{where}.well", f"well net '{region.well}' is not a pin of the block")
        if region.well == self.isolation.supply:
            self.fail(f"{where}.well", f"a deep n-well cannot be tied to the substrate pin "
                                       f"'{region.well}'")


def short(value):
    text = " ".join(repr(value).split())
    return text if len(text) <= 60 else f"{text[:57]}..."


def is_net(net):
    return isinstance(net, str) and bool(net) and not any(char.isspace() for char in net)


def trail(path, instance):
    """Instance path from the top block down to the instance that closes a loop."""
    names = []
    for outer, inner in zip(path, path[1:]):
        names.append(next(each.name for each in outer.instances if each.cell is inner))
    return ".".join(names + [instance.name])


# ----------------------------------------------------------------------------
#  Netlist
# ----------------------------------------------------------------------------

def subcircuits(block):
    """Cells and sub-blocks of a validated block, each once, in dependency order.

    Cells come first in the order they are met, then the sub-blocks, every
    one after the blocks it holds, and the block itself last. Two different
    descriptions of one subcircuit name are refused.
    """
    cells, blocks, seen = [], [], {}

    def visit(inner):
        for instance in inner.instances:
            held = instance.cell
            if held.name in seen:
                if not same(seen[held.name], held):
                    block.fail(f"instance {instance.name}.cell",
                               f"two different descriptions are named {held.name}")
                continue
            seen[held.name] = held
            if isinstance(held, Block):
                visit(held)
                blocks.append(held)
            else:
                cells.append(held)

    seen[block.name] = block
    visit(block)
    return cells, blocks + [block]


def same(first, second):
    if first is second:
        return True
    if type(first) is not type(second):
        return False
    if isinstance(first, Cell):
        return (first.name, first.pins, first.isolation, first.groups, first.matches,
                first.device_rows) == (second.name, second.pins, second.isolation,
                                       second.groups, second.matches, second.device_rows)
    return (own_lines(first) == own_lines(second)
            and all(same(one.cell, other.cell) for one, other in zip(first.instances, second.instances)))


def own_lines(block):
    """The block's own subcircuit, one X line an instance."""
    out = [f".subckt {block.name} {' '.join(block.pins)}"]
    for instance in block.instances:
        nets = [instance.nets[pin] for pin in instance.cell.pins]
        out.append(f"X{instance.name} {' '.join(nets)} {instance.cell.name}")
    out.append(f".ends {block.name}")
    return out


def netlist_lines(block):
    """Every subcircuit that the block needs, one blank line between them."""
    cells, blocks = subcircuits(block.validate())
    out = []
    for cell in cells:
        out += netlist.lines(cell) + [""]
    for inner in blocks:
        out += own_lines(inner) + [""]
    return out[:-1]


def write(block, path, generator):
    body = netlist_lines(block)
    cells, blocks = subcircuits(block)
    held = ", ".join(each.name for each in cells + blocks[:-1])
    text = [f"* Generated by {generator}; edit the description, not this file.",
            f"* {block.name} holds {len(block.instances)} instances and needs {held}",
            ""]
    with open(path, "w") as handle:
        handle.write("\n".join(text + body) + "\n")


# ----------------------------------------------------------------------------
#  Loading description files
# ----------------------------------------------------------------------------

_cells   = {}
_blocks  = {}
_loading = []


def cell(name, folder=CELLS):
    """The validated CELL of folder/NAME.py, loaded once."""
    path = (pathlib.Path(folder) / f"{name}.py").resolve()
    if path not in _cells:
        _cells[path] = load_cell(path)
    return _cells[path]


def block(name, folder=CELLS):
    """The validated BLOCK of folder/NAME.py, loaded once."""
    path = (pathlib.Path(folder) / f"{name}.py").resolve()
    if path not in _blocks:
        _blocks[path] = load(path)
    return _blocks[path]


def load(path):
    """Run a description file and return its validated BLOCK."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DescriptionError(str(path), "file", "no such description file")

    # a file that loads itself through block() would recurse without end
    key = path.resolve()
    if key in _loading:
        chain = " in ".join(held.stem for held in reversed(_loading[_loading.index(key):] + [key]))
        raise DescriptionError(str(path), "file", f"the block holds an instance of itself ({chain})")
    _loading.append(key)
    try:
        namespace = runpy.run_path(str(path))
    except SyntaxError as error:
        raise DescriptionError(str(path), "file", f"line {error.lineno}: {error.msg}") from None
    except DescriptionError:
        raise
    # a description that calls sys.exit must not end a build with its status
    except (Exception, SystemExit) as error:
        raise DescriptionError(str(path), "file", f"loading it raised {type(error).__name__}: "
                                                  f"{error}") from None
    finally:
        _loading.pop()

    if "BLOCK" not in namespace:
        raise DescriptionError(str(path), "BLOCK", "the description defines no BLOCK")
    found = namespace["BLOCK"]
    if not isinstance(found, Block):
        raise DescriptionError(str(path), "BLOCK", f"{short(found)} is not a Block")
    found.source = str(path)
    return found.validate()
