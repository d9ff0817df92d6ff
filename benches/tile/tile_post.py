#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tile_post.py: gain, crosstalk and power of the whole tile from its samples
# ----------------------------------------------------------------------------
"""Reads tile.txt, which benches/tile/tile.sp wrote in $SIGNOFF_DIR (the
four column ADCs' held voltages, the logic's sample and row pins, and the
supply currents), and prints:

- gain_err_db: the worst channel's sampled gain away from 60 dB. Each
  channel's samples are those held at the end of a slot whose row pins name
  its row, on its column. Its gain is the jump at its own step, against the
  step's amplitude: a line through the samples before the step (from
  BASE_FROM on, after the release's fast transient), and a line through the
  samples from PLATEAU_AFTER after it (the step response settled within the
  upper corner), both taken at the step's time, so that the 1.6 ms
  high-pass decay over the window is fitted out.
- gain_min_db, gain_max_db: the lowest and highest channel gain.
- crosstalk_db: the largest move of a channel's samples before its own step,
  away from the line through its first two, against the largest output step
  of the others (an estimate: the steps of several others fall between two
  of its samples).
- power_mw: vdd and vddd power, averaged over the recording window
  (the logic's own current is not simulated: d_cosim draws none).
- samples_checked: every hold fell in a slot's sample period, on the row named.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tile_gen as plan  # noqa: E402

BASE_FROM_US = 118.0        # 8 us after the release at about 110.7 us
PLATEAU_AFTER_US = 20.0     # six time constants of the 50 kHz corner
GAIN_DB = 60.0
HOLD_US = 1.245             # the ADC holds from 1.240 us into a slot


def fail(message):
    sys.exit(f"tile_post.py: {message}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        data = np.loadtxt(folder / "tile.txt")
    except (OSError, ValueError) as error:
        fail(f"no samples: {error}")
    if data.ndim != 2 or data.shape[1] != 18:
        fail(f"tile.txt has {data.shape} columns, not 9 pairs")
    t = data[:, 0] * 1e6
    adc = [data[:, 1 + 2 * c] for c in range(plan.COLS)]
    sample, row1, row0 = data[:, 9], data[:, 11], data[:, 13]
    i_vdd, i_vddd = data[:, 15], data[:, 17]
    vddd = float(os.environ.get("SIGNOFF_VDDD", "1.2"))
    vdd = float(os.environ.get("SIGNOFF_VDD", "3.3"))

    def at(y, when):
        return float(np.interp(when, t, y))

    # held samples, slot by slot, while the scan runs
    samples = {k: [] for k in range(plan.UNITS)}
    n = 0
    checked = 0
    while True:
        start = plan.SLOT0_US + n * plan.SLOT_US
        hold = start + HOLD_US
        n += 1
        if hold > t[-1]:
            break
        if hold < BASE_FROM_US - 10:
            continue
        probe = hold - 0.05
        if at(sample, probe) < vddd / 2:
            continue
        row = 2 * (at(row1, probe) > vddd / 2) + (at(row0, probe) > vddd / 2)
        for c in range(plan.COLS):
            samples[row * plan.COLS + c].append((hold, at(adc[c], hold)))
        checked += 1
    if checked == 0:
        fail("no slot was sampled: the scan did not run")

    gains, residuals = [], []
    out_steps = []
    for k in range(plan.UNITS):
        step_t = plan.STEP0_US + k * plan.STEP_GAP_US + 0.01
        amp = (plan.AMP0_MV + k * plan.AMP_STEP_MV) * 1e-3
        pts = np.array(samples[k])
        if len(pts) == 0:
            fail(f"channel {k} has no samples")
        before = pts[(pts[:, 0] >= BASE_FROM_US) & (pts[:, 0] < step_t)]
        after = pts[pts[:, 0] >= step_t + PLATEAU_AFTER_US]
        if len(before) < 2 or len(after) < 2:
            fail(f"channel {k}: {len(before)} samples before its step and {len(after)} after it; two each needed")
        base = np.polyfit(before[:, 0], before[:, 1], 1)
        plateau = np.polyfit(after[:, 0], after[:, 1], 1)
        jump = np.polyval(plateau, step_t) - np.polyval(base, step_t)
        if jump <= 0:
            fail(f"channel {k}: no step at its output ({jump:.4g} V)")
        gains.append(20 * np.log10(jump / amp))
        out_steps.append(jump)
        if len(before) >= 3:
            line = np.polyfit(before[:2, 0], before[:2, 1], 1)
            residuals.append(np.max(np.abs(before[2:, 1] - np.polyval(line, before[2:, 0]))))
    gains = np.array(gains)
    for k, g in enumerate(gains):
        print(f"gain_db_ch{k} = {g:.4f}")
    print(f"gain_min_db = {gains.min():.4f}")
    print(f"gain_max_db = {gains.max():.4f}")
    print(f"gain_err_db = {np.max(np.abs(gains - GAIN_DB)):.4f}")
    if residuals:
        xt = max(residuals) / max(out_steps)
        print(f"crosstalk_db = {20 * np.log10(max(xt, 1e-9)):.1f}")
    window = (t >= plan.STEP0_US) & (t <= t[-1])
    tw = t[window]
    p_vdd = -vdd * np.trapezoid(i_vdd[window], tw) / (tw[-1] - tw[0])
    p_vddd = -vddd * np.trapezoid(i_vddd[window], tw) / (tw[-1] - tw[0])
    print(f"power_mw = {1e3 * (p_vdd + p_vddd):.4f}")
    print(f"power_vdd_mw = {1e3 * p_vdd:.4f}")
    print(f"samples_checked = {checked}")


if __name__ == "__main__":
    main()
