#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# mismatch_summary.py: spread of the ac figures over mismatch samples
# ----------------------------------------------------------------------------
"""Reads the sample runs of `signoff sim ... ac --samples N` and prints the spread.

Each argument is a run's spec/ac folder, which holds one folder a sample
(CORNER_sample_K, where K counts on from the seed) with its run.log. The figures
are read from the "name = value" lines that the ac bench prints. Exactly N samples
must be there, each with every figure, or the script fails. A sample whose run
found no operating point (ngspice says so, and the log holds none of the
figures) is listed as lost under the table, the spread is taken over the rest,
and the script still exits with 1. So is a sample whose operating point came
from ngspice's transient fallback: that is a state some microseconds into a
power-up, not a DC solution, and its figures are not the part's. Sigma is the
sample standard deviation (n - 1), as signoff's gain_spread row uses. The draw
column names the first sample's number, which tells two seeds apart.
"""

import argparse
import math
import re
import sys
from pathlib import Path

FIGURES = ("fl_hz", "gain_db")
NO_OP = "The operating point could not be simulated successfully"
TRANSIENT_OP = "Transient op started"
COLUMNS = ("mean", "sigma", "sigma/mean", "min", "max", "mean+3sigma")


def read_figure(log, name):
    matches = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log, re.M)
    if not matches:
        raise ValueError(f"no {name}")
    value = float(matches[-1])
    if not math.isfinite(value):
        raise ValueError(f"{name} = {matches[-1]}")
    return value


def read_samples(folder, samples):
    runs = {}
    for path in Path(folder).glob("*_sample_*"):
        match = re.fullmatch(r"(.+)_sample_(\d+)", path.name)
        if match:
            runs[int(match.group(2))] = (match.group(1), path / "run.log")
    if len(runs) != samples:
        raise ValueError(f"{folder}: {len(runs)} sample runs, not {samples}")
    corners = {corner for corner, _ in runs.values()}
    if len(corners) != 1:
        raise ValueError(f"{folder}: samples of several corners {sorted(corners)}")
    values = {name: [] for name in FIGURES}
    lost = []
    for k in sorted(runs):
        log_path = runs[k][1]
        if not log_path.is_file():
            raise ValueError(f"{log_path}: no log")
        log = log_path.read_text(errors="replace")
        if TRANSIENT_OP in log or NO_OP in log and not any(re.search(rf"^{name}\s*=", log, re.M)
                                                            for name in FIGURES):
            lost.append(k)
            continue
        for name in FIGURES:
            try:
                values[name].append(read_figure(log, name))
            except ValueError as error:
                raise ValueError(f"{log_path}: {error}") from None
    if len(lost) > samples - 2:
        raise ValueError(f"{folder}: {len(lost)} of {samples} samples found no operating point")
    return corners.pop(), min(runs), values, lost


def spread(values):
    count = len(values)
    mean = sum(values) / count
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (count - 1))
    return (mean, sigma, sigma / mean, min(values), max(values), mean + 3 * sigma)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("folders", nargs="+")
    args = parser.parse_args()
    if args.samples < 2:
        parser.error("at least 2 samples")
    lines = ["| corner | draw | figure | samples | " + " | ".join(COLUMNS) + " |",
             "|---" * (4 + len(COLUMNS)) + "|"]
    notes = []
    for folder in args.folders:
        try:
            corner, first, values, lost = read_samples(folder, args.samples)
        except ValueError as error:
            print(f"mismatch_summary: {error}", file=sys.stderr)
            return 1
        for name in FIGURES:
            mean, sigma, ratio, low, high, top = spread(values[name])
            cells = [f"{mean:.4g}", f"{sigma:.3g}", f"{100 * ratio:.2f} %", f"{low:.4g}", f"{high:.4g}",
                     f"{top:.4g}"]
            count = len(values[name])
            lines.append(f"| {corner} | {first} | {name} | {count} of {args.samples} | " + " | ".join(cells) + " |")
        if lost:
            notes.append(f"Lost at {corner}: sample " + ", ".join(map(str, lost))
                         + " found no DC operating point.")
    print("\n".join(lines + [""] * bool(notes) + notes))
    if notes:
        print("mismatch_summary: " + " ".join(notes), file=sys.stderr)
    return 1 if notes else 0


if __name__ == "__main__":
    sys.exit(main())
