#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_trim.py: upper corner against trim code at each corner
# ----------------------------------------------------------------------------
"""Plots the ac bench's fh_khz at every trim code, one curve a corner.

Usage: plot_trim.py AC_FOLDER TARGET CORNER=CODE ...

AC_FOLDER is the spec/ac folder of a `signoff sim ... ac --at code=0,...,31`
run, which holds one folder a point, CORNER_code_CODE.0, whose run.log has the
bench's printed "fh_khz = VALUE". CODE is the corner's trim code, marked on
its curve. Prints each corner's span and its largest and smallest step.
"""

import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from plot_corners import conditions  # noqa: E402

CODES = range(32)
FIGURE = re.compile(r"^fh_khz\s*=\s*(\S+)\s*$", re.M)


def upper_corner(run):
    """The bench's printed fh_khz, or an error naming the run."""
    found = FIGURE.findall((run / "run.log").read_text())
    if len(found) != 1:
        raise ValueError(f"{run}: expected one fh_khz, found {len(found)}")
    return float(found[0])


def main(folder, target, choices):
    folder = Path(folder)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for choice in choices:
        corner, _, chosen = choice.partition("=")
        runs = [folder / f"{corner}_code_{float(code)}" for code in CODES]
        try:
            fh = np.array([upper_corner(run) for run in runs])
        except (OSError, ValueError) as error:
            print(error, file=sys.stderr)
            return 1
        steps = np.diff(fh) / fh[:-1] * 100
        line, = axes.plot(CODES, fh, ".-", label=f"{corner} ({conditions(runs[0])})")
        axes.plot(int(chosen), fh[int(chosen)], "o", color=line.get_color(), markerfacecolor="none", markersize=9)
        print(f"{corner}: code 0 {fh[0]:.2f} kHz, code 31 {fh[-1]:.2f} kHz, "
              f"code {int(chosen)} {fh[int(chosen)]:.2f} kHz, steps {steps.min():.2f} to {steps.max():.2f} %")

    # the specification's band after trim
    axes.axhspan(45, 55, color="0.85", zorder=0)
    axes.set_xlabel("trim code (t4..t0)")
    axes.set_ylabel("upper corner (kHz)")
    axes.set_xlim(-0.5, 31.5)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper left", fontsize=7)
    axes.set_title("Upper corner against trim code (ac bench; circles: trim code)", fontsize=10)
    figure.tight_layout()
    figure.savefig(target)
    return 0


if __name__ == "__main__":
    if len(sys.argv) < 4:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2], sys.argv[3:]))
