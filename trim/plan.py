# ----------------------------------------------------------------------------
# plan.py: the tester's sweep plan for trim
# ----------------------------------------------------------------------------
"""Where and how the tester measures the channel's gain during trim.

The procedure (trim/procedure.py) asks for these points, and the simulated
tester (trim/bench.py) reads its .ac at them, so a change here moves both.
"""

import math

from .trim import REFERENCE_HZ, TrimError

# trim conditions and how far the tester may be from them
TEMP_C = 27.0
VDD_V = 3.3
TEMP_TOLERANCE_C = 1.0      # the corner moves about 0.1 %/K
VDD_TOLERANCE_V = 0.01      # and about 0.1 % per 10 mV

# Points: the midband reference, then 20 a decade on the grid 10^(k/20) Hz from
# 20 kHz to 158 kHz. 100 kHz is left out: it is the Nyquist frequency of the
# column ADC at 200 kS/s, where a sampled tone's amplitude depends on its
# phase. Between points 12 % apart the log-linear -3 dB point is within 0.2 %
# of the one found at 40 a decade (ac bench at tt); one code moves the corner
# by 2 to 5 %.
POINTS_PER_DECADE = 20
FIRST_STEP, LAST_STEP = 86, 104           # 10^(86/20) = 19.95 kHz, 10^(104/20) = 158.5 kHz
NYQUIST_STEP = 100                        # 100 kHz
FREQUENCIES_HZ = (REFERENCE_HZ,) + tuple(10 ** (step / POINTS_PER_DECADE)
                                         for step in range(FIRST_STEP, LAST_STEP + 1) if step != NYQUIST_STEP)

# Stimulus at the bath, 0.3 V peak at the output. Under a 50 kHz tone the
# output's mean rises, by 32 mV in its first 2.6 ms (benches/settle_code.sp at
# tt), so the tone keeps margin inside the rated vcm +- 0.5 V.
TONE_PEAK_V = 0.3e-3
RELATIVE_TOLERANCE = 1e-6   # a measured point's frequency against the plan's

# Tester timing. The part powers up in settle mode: rst high from the start of
# the supply ramp until POWER_UP_SETTLE_S after it, then low. Its output is
# then within 10 mV of rest 100 to 150 ms after a 10 us ramp at tt, ss and ff
# with the passives at wcs and bcs (benches/settle_power.sp, bursts every 50 to
# 100 ms; 113 ms at tt from the powerup bench's continuous output), as stage
# 2's pseudo-resistor stack re-centres. The wait holds more than three times
# the slowest of them.
POWER_UP_SETTLE_S = 100e-6       # rst high after the ramp, as in the benches
POWER_UP_SETTLED_S = 0.15        # slowest measured, tt and ff at 27 C and 3.3 V
POWER_UP_WAIT_S = 0.5
CODE_CHANGE_WAIT_S = 0.1e-3      # ib_s2 within 0.1 % in 3.3 us, the 50 kHz gain within 0.1 dB in 20 us
REFERENCE_SETTLE_S = 8e-3        # 5 time constants of the 100 Hz high-pass
REFERENCE_WINDOW_S = 10e-3       # 10 periods
POINT_SETTLE_S = 0.1e-3          # 30 time constants of the 50 kHz pole
POINT_WINDOW_S = 5e-3            # 6 mVrms output noise: 0.3 % in the corner, one sigma


def check_points(frequency):
    """Raise TrimError unless frequency holds exactly the plan's points, in order."""
    frequency = [float(value) for value in frequency]
    if len(frequency) != len(FREQUENCIES_HZ):
        raise TrimError(f"the sweep has {len(frequency)} of the plan's {len(FREQUENCIES_HZ)} points")
    if not all(map(math.isfinite, frequency)):
        raise TrimError("a frequency of the sweep is not a finite number")
    misses = [index for index, (value, planned) in enumerate(zip(frequency, FREQUENCIES_HZ))
              if abs(value - planned) > RELATIVE_TOLERANCE * planned]
    if not misses:
        return
    if all(abs(value - planned) <= RELATIVE_TOLERANCE * planned
           for value, planned in zip(sorted(frequency), FREQUENCIES_HZ)):
        raise TrimError("the sweep's frequencies are the plan's, out of order")
    index = misses[0]
    raise TrimError(f"point {index + 1} of the sweep is at {frequency[index]:.6g} Hz, "
                    f"where the plan has {FREQUENCIES_HZ[index]:.6g} Hz")


def pick(frequency, gain_db):
    """(frequency, gain_db) at the plan's points, taken from a finer sweep that holds them all."""
    frequency, gain_db = [float(value) for value in frequency], [float(value) for value in gain_db]
    if len(frequency) != len(gain_db):
        raise TrimError(f"the sweep has {len(frequency)} frequencies and {len(gain_db)} gains")
    picked_frequency, picked_gain = [], []
    for planned in FREQUENCIES_HZ:
        index = min(range(len(frequency)), key=lambda one: abs(frequency[one] - planned), default=None)
        if index is None or abs(frequency[index] - planned) > RELATIVE_TOLERANCE * planned:
            raise TrimError(f"the sweep holds no point at the plan's {planned:.6g} Hz")
        picked_frequency.append(frequency[index])
        picked_gain.append(gain_db[index])
    return picked_frequency, picked_gain
