#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_response.py: the channel's frequency response, for the datasheet
# ----------------------------------------------------------------------------
"""Plots the ac bench's response.txt (wrdata of vdb(out) and vdb(xdut.o1))."""

import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(source, target):
    rows = np.loadtxt(source, ndmin=2)
    if rows.shape[1] != 4:
        print(f"{source}: expected 4 columns, found {rows.shape[1]}", file=sys.stderr)
        return 1
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.semilogx(rows[:, 0], rows[:, 1], label="channel output")
    axes.semilogx(rows[:, 2], rows[:, 3], "--", label="first stage output")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_ylim(0, 70)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower center")
    axes.set_title("Frequency response, tt, 3.3 V, 27 C, code 11 (ac bench)")
    figure.tight_layout()
    figure.savefig(target)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], sys.argv[2]))
