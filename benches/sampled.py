#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sampled.py: figures of the held samples on the sampling capacitor
# ----------------------------------------------------------------------------
"""Reads the transient that a bench wrote with wrdata and prints its figures.

    python3 benches/sampled.py thd      [FILE]   -> thd_pct
    python3 benches/sampled.py function [FILE]   -> gain_db, settle_err_mv

FILE defaults to $SIGNOFF_DIR/tran.txt. The file holds wrdata's column pairs
(time, value) for v(cs), v(xdut.o2) and v(trk), in that order. For thd the
sampler is held in track and v(cs) is read every clock period over the last 3
signal periods; for function it is clocked and the held samples of the last
signal period are read.
"""

import math
import os
import sys

import numpy as np

PERIOD = 5e-6          # sampler clock period, s
HELD_AT = 2.52e-6      # read the held sample here, after the track switch opens
TRACK_END = 2.49e-6    # last instant of the track phase
F_SIGNAL = 1e3         # input frequency, Hz
AMPLITUDE = 0.5e-3     # input amplitude, V peak
HARMONICS = range(2, 10)

# Fit windows at the end of the run, in signal periods, and the order of the
# polynomial that takes out the high-pass transient. The clocked run is short
# and starts settled, so its one-period window takes a straight line only: a
# higher order would trade off against the fundamental over a single period.
THD_PERIODS, THD_DRIFT = 3, 4
FUNCTION_PERIODS, FUNCTION_DRIFT = 1, 1


class DataError(Exception):
    """The transient file is missing, garbled or too short."""


def read_wrdata(path, columns=3):
    """Time and value arrays of the first `columns` vectors of a wrdata file."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise DataError(f"cannot read {path}: {error}") from None
    if rows.shape[1] != 2 * columns or rows.shape[0] < 10:
        raise DataError(f"{path}: expected {2 * columns} columns of data, found {rows.shape[1]} in {rows.shape[0]} rows")
    time = rows[:, 0]
    if np.any(np.diff(time) < 0) or not np.all(np.isfinite(rows)):
        raise DataError(f"{path}: time is not monotonic or a value is not finite")
    return time, [rows[:, 2 * k + 1] for k in range(columns)]


def sample(time, value, offset, periods):
    """Values at offset + k * PERIOD, within a fit window of `periods` signal periods at the end of the run."""
    stop = time[-1]
    start = stop - periods / F_SIGNAL
    if start < time[0]:
        raise DataError(f"the run lasts {time[-1] - time[0]:.3g} s, shorter than the {periods}-period fit window")
    first = math.ceil((start - offset) / PERIOD)
    instants = offset + PERIOD * np.arange(first, first + int(round(periods / F_SIGNAL / PERIOD)))
    instants = instants[instants <= stop]
    return instants, np.interp(instants, time, value)


def fit(instants, values, drift_order):
    """Complex amplitudes of harmonics 1..9 of F_SIGNAL, with a slow drift fitted out."""
    span = instants - instants.mean()
    scale = span.max() if span.max() > 0 else 1
    columns = [(span / scale) ** order for order in range(drift_order + 1)]
    for harmonic in range(1, max(HARMONICS) + 1):
        phase = 2 * math.pi * harmonic * F_SIGNAL * instants
        columns += [np.cos(phase), np.sin(phase)]
    matrix = np.array(columns).T
    solution = np.linalg.lstsq(matrix, values, rcond=None)[0]
    pairs = solution[drift_order + 1:].reshape(-1, 2)
    return {harmonic: complex(a, -b) for harmonic, (a, b) in enumerate(pairs, start=1)}


def thd_pct(instants, values):
    harmonics = fit(instants, values, THD_DRIFT)
    fundamental = abs(harmonics[1])
    if fundamental == 0:
        raise DataError("no signal at the fundamental")
    return 100 * math.sqrt(sum(abs(harmonics[k]) ** 2 for k in HARMONICS)) / fundamental


def gain_db(instants, values):
    return 20 * math.log10(abs(fit(instants, values, FUNCTION_DRIFT)[1]) / AMPLITUDE)


def settle_err_mv(cs_track_end, input_track_end):
    """Largest deviation of the sampled value from the buffer's input, less its mean offset."""
    error = np.asarray(cs_track_end) - np.asarray(input_track_end)
    return 1e3 * float(np.max(np.abs(error - error.mean())))


def check_clock(time, track):
    """The held samples must fall in hold and the track-end samples in track."""
    _, at_held = sample(time, track, HELD_AT, FUNCTION_PERIODS)
    _, at_end = sample(time, track, TRACK_END, FUNCTION_PERIODS)
    middle = (track.max() + track.min()) / 2
    if track.max() - track.min() <= 0 or np.any(at_held > middle) or np.any(at_end < middle):
        raise DataError("the sampling instants do not match the track clock")


def check_held_in_track(time, track):
    """Over the thd window the track clock must stay high, at least half of its largest value."""
    window = time >= time[-1] - THD_PERIODS / F_SIGNAL
    if track[window].max() <= 0 or np.any(track[window] < track[window].max() / 2):
        raise DataError("the sampler is not held in track over the fit window")


def main(argv):
    if len(argv) < 2 or argv[1] not in ("thd", "function"):
        print("usage: sampled.py thd|function [FILE]", file=sys.stderr)
        return 2
    path = argv[2] if len(argv) > 2 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "tran.txt")
    try:
        time, (cs, buffer_in, track) = read_wrdata(path)
        if argv[1] == "thd":
            check_held_in_track(time, track)
            instants, values = sample(time, cs, 0.0, THD_PERIODS)
            print(f"thd_pct = {thd_pct(instants, values):.6g}")
        else:
            check_clock(time, track)
            instants, held = sample(time, cs, HELD_AT, FUNCTION_PERIODS)
            print(f"gain_db = {gain_db(instants, held):.6g}")
            _, cs_end = sample(time, cs, TRACK_END, FUNCTION_PERIODS)
            _, in_end = sample(time, buffer_in, TRACK_END, FUNCTION_PERIODS)
            print(f"settle_err_mv = {settle_err_mv(cs_end, in_end):.6g}")
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
