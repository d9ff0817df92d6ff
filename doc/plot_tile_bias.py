"""Plots of the tile bias, the power-on reset and the level shifters.

usage: plot_tile_bias.py POR_LS.txt TBIAS_STARTUP.txt OUT_DIR
POR_LS.txt: wrdata of benches/tile/por_ls.sp (time, value pairs: vdd, vddd,
safe, ls y, lsh y for order A, then order B). TBIAS_STARTUP.txt: wrdata of
benches/tile/tbias_startup.sp (vdd, core current, one output's current).
"""
import sys
import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

por, tb, out = sys.argv[1], sys.argv[2], sys.argv[3]

d = np.loadtxt(por)
t = d[:, 0] * 1e6
v = d[:, 1::2]
fig, axes = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
for ax, k, title in ((axes[0], 0, "A: vdd first (0-10 us), vddd at 20-30 us"),
                     (axes[1], 5, "B: vddd first (0-10 us), vdd at 20-30 us")):
    ax.plot(t, v[:, k], label="vdd", color="0.6", lw=2)
    ax.plot(t, v[:, k + 1], label="vddd", color="0.3", ls=":")
    ax.plot(t, v[:, k + 2], label="safe (por)")
    ax.plot(t, v[:, k + 3], label="ls y (a = 1)", ls="--")
    ax.plot(t, v[:, k + 4], label="lsh y (a = 0)", ls="-.")
    ax.set_ylabel("V")
    ax.set_title(title, fontsize=9)
    ax.set_xscale("symlog", linthresh=40)
    ax.grid(True, alpha=0.3)
axes[0].legend(fontsize=7, loc="center right")
axes[1].set_xlabel("time (us), linear to 40 us, then logarithmic")
fig.tight_layout()
fig.savefig(out + "/por_ls.png", dpi=90)

d = np.loadtxt(tb)
t = d[:, 0] * 1e6
fig, ax = plt.subplots(figsize=(7, 3))
ax.plot(t, d[:, 1] / 3.3, color="0.6", lw=2, label="vdd / 3.3 V")
ax.plot(t, d[:, 3] * 1e6, label="core current (uA)")
ax.plot(t, d[:, 5] * 1e6, label="one output (uA)", ls="--")
ax.set_xlim(0, 60)
ax.set_ylim(0, 2)
ax.set_xlabel("time (us)")
ax.grid(True, alpha=0.3)
ax.legend(fontsize=7)
ax.set_title("tbias after a 10 us supply ramp, tt", fontsize=9)
fig.tight_layout()
fig.savefig(out + "/tbias_startup.png", dpi=90)
