# ============================================================================
#  __main__.py    Command line of the own geometric checks
# ============================================================================

import argparse
import sys

from todas import cell as description
from todas.checks import CheckError, centroid, rings

CHECKS = {"centroid": centroid.check, "rings": rings.check}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m todas.checks")
    parser.add_argument("check", choices=sorted(CHECKS) + ["all"])
    parser.add_argument("description", help="cells/NAME.py")
    parser.add_argument("gds", help="build/gds/NAME.gds")
    args = parser.parse_args(argv)

    names = sorted(CHECKS) if args.check == "all" else [args.check]
    failed = False
    for name in names:
        try:
            cell = description.load(args.description)
            result = CHECKS[name](cell, args.gds)
            print(result.report())
            failed |= not result.passed
        except (CheckError, description.DescriptionError, ValueError) as error:
            print(f"FAIL {name}: cannot run: {error}")
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
