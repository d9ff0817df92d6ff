#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_corners.py: the channel's frequency response at each corner, trimmed
# ----------------------------------------------------------------------------
"""Plots the ac bench's response.txt at each corner's trim code.

Usage: plot_corners.py AC_FOLDER TARGET CORNER=CODE ...

AC_FOLDER is the spec/ac folder of a `signoff sim ... ac --at code=...` run,
which holds one folder a point, CORNER_code_CODE.0, with the run's deck and
response.txt (frequency, vdb(out), frequency, vdb(xdut.o1)).
"""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def conditions(run):
    """The corner's process, supply, temperature and passives from the deck's title."""
    title = (run / "run.sp").read_text().splitlines()[0]
    words = title.removeprefix("* run at ").split(", ")
    return ", ".join(word for word in words if not word.startswith("hbt"))


def main(folder, target, choices):
    folder = Path(folder)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for choice in choices:
        corner, _, code = choice.partition("=")
        run = folder / f"{corner}_code_{float(code)}"
        rows = np.loadtxt(run / "response.txt", ndmin=2)
        if rows.shape[1] != 4 or len(rows) < 10:
            print(f"{run}: expected 4 columns and a sweep, found {rows.shape}", file=sys.stderr)
            return 1
        axes.semilogx(rows[:, 0], rows[:, 1], label=f"{corner} ({conditions(run)}), code {int(code)}")

    # the specification's upper corner band
    axes.axvspan(45e3, 55e3, color="0.85", zorder=0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain, electrode source to out (dB)")
    axes.set_xlim(1, 1e7)
    axes.set_ylim(0, 70)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower center", fontsize=7)
    axes.set_title("Frequency response after trim (ac bench)", fontsize=10)
    figure.tight_layout()
    figure.savefig(target)
    return 0


if __name__ == "__main__":
    if len(sys.argv) < 4:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2], sys.argv[3:]))
