# ============================================================================
#  delays.py    Delays from CLK to OUT in an ngspice raw file
# ============================================================================

import argparse
import collections
import dataclasses
import re
import sys
from pathlib import Path

import numpy as np

# header keys ngspice writes ahead of the Variables line
HEADER_KEYS = ("title", "date", "plotname", "flags", "no. variables", "no. points",
               "dimensions", "command", "option")
REPEATABLE = ("command", "option")
REQUIRED   = ("plotname", "flags", "no. variables", "no. points")

# a value as printf writes it, including the nan and inf of a failed point
NUMBER = re.compile(r"[+-]?(?:(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?|nan|inf)", re.IGNORECASE)
INDEX = re.compile(r"\d+")

# ngspice writes binary doubles in the byte order of its host, which is
# little-endian on every machine the benches run on
DOUBLE = np.dtype("<f8")

Period = collections.namedtuple("Period", "clk delay")


class RawError(Exception):
    pass


@dataclasses.dataclass
class Plot:
    title: str
    name: str
    variables: list
    columns: list
    origin: str

    def column(self, variable):
        """The data of one variable, or RawError naming the variables there are."""
        if variable not in self.variables:
            raise RawError(f"{self.origin}: no vector {variable}; the plot holds "
                           f"{', '.join(self.variables)}")
        return self.columns[self.variables.index(variable)]


# ----------------------------------------------------------------------------
#  Reading
# ----------------------------------------------------------------------------

class Reader:
    """Lines and bytes of a raw file, with the place of the last line read."""

    def __init__(self, path, data):
        self.path = path
        self.data = data
        self.offset = 0
        self.start = 0

    def at_end(self):
        return self.offset >= len(self.data)

    def where(self, start=None):
        start = self.start if start is None else start
        number = self.data.count(b"\n", 0, start) + 1
        return f"{self.path}:{number}"

    def error(self, message, start=None):
        return RawError(f"{self.where(start)}: {message}")

    def line(self):
        """The next line without its line end, or None at the end of the file."""
        if self.at_end():
            return None
        end = self.data.find(b"\n", self.offset)
        end = len(self.data) if end < 0 else end
        self.start = self.offset
        self.offset = end + 1
        try:
            return self.data[self.start:end].decode("utf-8").rstrip("\r")
        except UnicodeDecodeError:
            raise self.error("line is not text where a header line is expected") from None


def read_raw(path):
    """Every plot of an ngspice raw file, binary or ASCII, in file order."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawError(f"{path}: cannot read the raw file ({error.strerror})") from None
    if not data:
        raise RawError(f"{path}: empty raw file")

    reader = Reader(path, data)
    plots = []
    while True:
        text = reader.line()
        while text is not None and not text.strip():
            text = reader.line()
        if text is None:
            break
        if not text.startswith("Title:"):
            if plots:
                raise reader.error(f"the Title line of a new plot is expected after the "
                                   f"{len(plots[-1].columns[0])} points of plot {len(plots)}, "
                                   f"found {text[:40]!r}")
            raise reader.error(f"a raw file begins with a Title line, not {text[:40]!r}")
        plots.append(read_plot(reader, text, len(plots) + 1))
    if not plots:
        raise RawError(f"{path}: blank raw file, no plot")
    return plots


def read_plot(reader, title_line, number):
    """One plot from its Title line to the end of its data."""
    header = {"title": title_line.partition(":")[2].strip()}
    starts = {"title": reader.start}
    while True:
        text = reader.line()
        if text is None:
            raise reader.error(f"plot {number} ends before its Variables line")
        if text.strip() == "Variables:":
            break
        key, colon, value = text.partition(":")
        key = key.strip().lower()
        if not colon or key not in HEADER_KEYS:
            raise reader.error(f"cannot parse header line {text[:60]!r}")
        if key in header and key not in REPEATABLE:
            raise reader.error(f"a second {key} line in plot {number}")
        header[key] = value.strip()
        starts[key] = reader.start
    for key in REQUIRED:
        if key not in header:
            raise reader.error(f"plot {number} has no {key} line")
    label = f"plot {number} ({header['plotname']})"

    # flags, counts
    flags = header["flags"].lower().split()
    if "complex" in flags:
        raise reader.error(f"{label} is complex; only real plots are read", starts["flags"])
    unknown = [flag for flag in flags if flag not in ("real", "padded", "unpadded")]
    if unknown or "real" not in flags:
        raise reader.error(f"{label}: cannot parse flags {header['flags']!r}", starts["flags"])
    count = counted(reader, header["no. variables"], "No. Variables", 1, starts["no. variables"])
    points = counted(reader, header["no. points"], "No. Points", 0, starts["no. points"])
    if "dimensions" in header:
        dimensions = [counted(reader, size.strip(), "Dimensions", 1, starts["dimensions"])
                      for size in header["dimensions"].split(",")]
        if int(np.prod(dimensions)) != points:
            raise reader.error(f"{label}: Dimensions {header['dimensions']} do not hold {points} points",
                               starts["dimensions"])

    # variables
    variables = []
    for index in range(count):
        text = reader.line()
        fields = (text or "").split()
        if text is None or len(fields) < 3 or fields[0] != str(index):
            raise reader.error(f"{label}: variable {index} of {count} expected, found {text!r}")
        if not all("=" in field for field in fields[3:]):
            raise reader.error(f"{label}: cannot parse variable line {text.strip()!r}")
        if fields[1] in variables:
            raise reader.error(f"{label}: variable {fields[1]} is listed twice")
        variables.append(fields[1])

    # values
    text = reader.line()
    kind = None if text is None else text.strip()
    if kind == "Binary:":
        table = binary_values(reader, label, points, count)
    elif kind == "Values:":
        table = ascii_values(reader, label, points, variables)
    else:
        raise reader.error(f"{label}: Binary: or Values: expected after the {count} variables, "
                           f"found {text!r}")
    columns = [np.array(table[:, index]) for index in range(count)]
    return Plot(header["title"], header["plotname"], variables, columns, f"{reader.path}, {label}")


def counted(reader, text, label, least, start):
    if not INDEX.fullmatch(text) or int(text) < least:
        raise reader.error(f"{label} must be a whole number of at least {least}, not {text!r}", start)
    return int(text)


def binary_values(reader, label, points, count):
    need = points * count * DOUBLE.itemsize
    have = len(reader.data) - reader.offset
    if have < need:
        raise reader.error(f"{label} is truncated: {have} bytes of data, {need} expected "
                           f"for {points} points of {count} variables")
    table = np.frombuffer(reader.data, DOUBLE, points * count, reader.offset)
    reader.offset += need
    reader.start = reader.offset
    return table.reshape(points, count)


def ascii_values(reader, label, points, variables):
    """The value block: each point an index at the start of a line, then a value a variable."""
    table = np.empty((points, len(variables)))
    point, column = 0, -1
    while point < points:
        text = reader.line()
        if text is None or text.startswith("Title:"):
            raise reader.error(f"{label} ends after {point} of {points} points")
        for position, token in enumerate(text.split()):
            if point == points:
                raise reader.error(f"{label}: {token!r} follows the last of {points} points")
            if column < 0:
                if position or token != str(point):
                    raise reader.error(f"{label}: point index {point} expected, found {token!r} "
                                       f"(a value is missing or extra)")
            elif NUMBER.fullmatch(token):
                table[point, column] = float(token)
            else:
                raise reader.error(f"{label}: {variables[column]} at point {point} is not a number "
                                   f"({token!r})")
            column += 1
            if column == len(variables):
                point, column = point + 1, -1
    return table


# ----------------------------------------------------------------------------
#  Delays
# ----------------------------------------------------------------------------

def rising(time, values, level):
    """Times of the rising crossings of level, interpolated as .meas does."""
    below = values < level
    after = np.flatnonzero(below[:-1] & ~below[1:]) + 1
    start, end = values[after - 1], values[after]
    crossing = time[after - 1] + (level - start) * (time[after] - time[after - 1]) / (end - start)
    return np.where(end == level, time[after], crossing)


def delays(time, clk, out, level):
    """Delay from each CLK rising crossing of level to the first OUT rising crossing after it.

    A sample exactly at the level counts as at or above it, for CLK and OUT
    alike, so a rising crossing lies between a sample below the level and the
    next sample at or above it. It is placed by linear interpolation between
    those two samples, and a sample exactly at the level gives its own time.

    Returns one Period (clk, delay) for each CLK crossing, in seconds. The
    delay is that of the first OUT crossing strictly after the CLK crossing
    and strictly before the next one (the last window runs to the end of the
    data), or None when there is none. An OUT crossing at exactly the time of
    a CLK crossing therefore belongs to no period.
    """
    time, clk, out = (np.asarray(values, dtype=float) for values in (time, clk, out))
    if not (time.ndim == clk.ndim == out.ndim == 1) or not (len(time) == len(clk) == len(out)):
        raise RawError(f"time, clk and out must be vectors of one length, "
                       f"not {time.shape}, {clk.shape} and {out.shape}")
    if len(time) < 2:
        raise RawError(f"{len(time)} samples; a crossing needs at least two")
    if not np.isfinite(level):
        raise RawError(f"level {level} is not a finite voltage")
    for name, values in (("time", time), ("clk", clk), ("out", out)):
        bad = np.flatnonzero(~np.isfinite(values))
        if len(bad):
            raise RawError(f"{name} is {values[bad[0]]} at sample {bad[0]}")
    step = np.flatnonzero(np.diff(time) <= 0)
    if len(step):
        sample = step[0] + 1
        raise RawError(f"time is not strictly increasing at sample {sample} "
                       f"({time[sample - 1]!r} s, then {time[sample]!r} s)")

    edges = rising(time, clk, level)
    arrivals = rising(time, out, level)
    periods = []
    for index, edge in enumerate(edges):
        limit = edges[index + 1] if index + 1 < len(edges) else np.inf
        first = np.searchsorted(arrivals, edge, side="right")
        if first < len(arrivals) and arrivals[first] < limit:
            periods.append(Period(float(edge), float(arrivals[first] - edge)))
        else:
            periods.append(Period(float(edge), None))
    return periods


def plot_delays(plot, level, clk="v(clk)", out="v(out)"):
    """delays() on the time, CLK and OUT vectors of one plot."""
    if "time" not in plot.variables:
        raise RawError(f"{plot.origin}: no time vector, so it is no transient")
    time = plot.column("time")
    clk_values = plot.column(clk)
    out_values = plot.column(out)
    try:
        return delays(time, clk_values, out_values, level)
    except RawError as error:
        raise RawError(f"{plot.origin}: {error}") from None


# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------

class Parser(argparse.ArgumentParser):
    # a usage error ends in a FAIL line like every other input error
    def error(self, message):
        raise RawError(message)


def main(argv=None):
    parser = Parser(prog="python3 benches/delays.py")
    parser.add_argument("raw", help="ngspice raw file of a transient")
    parser.add_argument("--level", type=float, required=True, help="crossing level (V), VDD/2")
    parser.add_argument("--plot", type=int, help="plot number, from 1; needed when there are several")
    parser.add_argument("--clk", default="v(clk)")
    parser.add_argument("--out", default="v(out)")
    try:
        args = parser.parse_args(argv)
        plots = read_raw(args.raw)
        if args.plot is None and len(plots) > 1:
            raise RawError(f"{args.raw} holds {len(plots)} plots; choose one with --plot")
        number = 1 if args.plot is None else args.plot
        if not 1 <= number <= len(plots):
            raise RawError(f"{args.raw} has no plot {number}; it holds {len(plots)}")
        periods = plot_delays(plots[number - 1], args.level, args.clk, args.out)
    except RawError as error:
        print(f"FAIL: {error}")
        return 1

    for count, period in enumerate(periods, 1):
        delay = "none" if period.delay is None else f"{period.delay * 1e6:.6f}"
        print(f"period {count} clk_us {period.clk * 1e6:.6f} delay_us {delay}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
