"""Plot the stimulation steps at the electrode: the line, e and the electrode's
current, from a wrdata file of v(sin) v(e) ie_ma, ie_ma = -1e3 i(vbath) (benches/tile/stim.sp with
a wrdata line added before its drive check).

Usage: python3 doc/tile/plot_stim.py WRDATA OUT.png
"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

d = np.loadtxt(sys.argv[1])
# the wrdata column is -i(vbath) in mA, current out of the bath: negate it
t, sin, e, ie = d[:, 0] * 1e6, d[:, 1], d[:, 3], -d[:, 5]
keep = t <= 85
t, sin, e, ie = t[keep], sin[keep], e[keep], ie[keep]
fig, (a1, a2) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
a1.plot(t, sin, label="line sin", lw=1)
a1.plot(t, e, label="electrode pin e", lw=1, ls="--")
a1.set_ylabel("V")
a1.legend(loc="lower left", fontsize=8)
a1.grid(alpha=0.3)
a2.plot(t, ie, lw=1)
a2.set_ylabel("current into e, mA")
a2.set_xlabel("time, us")
a2.grid(alpha=0.3)
fig.suptitle("stim at tt: 1 V steps and a 2 V phase change into the electrode", fontsize=9)
fig.tight_layout()
fig.savefig(sys.argv[2], dpi=90)
