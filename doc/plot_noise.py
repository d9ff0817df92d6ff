#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_noise.py: input-referred noise density of the channel at each corner
# ----------------------------------------------------------------------------
"""Plots the noise_density bench's spectrum at each corner.

Usage: plot_noise.py NOISE_FOLDER TARGET CORNER ...

NOISE_FOLDER is the spec/noise_density folder of a signoff sim run, which holds
CORNER/noise_density.txt (frequency, inoise_spectrum, frequency,
onoise_spectrum, in V/sqrt(Hz)). Prints the density at 1 kHz and 10 kHz.
"""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from plot_corners import conditions  # noqa: E402


def main(folder, target, corners):
    folder = Path(folder)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in corners:
        run = folder / corner
        rows = np.loadtxt(run / "noise_density.txt", ndmin=2)
        if rows.shape[1] != 4 or len(rows) < 10 or not np.all(rows[:, 1] > 0):
            print(f"{run}: expected 4 columns of a positive spectrum, found {rows.shape}", file=sys.stderr)
            return 1
        density = rows[:, 1] * 1e9
        axes.loglog(rows[:, 0], density, label=f"{corner} ({conditions(run)})")
        at = np.interp(np.log10([1e3, 1e4]), np.log10(rows[:, 0]), np.log10(density))
        print(f"{corner}: {10 ** at[0]:.1f} nV/rtHz at 1 kHz, {10 ** at[1]:.1f} nV/rtHz at 10 kHz")

    # the specification's noise band
    axes.axvspan(100, 50e3, color="0.9", zorder=0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/$\\sqrt{\\mathrm{Hz}}$)")
    axes.set_xlim(1, 1e6)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="upper right", fontsize=7)
    axes.set_title("Input-referred noise, electrode included (noise_density bench)", fontsize=10)
    figure.tight_layout()
    figure.savefig(target)
    return 0


if __name__ == "__main__":
    if len(sys.argv) < 4:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2], sys.argv[3:]))
