# ----------------------------------------------------------------------------
# trim.py: production trim of the channel's upper corner
# ----------------------------------------------------------------------------
"""Pick the 5-bit trim code that puts the upper corner nearest 50 kHz.

The tester sets a code on t4..t0, measures the channel's frequency response
(frequency in Hz, gain in dB) and hands it to `search` through a callable
(trim/procedure.py). The upper corner rises with the code, since a larger code
gives stage 2 more bias current and so more gm. The search checks that
direction at both ends of the range and at the middle code, where the DAC's
largest bit switches, then narrows the bracket. The DAC current is DAC_BASE +
code units and the corner follows a power of it, so each later step
interpolates the logarithm of the corner in the logarithm of the current
between the bracket's ends; if two such steps have not closed the bracket, the
search bisects. Trim is done once per part at 27 C and 3.3 V.
"""

import math

TARGET_HZ = 50e3
REFERENCE_HZ = 1e3     # midband reference for the -3 dB point
CODES = 32
NOMINAL_CODE = 11
DAC_BASE = 14          # units of the DAC at code 0; each code adds one
INTERPOLATED_STEPS = 2


class TrimError(Exception):
    """The response or the part cannot be trimmed."""


def upper_corner(frequency, gain_db, reference_hz=REFERENCE_HZ):
    """Frequency above reference_hz at which the gain first falls 3 dB below its value there."""
    if frequency is None or gain_db is None:
        raise TrimError("no sweep was measured")
    frequency, gain_db = list(map(float, frequency)), list(map(float, gain_db))
    if len(frequency) != len(gain_db) or len(frequency) < 3:
        raise TrimError(f"the sweep has {len(frequency)} frequencies and {len(gain_db)} gains")
    if not all(map(math.isfinite, frequency + gain_db)) or min(frequency) <= 0:
        raise TrimError("the sweep holds a value that is not a positive finite number")
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise TrimError("the sweep's frequencies do not rise")
    if not frequency[0] <= reference_hz <= frequency[-1]:
        raise TrimError(f"the sweep {frequency[0]:g} to {frequency[-1]:g} Hz misses the {reference_hz:g} Hz reference")

    logs = [math.log(f) for f in frequency]
    reference = _interpolate(math.log(reference_hz), logs, gain_db)
    level = reference - 3.0
    for index in range(1, len(frequency)):
        if frequency[index] > reference_hz and gain_db[index] < level:
            if gain_db[index - 1] < level:
                raise TrimError("the gain is already 3 dB down at the reference")
            share = (gain_db[index - 1] - level) / (gain_db[index - 1] - gain_db[index])
            return math.exp(logs[index - 1] + share * (logs[index] - logs[index - 1]))
    raise TrimError("the gain never falls 3 dB within the sweep")


def _interpolate(x, xs, ys):
    for index in range(1, len(xs)):
        if xs[index] >= x:
            share = (x - xs[index - 1]) / (xs[index] - xs[index - 1])
            return ys[index - 1] + share * (ys[index] - ys[index - 1])
    return ys[-1]


def search(measure, target_hz=TARGET_HZ, codes=CODES):
    """Return (code, corners): the chosen code and {code: upper corner in Hz} of every code measured.

    measure(code) returns (frequency, gain_db) of the part set to that code.
    """
    corners = {}

    def corner(code):
        if code not in corners:
            corners[code] = upper_corner(*_sweep(measure, code))
        return corners[code]

    low, high = 0, codes - 1
    if not corner(high) > corner(low):
        raise TrimError(f"reversed trim: the corner is {corner(low):.4g} Hz at code {low} and {corner(high):.4g} Hz at code {high}")
    if not corner(low) <= target_hz <= corner(high):
        raise TrimError(f"{target_hz:g} Hz lies outside the trim range {corner(low):.4g} to {corner(high):.4g} Hz")

    step = 0
    while high - low > 1:
        if 1 <= step <= INTERPOLATED_STEPS:
            guess = round(_interpolate_code(low, high, corner(low), corner(high), target_hz))
            middle = min(max(guess, low + 1), high - 1)
        else:
            middle = (low + high) // 2
        step += 1
        if not corner(low) <= corner(middle) <= corner(high):
            raise TrimError(f"the corner is not monotonic in the code near code {middle}")
        if corner(middle) <= target_hz:
            low = middle
        else:
            high = middle

    code = min((low, high), key=lambda one: abs(math.log(corner(one) / target_hz)))
    return code, corners


def _interpolate_code(low, high, corner_low, corner_high, target_hz):
    """The code at which a power law of the DAC current through both ends of the bracket meets the target."""
    current_low, current_high = DAC_BASE + low, DAC_BASE + high
    share = math.log(target_hz / corner_low) / math.log(corner_high / corner_low)
    return current_low * (current_high / current_low) ** share - DAC_BASE


def _sweep(measure, code):
    result = measure(code)
    if not result or len(result) != 2:
        raise TrimError(f"no sweep was measured at code {code}")
    return result


def bits(code):
    """(t4, t3, t2, t1, t0) of a code."""
    if not 0 <= code < CODES:
        raise TrimError(f"code {code} is outside 0 to {CODES - 1}")
    return tuple((code >> bit) & 1 for bit in range(4, -1, -1))
