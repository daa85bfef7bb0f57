# ============================================================================
#  __main__.py    Command line: build every view of a cell
# ============================================================================

import argparse
import pathlib
import sys
import traceback

from todas import block as blocks
from todas import cell as description
from todas import lef, netlist, report, symbol, tile

GENERATOR = "todas (python3 -m todas build)"


def build(path, out, built=None):
    """Write the views of one description; return the cell and its report lines."""
    built = {} if built is None else built
    try:
        cell = described(path)
        if cell.name in built:
            raise description.DescriptionError(str(path), "name", f"the cell {cell.name} is built "
                                                                  f"from {built[cell.name]} already")

        if isinstance(cell, blocks.Block):
            return block(cell, path, out, built)

        # draw in memory first, so a refused cell writes nothing
        layout, top = tile.build(cell)
    except description.DescriptionError as error:
        # name the file, as the cell name alone does not say which of many it was
        if error.cell == str(path):
            raise
        raise description.DescriptionError(str(path), error.field, error.message) from None
    shown = report.arrays(cell)
    out = pathlib.Path(out)
    for folder in ("gds", "spice", "lef", "sym"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    generator = f"{GENERATOR} from {pathlib.Path(path).as_posix()}"
    options = tile.save_options()
    layout.write(str(out / "gds" / f"{cell.name}.gds"), options)
    netlist.write(cell, out / "spice" / f"{cell.name}.spice", generator)
    lef.write(cell, layout, top, out / "lef" / f"{cell.name}.lef", generator)
    symbol.write(cell, out / "sym" / f"{cell.name}.sym", generator)
    built[cell.name] = str(path)
    return cell, shown


def described(path):
    """The validated CELL of a description file, or its BLOCK if it defines one."""
    try:
        return description.load(path)
    except description.DescriptionError as error:
        if error.field != "CELL" or "defines no CELL" not in error.message:
            raise
        try:
            found = blocks.load(path)
        except description.DescriptionError as other:
            if other.field == "BLOCK" and "defines no BLOCK" in other.message:
                raise error from None
            raise

    # make check and the sign-off find a block's views by its file name
    if found.name != pathlib.Path(path).stem:
        raise description.DescriptionError(str(path), "name", f"the Block is named '{found.name}' "
                                                              f"but its file is {pathlib.Path(path).name}")
    return found


def block(found, path, out, built):
    """Write a block's netlist and symbol; blocks are not drawn yet."""
    out = pathlib.Path(out)
    for folder in ("spice", "sym"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    generator = f"{GENERATOR} from {pathlib.Path(path).as_posix()}"
    blocks.write(found, out / "spice" / f"{found.name}.spice", generator)
    symbol.write(found, out / "sym" / f"{found.name}.sym", generator)
    built[found.name] = str(path)
    return found, [f"  block of {len(found.instances)} instances, netlist and symbol written; "
                   f"its layout is not drawn yet"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="todas")
    sub = parser.add_subparsers(dest="command", required=True)
    build_parser = sub.add_parser("build", help="write GDS, SPICE, LEF and symbol of cells")
    build_parser.add_argument("cells", nargs="+")
    build_parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)

    # every description is tried, so one bad file stops no other cell
    built, refused, crashed = {}, 0, 0
    for path in args.cells:
        try:
            cell, shown = build(path, args.out, built)
        except description.DescriptionError as error:
            print(f"refused: {error}", file=sys.stderr, flush=True)
            refused += 1
            continue
        except Exception as error:
            traceback.print_exc()
            print(f"failed: {path}: the compiler raised {type(error).__name__}: {error}",
                  file=sys.stderr, flush=True)
            crashed += 1
            continue
        print("\n".join([f"built {cell.name}"] + shown), flush=True)
    if crashed:
        return 1
    return 2 if refused else 0


if __name__ == "__main__":
    sys.exit(main())
