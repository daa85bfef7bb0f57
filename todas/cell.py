# ============================================================================
#  cell.py    Cell description classes and their validation
# ============================================================================

import pathlib
import re
from dataclasses import dataclass, field

from todas import kit


class DescriptionError(ValueError):
    """A cell description that the compiler refuses."""

    def __init__(self, cell, field_name, message):
        self.cell = cell
        self.field = field_name
        self.message = message
        super().__init__(f"{cell}: {field_name}: {message}")


# ----------------------------------------------------------------------------
#  Devices
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Unit:
    """A drawn unit: the kit device, its width and its length (um)."""
    device: str
    w: float
    l: float

    @property
    def model(self):
        return kit.DEVICES[self.device]


@dataclass(frozen=True)
class Mos(Unit):

    def problems(self):
        found = []
        if self.device not in kit.DEVICES:
            allowed = ", ".join(sorted(kit.DEVICES))
            found.append(("device", f"'{self.device}' is not an allowed device ({allowed})"))
            return found
        if self.device not in ("nfet_01v8", "pfet_01v8"):
            found.append(("device", f"'{self.device}' is not a MOS device"))
        return found + size_problems(self, kit.MOS_MIN)


def size_problems(unit, least):
    found = []
    for name in ("w", "l"):
        value = getattr(unit, name)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            found.append((name, f"{value!r} is not a number"))
        elif value <= 0:
            found.append((name, f"{value} um is not a positive size"))
        elif not kit.on_grid(value):
            found.append((name, f"{value} um is off the {kit.GRID * 1000:.0f} nm grid"))
        elif value < least[name]:
            found.append((name, f"{value} um is below the kit's {least[name]} um"))
    return found


@dataclass(frozen=True)
class Res(Unit):
    """One res_xhigh_po segment: body width w and body length l."""

    @property
    def model(self):
        # the kit names each modelled width (sky130_fd_pr__res_xhigh_po_0p69),
        # and extraction reports that name, so LVS compares like with like
        return f"{kit.DEVICES[self.device]}_{self.w:.2f}".replace(".", "p")

    def problems(self):
        if self.device != "res_xhigh_po":
            return [("device", f"'{self.device}' is not a resistor that the tiler draws (res_xhigh_po)")]
        found = size_problems(self, {"w": min(kit.RES_WIDTHS), "l": kit.RES_MIN_L})
        if not found and self.w not in kit.RES_WIDTHS:
            widths = ", ".join(f"{width:g}" for width in kit.RES_WIDTHS)
            found.append(("w", f"{self.w} um is not a width the kit models ({widths})"))
        return found


@dataclass(frozen=True)
class Cap(Unit):
    """One cap_mim_m3_1 unit of w by l."""

    def problems(self):
        if self.device != "cap_mim_m3_1":
            return [("device", f"'{self.device}' is not a capacitor that the tiler draws (cap_mim_m3_1)")]
        found = size_problems(self, {"w": kit.CAP_MIN, "l": kit.CAP_MIN})
        for name in ("w", "l"):
            if not found and getattr(self, name) > kit.CAP_MAX:
                found.append((name, f"{getattr(self, name)} um is above the {kit.CAP_MAX} um unit side"))
        if not found and max(self.w, self.l) > kit.rule("capm.6") * min(self.w, self.l):
            found.append(("l", f"{self.w} by {self.l} um is longer than capm.6 allows "
                               f"({kit.rule('capm.6'):g} to 1)"))
        return found


def terminals(unit):
    """Terminal names of a group of this unit."""
    if isinstance(unit, Res):
        return kit.RES_TERMINALS
    if isinstance(unit, Cap):
        return kit.CAP_TERMINALS
    return kit.MOS_TERMINALS


@dataclass(frozen=True)
class Isolation:
    guard_ring: bool = True
    deep_nwell: bool = False
    supply: str = "VSS"
    well: str = "VDD"                                       # net of the deep n-well
    wells: dict = field(default_factory=dict, hash=False)   # pfet group -> n-well net


@dataclass
class Group:
    name: str
    unit: Mos
    count: int
    nets: dict


@dataclass
class Match:
    groups: list
    pattern: str
    dummies: str
    rows: list = None
    legend: dict = None


PATTERNS = ("common_centroid", "interdigitated", "explicit")
DUMMIES  = ("ring",)

# cell and group names end up in GDS, SPICE, LEF and file names
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


# ----------------------------------------------------------------------------
#  Cell
# ----------------------------------------------------------------------------

@dataclass
class Cell:
    name: str
    pins: list
    isolation: Isolation = field(default_factory=Isolation)
    groups: dict = field(default_factory=dict)
    matches: list = field(default_factory=list)
    device_rows: list = field(default_factory=list)
    source: str = ""

    def group(self, name, unit, count, **nets):
        """Add a group of count identical units and return it.

        name is a letter followed by letters, digits or underscores, and is
        unique in the cell. A second group of one name is refused at once,
        every other problem when the cell is validated.

        unit is one of
            Mos("nfet_01v8" or "pfet_01v8", w, l)   units in parallel
            Res("res_xhigh_po", w, l)               segments in series
            Cap("cap_mim_m3_1", w, l)               units in parallel
        with w and l in um on the 5 nm grid. A Mos unit needs w of 0.42 um
        or more and l of 0.55 um or more (the tiler's unit, above the kit's
        0.15 um). A Res segment takes a modelled width (0.35, 0.69, 1.41, 2.85
        or 5.73 um) and l of 0.5 um or more. A Cap unit has sides from 1 to
        30 um, the longer at most 20 times the shorter (capm.6).

        count is a whole number of one or more.

        nets give every terminal of the unit its net, and name no other
        terminal: d, g, s and b for Mos, p and n for Res, top and bottom for
        Cap. An nfet body must be on the substrate pin (isolation.supply),
        and a pfet group must have its well net in isolation.wells, with its
        body on that net. The two ends of a passive group must be on
        different nets, and a passive group has no entry in isolation.wells.
        Every pin must be reached by a terminal, except the substrate pin,
        and a net that is no pin needs two terminals or more. Every group is
        placed by exactly one match or row.
        """
        if name in self.groups:
            raise DescriptionError(self.name, f"group {name}", "defined twice")
        self.groups[name] = Group(name, unit, count, dict(nets))
        return self.groups[name]

    def match(self, groups, pattern="common_centroid", dummies="ring", rows=None, legend=None):
        """Place groups in one matched array with its dummy ring and return it.

        groups lists the group names of the array, two or more, all of one
        unit (equal device, w and l) and of one n-well net. A single Cap
        group is also a match, so that it gets its dummy ring.

        pattern is one of
            common_centroid   the tiler searches a grid in which the
                              centroids of all groups lie within half a
                              pitch of each other on both axes; two
                              resistor groups of one even count go in
                              ABBA columns instead
            interdigitated    ABBA fingers, in rows of up to 16; takes two
                              groups of one even count
            explicit          the grid is drawn as rows gives it; the ring
                              then belongs in rows too

        dummies is "ring", a ring of dummy units around the array.

        rows (explicit only) lists the rows of the grid from the top, each a
        string or list of legend symbols, all of one length. Each group must
        appear exactly count times. Rows with any other pattern are refused.

        legend maps symbols to groups of this match, or to None for a
        dummy, for example {"A": "ref", "B": "out", "D": None}. The explicit
        pattern needs one. With any pattern, a one-character symbol of a
        group is the letter of that group in the map printed by the build.

        A cell holds one matched array, or a resistor array with a capacitor
        array drawn over it. Some refusals come only when the cell is built.
        Two groups or more of one unit each cannot be held within half a
        pitch. A capacitor array needs two rows or more. An inner row of it
        joins at most two top-plate nets and two bottom-plate nets (the
        dummies' rail counts), an outer row one of each. A capacitor array
        drawn over a resistor array needs every bottom plate on the
        substrate pin.
        """
        self.matches.append(Match(list(groups), pattern, dummies, rows, legend))
        return self.matches[-1]

    def row(self, groups):
        """Add a row of unmatched groups, drawn left to right, and return it.

        groups lists one MOS group or more, all of one device (nfet_01v8 or
        pfet_01v8) and, for pfets, of one well net. Every unit is its own
        device. The rows are stacked with nfet rows at the bottom and pfet
        rows above them by well net, with tap rows between them. A cell
        holds either device rows or matched arrays, not both. A unit whose
        diffusion reaches further from its nearest tap row than LU.2 or
        LU.3 allow (15 um) is refused when the cell is built.
        """
        self.device_rows.append(list(groups))
        return self.device_rows[-1]

    def well_of(self, match):
        """Net of the n-well that holds a matched array, None for an nfet array."""
        return self.isolation.wells.get(match.groups[0])

    def rail(self, match):
        """Net of an array's dummies and supply tracks."""
        return self.well_of(match) or self.isolation.supply

    # ------------------------------------------------------------------------
    #  Validation
    # ------------------------------------------------------------------------

    def validate(self):
        """Raise DescriptionError on the first problem; return self."""
        self._check_name()
        self._check_pins()
        for group in self.groups.values():
            self._check_group(group)
        self._check_wells()
        self._check_nets()
        for index, match in enumerate(self.matches):
            self._check_match(index, match)
        for index, row in enumerate(self.device_rows):
            self._check_row(index, row)
        placed = [name for match in self.matches for name in match.groups]
        placed += [name for row in self.device_rows for name in row]
        for name in self.groups:
            if placed.count(name) != 1:
                self.fail(f"group {name}", f"is placed {placed.count(name)} times; the tiler draws "
                                           "every group in exactly one matched array or device row")
        if self.matches and self.device_rows:
            self.fail("rows", "a cell holds one matched array or device rows, not both yet")
        if not self.matches and not self.device_rows:
            self.fail("matches", "the cell places nothing; it needs a matched array or device rows")
        kinds = sorted(type(self.groups[match.groups[0]].unit).__name__ for match in self.matches)
        if len(kinds) > 1 and kinds != ["Cap", "Res"]:
            self.fail("matches", f"the tiler draws one matched array a cell, or a resistor array "
                                 f"under a capacitor array, not arrays of {', '.join(kinds)}")
        return self

    def fail(self, field_name, message):
        raise DescriptionError(self.name, field_name, message)

    def _check_name(self):
        if not isinstance(self.name, str) or not NAME.fullmatch(self.name):
            self.fail("name", f"{self.name!r} is not a cell name (a letter, then letters, "
                              "digits or underscores)")
        if not isinstance(self.isolation, Isolation):
            self.fail("isolation", f"{self.isolation!r} is not an Isolation")
        if self.isolation.guard_ring is not True:
            self.fail("isolation.guard_ring", "every cell is drawn inside its own substrate "
                                              "guard ring; a cell without one is not drawn yet")

    def _check_pins(self):
        if not isinstance(self.pins, (list, tuple)) or not self.pins:
            self.fail("pins", "a cell needs a list of one pin or more")
        for pin in self.pins:
            if not isinstance(pin, str) or not pin or any(char.isspace() for char in pin):
                self.fail("pins", f"{pin!r} is not a net name")
        if len(set(self.pins)) != len(self.pins):
            self.fail("pins", "a pin is listed twice")
        for attribute in ("supply", "well"):
            net = getattr(self.isolation, attribute)
            if attribute == "well" and not self.isolation.deep_nwell:
                continue
            if net not in self.pins:
                self.fail(f"isolation.{attribute}", f"unknown pin '{net}'")
        wells = self.isolation.wells
        if not isinstance(wells, dict):
            self.fail("isolation.wells", f"{wells!r} is not a mapping of group names to well nets")
        for name, net in wells.items():
            if not isinstance(net, str) or not net:
                self.fail(f"isolation.wells.{name}", f"{net!r} is not a net name")
            if net not in self.pins:
                self.fail(f"isolation.wells.{name}", f"well net '{net}' is not a pin of the cell")
            if net == self.isolation.supply:
                self.fail(f"isolation.wells.{name}", f"an n-well cannot be tied to the substrate "
                                                     f"pin '{net}'")

    def _check_group(self, group):
        where = f"group {group.name}"
        if not isinstance(group.name, str) or not NAME.fullmatch(group.name):
            self.fail(where, f"{group.name!r} is not a group name (a letter, then letters, "
                             "digits or underscores)")
        if isinstance(group.unit, (Res, Cap)):
            return self._check_passive(group, where)
        if not isinstance(group.unit, Mos):
            self.fail(f"{where}.unit", f"{group.unit!r} is not a Mos, Res or Cap unit")
        for name, message in group.unit.problems():
            self.fail(f"{where}.unit.{name}", message)
        if group.unit.device not in kit.DRAWN:
            self.fail(f"{where}.unit.device", f"'{group.unit.device}' cannot be drawn yet")
        for name, least in kit.UNIT_MIN.items():
            if getattr(group.unit, name) < least:
                self.fail(f"{where}.unit.{name}", f"{getattr(group.unit, name)} um is below the "
                                                  f"{least} um that the tiler's unit needs")
        if not isinstance(group.count, int) or isinstance(group.count, bool) or group.count < 1:
            self.fail(f"{where}.count", f"{group.count!r} is not a positive whole count")
        for terminal in group.nets:
            if terminal not in kit.MOS_TERMINALS:
                self.fail(f"{where}.{terminal}", "unknown terminal (use d, g, s, b)")
        for terminal in kit.MOS_TERMINALS:
            net = group.nets.get(terminal)
            if not isinstance(net, str) or not net:
                self.fail(f"{where}.{terminal}", "terminal has no net")
            if any(char.isspace() for char in net):
                self.fail(f"{where}.{terminal}", f"'{net}' is not a net name")
        if group.unit.device in kit.NWELL:
            if group.name not in self.isolation.wells:
                self.fail(f"isolation.wells.{group.name}", f"no well net is named for the "
                                                           f"{group.unit.device} group {group.name}")
            well = self.isolation.wells[group.name]
            if group.nets["b"] != well:
                self.fail(f"{where}.b", f"a {group.unit.device} body must be on its well net '{well}'")
        elif group.nets["b"] != self.isolation.supply:
            self.fail(f"{where}.b", f"an nfet body must be on the substrate pin '{self.isolation.supply}'")

    def _check_passive(self, group, where):
        for name, message in group.unit.problems():
            self.fail(f"{where}.unit.{name}", message)
        if group.unit.device not in kit.DRAWN:
            self.fail(f"{where}.unit.device", f"'{group.unit.device}' cannot be drawn yet")
        if not isinstance(group.count, int) or isinstance(group.count, bool) or group.count < 1:
            self.fail(f"{where}.count", f"{group.count!r} is not a positive whole count")
        names = terminals(group.unit)
        for terminal in group.nets:
            if terminal not in names:
                self.fail(f"{where}.{terminal}", f"unknown terminal (use {', '.join(names)})")
        for terminal in names:
            net = group.nets.get(terminal)
            if not isinstance(net, str) or not net:
                self.fail(f"{where}.{terminal}", "terminal has no net")
            if any(char.isspace() for char in net):
                self.fail(f"{where}.{terminal}", f"'{net}' is not a net name")
        if group.nets[names[0]] == group.nets[names[1]]:
            self.fail(f"{where}.{names[1]}", f"both ends are on '{group.nets[names[0]]}'")
        if group.name in self.isolation.wells:
            self.fail(f"isolation.wells.{group.name}", "a passive group sits in no n-well")

    def _check_wells(self):
        for name in self.isolation.wells:
            where = f"isolation.wells.{name}"
            if name not in self.groups:
                self.fail(where, f"unknown group '{name}'")
            device = self.groups[name].unit.device
            if device not in kit.NWELL:
                self.fail(where, f"group {name} is of {device}, which sits in no n-well")

    def _check_nets(self):
        reach = {}
        for group in self.groups.values():
            for terminal, net in group.nets.items():
                reach.setdefault(net, set()).add((group.name, terminal))
        for pin in self.pins:
            if pin not in reach and pin != self.isolation.supply:
                self.fail(f"pin {pin}", "dangling: no device reaches it")
        for net, ends in reach.items():
            if net not in self.pins and len(ends) < 2:
                self.fail(f"net {net}", "dangling: only one terminal reaches it and it is no pin")

    def _check_match(self, index, match):
        where = f"match[{index}]"
        if match.pattern not in PATTERNS:
            self.fail(f"{where}.pattern", f"unknown pattern '{match.pattern}'")
        if match.dummies not in DUMMIES:
            self.fail(f"{where}.dummies", f"unknown dummy style '{match.dummies}'")
        if match.rows is not None and match.pattern != "explicit":
            self.fail(f"{where}.rows", f"rows are drawn only by the explicit pattern, "
                                       f"not by {match.pattern}")
        if match.legend is not None and not isinstance(match.legend, dict):
            self.fail(f"{where}.legend", f"{match.legend!r} is not a mapping of symbols to groups "
                                         "or None")
        # a capacitor group alone still takes its dummy ring
        only = self.groups.get(match.groups[0]) if len(match.groups) == 1 else None
        if len(match.groups) < 2 and not (only and isinstance(only.unit, Cap)):
            self.fail(f"{where}.groups", "a match needs two groups or more, or one capacitor group")
        units = set()
        for name in match.groups:
            if name not in self.groups:
                self.fail(f"{where}.groups", f"unknown group '{name}'")
            units.add(self.groups[name].unit)
        if len(units) != 1:
            self.fail(f"{where}.groups", "matched groups must share one unit")
        wells = sorted({self.isolation.wells.get(name) for name in match.groups}, key=str)
        if len(wells) != 1:
            self.fail(f"{where}.groups", f"one matched array sits in one n-well, but its groups "
                                         f"name the wells {', '.join(map(str, wells))}")
        if match.pattern == "explicit":
            self._check_rows(where, match)
        if match.pattern == "interdigitated":
            counts = [self.groups[name].count for name in match.groups]
            if len(counts) != 2 or counts[0] != counts[1] or counts[0] % 2:
                self.fail(f"{where}.groups", "an interdigitated pair takes two groups of one even "
                                             f"count (ABBA fingers), not {counts}")

    def _check_row(self, index, row):
        where = f"rows[{index}]"
        if not row:
            self.fail(where, "a device row needs one group or more")
        devices = set()
        for name in row:
            if name not in self.groups:
                self.fail(where, f"unknown group '{name}'")
            if not isinstance(self.groups[name].unit, Mos):
                self.fail(where, f"group {name} is no MOS group; passives are drawn in their own arrays")
            devices.add(self.groups[name].unit.device)
        if len(devices) != 1:
            self.fail(where, f"a device row holds one kind of device, not {sorted(devices)}")
        wells = {self.isolation.wells.get(name) for name in row}
        if len(wells) != 1:
            self.fail(where, f"the pfet groups of one row share one well net, not {sorted(map(str, wells))}")

    def _check_rows(self, where, match):
        if not match.rows or not match.legend:
            self.fail(f"{where}.rows", "an explicit pattern needs rows and a legend")
        if not isinstance(match.rows, (list, tuple)) or not all(
                isinstance(row, (str, list, tuple)) and row for row in match.rows):
            self.fail(f"{where}.rows", "rows must be a list of rows, each a string or list of "
                                       "legend symbols")
        if len({len(row) for row in match.rows}) != 1:
            self.fail(f"{where}.rows", "rows differ in length")
        counts = {}
        for row in match.rows:
            for symbol in row:
                if symbol not in match.legend:
                    self.fail(f"{where}.rows", f"symbol '{symbol}' is not in the legend")
                group = match.legend[symbol]
                if group is not None and group not in match.groups:
                    self.fail(f"{where}.legend", f"unknown group '{group}'")
                counts[group] = counts.get(group, 0) + 1
        for name in match.groups:
            if counts.get(name, 0) != self.groups[name].count:
                self.fail(f"{where}.rows", f"group {name} appears {counts.get(name, 0)} times, "
                                           f"its count is {self.groups[name].count}")


# ----------------------------------------------------------------------------
#  Loading a description file
# ----------------------------------------------------------------------------

HINT = ("a description defines CELL = Cell(...) with its pins, groups and matches or rows, "
        "or BLOCK = Block(...) with its instances; see doc/description.rst")


def load(path):
    """Run a description file and return its validated CELL."""
    import runpy
    path = pathlib.Path(path)
    where = str(path)
    if path.is_dir():
        raise DescriptionError(where, "file", "is a folder, not a description file")
    if not path.is_file():
        raise DescriptionError(where, "file", "no such description file")
    try:
        data = path.read_bytes()
    except OSError as error:
        raise DescriptionError(where, "file", f"cannot be read: {error.strerror}") from None

    # runpy would report a binary file as a syntax error without a line
    if not data.strip():
        raise DescriptionError(where, "file", f"empty file; {HINT}")
    nul = data.find(b"\0")
    if nul >= 0:
        raise DescriptionError(where, "file", f"not Python source but binary data (a NUL byte at "
                                              f"offset {nul}); {HINT}")
    try:
        data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise DescriptionError(where, "file", f"not UTF-8 text (byte 0x{data[error.start]:02x} at "
                                              f"offset {error.start}); {HINT}") from None

    try:
        namespace = runpy.run_path(where)
    except SyntaxError as error:
        line = f"line {error.lineno}: " if error.lineno else ""
        raise DescriptionError(where, "file", f"{line}{error.msg}; a description is Python "
                                              "source") from None
    except DescriptionError:
        raise
    # a description that calls sys.exit must not end a build with its status
    except (Exception, SystemExit) as error:
        raise DescriptionError(where, "file", f"loading it raised {type(error).__name__}: {error}") from None
    if "CELL" not in namespace:
        raise DescriptionError(where, "CELL", f"the description defines no CELL; {HINT}")
    cell = namespace["CELL"]
    if not isinstance(cell, Cell):
        raise DescriptionError(where, "CELL", f"{cell!r} is not a Cell; {HINT}")
    cell.source = where

    # make check and the sign-off find a cell's views by its file name
    cell._check_name()
    if cell.name != path.stem:
        raise DescriptionError(where, "name", f"the Cell is named '{cell.name}' but its file is "
                                              f"{path.name}; the views are named after the Cell and "
                                              f"make check looks for build/gds/{path.stem}.gds")
    return cell.validate()
