# ============================================================================
#  __main__.py    Command line: build every view of a cell
# ============================================================================

import argparse
import pathlib
import sys

from todas import cell as description
from todas import lef, netlist, symbol, tile

GENERATOR = "todas (python3 -m todas build)"


def build(path, out):
    cell = description.load(path)

    # draw in memory first, so a refused cell writes nothing
    layout, top = tile.build(cell)
    out = pathlib.Path(out)
    for folder in ("gds", "spice", "lef", "sym"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    generator = f"{GENERATOR} from {pathlib.Path(path).as_posix()}"
    options = tile.save_options()
    layout.write(str(out / "gds" / f"{cell.name}.gds"), options)
    netlist.write(cell, out / "spice" / f"{cell.name}.spice", generator)
    lef.write(cell, layout, top, out / "lef" / f"{cell.name}.lef", generator)
    symbol.write(cell, out / "sym" / f"{cell.name}.sym", generator)
    return cell


def main(argv=None):
    parser = argparse.ArgumentParser(prog="todas")
    sub = parser.add_subparsers(dest="command", required=True)
    build_parser = sub.add_parser("build", help="write GDS, SPICE, LEF and symbol of cells")
    build_parser.add_argument("cells", nargs="+")
    build_parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)

    try:
        for path in args.cells:
            cell = build(path, args.out)
            print(f"built {cell.name}")
    except description.DescriptionError as error:
        print(f"refused: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
