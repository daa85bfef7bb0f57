#!/usr/bin/env python3
# ============================================================================
#  variants.py    Perturbed encoder netlists for the sensitivities
# ============================================================================

import argparse
import pathlib
import re
import sys

# The card's effective length is l - 0.0592 (um), so a body scaled by k has
# l = 0.0592 + k (l - 0.0592)
LENGTH_TRIM = 0.0592


def scale_lengths(text, instance, scale):
    """Every line of an instance whose name starts with instance gets its body scaled."""
    count = 0

    def rewrite(match):
        nonlocal count
        count += 1
        length = float(match[2])
        return f"{match[1]}{LENGTH_TRIM + scale * (length - LENGTH_TRIM):.6f}"

    lines = []
    for line in text.split("\n"):
        if re.match(rf"(?i){instance}\d+\s", line):
            line = re.sub(r"(?i)(\sl=)(\S+)", rewrite, line)
        lines.append(line)
    if not count:
        raise ValueError(f"no instance {instance} to scale")
    return "\n".join(lines)


def in_subckt(text, name, edit):
    """edit applied to the body of one .subckt."""
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text)
    if not match:
        raise ValueError(f"no subcircuit {name}")
    return text[:match.start()] + edit(match[0]) + text[match.end():]


def offset(text, millivolts):
    """A source in series with the comparator's IIN input, CT side left alone."""
    def edit(body):
        body, count = re.subn(r"(?m)^(Xcaps X1 G1 )IIN ", r"\1IIN_OS ", body)
        body, more = re.subn(r"(?m)^(Xinput )IIN ", r"\1IIN_OS ", body)
        if count + more != 2:
            raise ValueError("comparator lines Xcaps and Xinput not found")
        return body.replace("\n.ends", f"\nVos IIN_OS IIN {millivolts}m\n.ends", 1)
    return in_subckt(text, "comparator", edit)


def composite(line, index):
    """One unit line as four units, two in parallel over two in series: four times the area."""
    name, drain, gate, source, bulk, *rest = line.split()
    middle = f"{name}_m"
    tail = " ".join(rest)
    return [f"{name}a {drain} {gate} {middle} {bulk} {tail}", f"{name}b {drain} {gate} {middle} {bulk} {tail}",
            f"{name}c {middle} {gate} {source} {bulk} {tail}", f"{name}d {middle} {gate} {source} {bulk} {tail}"]


def reference(text, ratio=4, area=1):
    """The beta multiplier with ratio units on the wide side and units of area times the area."""
    def edit(body):
        lines = body.split("\n")
        found = [line for line in lines if line.startswith("Xn2")]
        if len(found) != 4:
            raise ValueError("bias_core does not hold four Xn2 units")
        template = found[0].split(" ", 1)[1]
        wide = [f"Xn2{index} {template}" for index in range(ratio)]
        out = []
        for line in lines:
            if line.startswith("Xn2"):
                if line == found[0]:
                    out += wide
                continue
            out.append(line)
        if area == 4:
            out = [piece for line in out for piece in
                   (composite(line, 0) if line.split(" ", 1)[0] in ("Xn10", "Xp10", "Xp20")
                    or line.startswith("Xn2") else [line])]
        return "\n".join(out)

    text = in_subckt(text, "bias_core", edit)
    if ratio != 4:
        import math
        scale = math.log(ratio) / math.log(4)
        text = in_subckt(text, "bias_res", lambda body:
                         scale_lengths(scale_lengths(body, "Xupper", scale), "Xlower", scale))
    return text


VARIANTS = {
    "k16": lambda text: reference(text, ratio=16),
    "area4": lambda text: reference(text, area=4),
    "k16_area4": lambda text: reference(text, ratio=16, area=4),
    "bias_res_plus5": lambda text: in_subckt(text, "bias_res", lambda body:
                                             scale_lengths(scale_lengths(body, "Xupper", 1.05), "Xlower", 1.05)),
    "rrep_plus1": lambda text: in_subckt(text, "timing_core", lambda body: scale_lengths(body, "Xrrep", 1.01)),
    "offset_plus1m": lambda text: offset(text, 1),
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("folder")
    parser.add_argument("names", nargs="*", help="variants to write; every one by default")
    args = parser.parse_args()
    text = pathlib.Path(args.netlist).read_text()
    folder = pathlib.Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in args.names or VARIANTS:
        make = VARIANTS[name]
        (folder / f"{name}.spice").write_text(make(text))
    return 0


if __name__ == "__main__":
    sys.exit(main())
