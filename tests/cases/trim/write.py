#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# write.py: recorded trim sweeps of known parts
# ----------------------------------------------------------------------------
"""Writes the recorded sweeps that tests/test_trim_procedure.py replays.

    python3 tests/cases/trim/write.py [FOLDER]

Each part's response is a 100 Hz high-pass, a pole at its upper corner and the
first stage's pole at 600 kHz, 60 dB in band. The corner follows the DAC
current to the power 0.75: corner(code) = corner at code 11 x ((14 + code) /
25) ** 0.75. A good part gets a file for each code that its search measures;
a faulty part gets the file that shows its fault, or one good file and no
other.
"""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
from trim import plan, tester, trim  # noqa: E402

FIRST_STAGE_HZ = 600e3
LOWER_HZ = 100.0
POWER = 0.75

# part: (corner at code 11 in Hz, whether the corner falls with the code)
GOOD = {"typical": (50.6e3, False), "fast": (61.5e3, False), "slow": (41.2e3, False)}
WRONG = {"reversed": (50.6e3, True), "double": (101.2e3, False), "half": (25.3e3, False)}


def corner(part, code):
    """The pole that sets a part's upper corner at a code."""
    at_nominal, reversed_trim = {**GOOD, **WRONG}[part]
    code = trim.CODES - 1 - code if reversed_trim else code
    return at_nominal * ((trim.DAC_BASE + code) / (trim.DAC_BASE + trim.NOMINAL_CODE)) ** POWER


def gain_db(frequency, pole_hz):
    """Gain of the channel's response with its upper pole at pole_hz."""
    magnitude = 1000.0
    magnitude *= (frequency / LOWER_HZ) / math.hypot(1, frequency / LOWER_HZ)
    magnitude /= math.hypot(1, frequency / pole_hz)
    magnitude /= math.hypot(1, frequency / FIRST_STAGE_HZ)
    return 20 * math.log10(magnitude)


def sweep(part, code):
    return [gain_db(frequency, corner(part, code)) for frequency in plan.FREQUENCIES_HZ]


def write(folder, part, code, gains, temp_c=plan.TEMP_C, vdd_v=plan.VDD_V, frequencies=plan.FREQUENCIES_HZ):
    path = tester.sweep_path(Path(folder) / part, code)
    path.parent.mkdir(parents=True, exist_ok=True)
    tester.write_sweep(path, part, code, temp_c, vdd_v, frequencies, gains)


def measured_codes(part):
    """The codes that the search measures on a part, and code 11 on a good one."""
    codes = []

    def measure(code):
        codes.append(code)
        return plan.FREQUENCIES_HZ, sweep(part, code)

    try:
        trim.search(measure)
    except trim.TrimError:
        pass
    return sorted(set(codes) | ({trim.NOMINAL_CODE} if part in GOOD else set()))


def write_all(folder):
    # good parts, and parts whose corner is reversed, or off by a factor of 2
    for part in (*GOOD, *WRONG):
        for code in measured_codes(part):
            write(folder, part, code, sweep(part, code))

    # faulty sweeps at code 31, the first code that the search measures
    frequencies, gains = list(plan.FREQUENCIES_HZ), sweep("typical", 31)
    write(folder, "truncated", 31, gains[:12], frequencies=frequencies[:12])
    swapped = frequencies[:]
    swapped[5], swapped[6] = swapped[6], swapped[5]
    write(folder, "unsorted", 31, [gains[frequencies.index(one)] for one in swapped], frequencies=swapped)
    write(folder, "not_a_number", 31, gains[:8] + [math.nan] + gains[9:])
    write(folder, "flat", 31, [60.0] * len(frequencies))
    write(folder, "latched", 31, [-48.0] * len(frequencies))
    write(folder, "hot", 31, gains, temp_c=70.0)
    # code 31 is there, code 0 is not
    write(folder, "missing", 31, gains)


if __name__ == "__main__":
    write_all(Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent)
