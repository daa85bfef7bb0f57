#!/usr/bin/env python3
# ============================================================================
#  run.py    Runs the delay sigma study's decks over seeds
# ============================================================================

import argparse
import json
import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import decks  # noqa: E402
from encoder_figures import FigureError, check_rrep  # noqa: E402

# as signoff's own .spiceinit sets them
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa"]

PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s+=\s+(\S+)\s*$")


def values(text):
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                pass
    return found


# A run whose R_REP nodes left -0.5 V to VDD + 0.5 V, or whose step
# collapsed, is run again with the benches' fallback method and marked
FALLBACK = ".options method=gear"


def void(found, text):
    if "Timestep too small" in text:
        return True
    try:
        check_rrep(found, {"": 1.8})
    except FigureError:
        return True
    return False


def run_one(folder, name, lines):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    for attempt, deck in enumerate((lines, lines[:2] + [FALLBACK] + lines[2:])):
        (folder / f"{name}.sp").write_text("\n".join(deck) + "\n")
        with open(folder / f"{name}.log", "w") as log:
            subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                           stderr=subprocess.STDOUT, check=False)
        text = (folder / f"{name}.log").read_text(errors="replace")
        found = values(text)
        if not void(found, text):
            return found | {"retried": float(attempt)}
    return {"void": 1.0}


def sample(work, netlist, seed, kinds, extra):
    folder = work / ("nominal" if seed is None else f"s{seed}")
    row = {"seed": seed}
    mismatch = seed is not None
    if "delay" in kinds:
        row |= {f"d_{key}": value for key, value in
                run_one(folder, "delay", decks.delay_deck(netlist, seed, mismatch, extra)).items()}
    if "offset" in kinds:
        exposed = folder / "exposed.spice"
        folder.mkdir(parents=True, exist_ok=True)
        exposed.write_text(decks.exposed(pathlib.Path(netlist).read_text()))
        row |= {f"o_{key}": value for key, value in
                run_one(folder, "offset", decks.offset_deck(exposed, seed, mismatch, extra)).items()}
    print(json.dumps(row), flush=True)
    return row


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", required=True, help="log_encoder netlist")
    parser.add_argument("--work", required=True, help="run folder of this variant")
    parser.add_argument("--seeds", default="1-40", help="first-last, or 'nominal'")
    parser.add_argument("--kinds", default="delay,offset")
    parser.add_argument("--extra", action="append", default=[], help="a netlist line to add")
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--out", required=True, help="JSON lines of the results")
    args = parser.parse_args()

    if args.seeds == "nominal":
        seeds = [None]
    else:
        first, last = (int(word) for word in args.seeds.split("-"))
        seeds = list(range(first, last + 1))
    work = pathlib.Path(args.work).resolve()
    netlist = pathlib.Path(args.netlist).resolve()
    kinds = args.kinds.split(",")
    with ThreadPoolExecutor(args.workers) as pool:
        rows = list(pool.map(lambda seed: sample(work, netlist, seed, kinds, args.extra), seeds))
    pathlib.Path(args.out).write_text("".join(json.dumps(row) + "\n" for row in rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
