#!/usr/bin/env python3
# ============================================================================
#  report.py    Delay sigma at 100 nA taken apart by its terms
# ============================================================================

import argparse
import json
import math
import pathlib
import statistics
import sys


class StudyError(Exception):
    pass


def rows(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    found = [json.loads(line) for line in path.read_text().splitlines() if line.strip()]
    found = [row for row in found if "generated" not in row]
    if not found:
        raise StudyError(f"{path} holds no sample")
    return found


def need(row, *names):
    missing = [name for name in names if not isinstance(row.get(name), (int, float))]
    if missing:
        raise StudyError(f"seed {row.get('seed')}: {', '.join(missing)} not measured")
    return [row[name] for name in names]


def terms(row):
    """Terms of one sample (ns, mV, %): the delay, its three parts and their causes."""
    delay, reset, cross, latency, bias = need(row, "d_delay_us", "d_rst_end_ns", "d_cross_us",
                                              "d_latency_us", "d_ibias_na")
    found = {"delay": delay * 1e3, "reset": reset, "decay": cross * 1e3 - reset,
             "latency": latency * 1e3, "bias_pct": 100 * math.log(bias)}
    if "o_offset_mv" in row:
        offset, ratio = need(row, "o_offset_mv", "o_ratio_pct")
        found |= {"offset_mv": offset, "ratio_pct": ratio}
    return found


def sensitivities(nominal, perturbed):
    """Delay per unit of each cause, from nominal runs and one step of each."""
    base = terms(nominal)
    found = {}
    for name, (row, cause, step) in perturbed.items():
        moved = terms(row)
        if cause == "bias_pct":
            step = moved["bias_pct"] - base["bias_pct"]
        if cause == "reset":
            step = moved["reset"] - base["reset"]
        if step == 0:
            raise StudyError(f"{name}: the step of {cause} is zero")
        found[cause] = (moved["delay"] - base["delay"]) / step
    return found


def sigma(values):
    if len(values) < 3:
        raise StudyError(f"{len(values)} samples, a sigma needs three or more")
    return statistics.stdev(values)


def regression(samples, response, causes):
    """Least-squares coefficients of response on causes, and the share of its variance explained."""
    import numpy as np

    x = np.array([[sample[cause] for cause in causes] + [1.0] for sample in samples])
    y = np.array([sample[response] for sample in samples])
    coefficients, *_ = np.linalg.lstsq(x, y, rcond=None)
    residual = y - x @ coefficients
    return dict(zip(causes, coefficients[:-1])), 1 - residual.var() / y.var()


def report(samples, sens, span_us):
    lines = [f"samples: {len(samples)}"]
    delay = sigma([sample["delay"] for sample in samples])
    lines.append(f"delay sigma at 100 nA: {delay:.1f} ns, {100 * delay / (span_us * 1e3):.3f} % of a "
                 f"{span_us:.3f} us span")

    lines.append("parts of the delay (ns): sigma, and correlation with the delay")
    for part in ("reset", "decay", "latency"):
        values = [sample[part] for sample in samples]
        correlation = statistics.correlation(values, [sample["delay"] for sample in samples])
        lines.append(f"  {part:8} {sigma(values):7.1f}   r = {correlation:+.2f}")

    lines.append("causes: samples, sigma of the cause, sensitivity at the nominal point, term (ns)")
    total = 0.0
    for cause, unit in (("bias_pct", "%"), ("offset_mv", "mV"), ("ratio_pct", "%"), ("reset", "ns")):
        values = [sample[cause] for sample in samples if cause in sample]
        spread = sigma(values)
        term = abs(sens[cause]) * spread
        if cause != "reset":
            total += term ** 2
        lines.append(f"  {cause:10} {len(values):3} {spread:7.3f} {unit:3} {sens[cause]:+8.2f} ns/{unit:3} "
                     f"{term:7.1f}")
    lines.append(f"  root sum of squares of bias, offset and ratio: {math.sqrt(total):.1f} ns against "
                 f"{delay:.1f} ns measured (the reset width follows the bias, so it is not added)")

    causes = ["bias_pct", "offset_mv", "ratio_pct"]
    complete = [sample for sample in samples if all(cause in sample for cause in causes)]
    fitted, explained = regression(complete, "delay", causes)
    lines.append(f"samples with every cause: {len(complete)}")
    lines.append("regression of the delay on " + ", ".join(causes) + ": "
                 + ", ".join(f"{cause} {value:+.2f}" for cause, value in fitted.items())
                 + f"; explains {100 * explained:.0f} % of its variance")
    for part in ("reset", "latency"):
        fitted, explained = regression(samples, part, ["bias_pct"])
        lines.append(f"regression of {part} on bias_pct: {fitted['bias_pct']:+.2f} ns/%, explains "
                     f"{100 * explained:.0f} % of its variance")
    return lines


def attempts(entries, span_us):
    """A line for each attempt's delay-only samples: count, delay sigma and its parts."""
    lines = [f"{'attempt':12} samples  delay sigma (ns, % of span)  reset  latency  mean delay (us)"]
    for entry in entries:
        name, _, path = entry.partition("=")
        found = []
        for row in rows(path):
            if isinstance(row.get("d_delay_us"), (int, float)):
                found.append(terms({key: value for key, value in row.items() if key != "d_ibias_na"}
                                   | {"d_ibias_na": row.get("d_ibias_na") or 1.0}))
        delay = sigma([sample["delay"] for sample in found])
        lines.append(f"{name:12} {len(found):7}  {delay:7.1f} {100 * delay / (span_us * 1e3):6.2f} %"
                     f"            {sigma([sample['reset'] for sample in found]):5.1f}  "
                     f"{sigma([sample['latency'] for sample in found]):7.1f}  "
                     f"{statistics.fmean(sample['delay'] for sample in found) / 1e3:.4f}")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("samples", help="JSON lines of run.py over the seeds")
    parser.add_argument("--nominal", required=True)
    parser.add_argument("--bias", required=True, help="nominal run with the bias resistor 5 % longer")
    parser.add_argument("--reset", required=True, help="nominal run with 5 fF more on DN")
    parser.add_argument("--offset", required=True, help="nominal run with 1 mV in series with IIN")
    parser.add_argument("--ratio", required=True, help="nominal run with R_REP 1 % higher")
    parser.add_argument("--span", type=float, required=True, help="typical span (us)")
    parser.add_argument("--attempt", action="append", default=[], metavar="NAME=FILE",
                        help="delay-only samples of a circuit change, summed up after the report")
    args = parser.parse_args()
    try:
        samples = [terms(row) for row in rows(args.samples)]
        nominal = rows(args.nominal)[0]
        sens = sensitivities(nominal, {"bias": (rows(args.bias)[0], "bias_pct", None),
                                       "reset": (rows(args.reset)[0], "reset", None),
                                       "offset": (rows(args.offset)[0], "offset_mv", 1.0),
                                       "ratio": (rows(args.ratio)[0], "ratio_pct", -1.0)})
        lines = report(samples, sens, args.span)
        if args.attempt:
            lines += [""] + attempts(args.attempt, args.span)
        print("\n".join(["Generated by study/delay_sigma/report.py"] + lines))
    except StudyError as error:
        print(f"FAIL: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
