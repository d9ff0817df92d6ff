# ----------------------------------------------------------------------------
# procedure.py: trim of one part on a tester, and its record
# ----------------------------------------------------------------------------
"""Trim one part: search its code on a tester and build the part's record.

The part has been powered at the trim conditions with rst high until
plan.POWER_UP_SETTLE_S after its supply came up, and then left with rst low
for plan.POWER_UP_WAIT_S.
Each code is set on t4..t0 and held for plan.CODE_CHANGE_WAIT_S before its
sweep. Every sweep must hold the plan's points, be taken at the trim
conditions and show the channel's midband gain; the search (trim/trim.py)
then picks the code, code 11 is measured too if the search passed it by, and
the part is left at its code. Any failure raises TrimError, and no record is
made.
"""

import json
import os
import re
import tempfile
from pathlib import Path

from . import plan
from .trim import NOMINAL_CODE, TARGET_HZ, TrimError, bits, search, upper_corner

# the specification's midband gain: a channel still settling, or latched at a
# rail, reads far outside it
MIDBAND_DB = (59.5, 60.5)
# the specification's upper corner: the nearest code lands within half a step
# (at most 3 %), so a part outside it has a DAC step missing or doubled
LANDING_HZ = (45e3, 55e3)
PART = re.compile(r"^[A-Za-z0-9][A-Za-z0-9._-]*$")
RECORD_VERSION = 1


def trim_part(tester, part):
    """The record (a dict) of one part trimmed on tester."""
    check_part(part)
    sweeps = []

    def measure(code):
        tester.set_trim(bits(code))
        tester.wait(plan.CODE_CHANGE_WAIT_S)
        try:
            frequency, gain_db = tester.measure_gain(plan.FREQUENCIES_HZ)
            frequency, gain_db = [float(one) for one in frequency], [float(one) for one in gain_db]
            temp_c, vdd_v = (float(one) for one in tester.conditions())
            check_sweep(frequency, gain_db, temp_c, vdd_v)
            corner = upper_corner(frequency, gain_db)
            if corner <= plan.FREQUENCIES_HZ[1]:
                raise TrimError(f"the corner lies below {plan.FREQUENCIES_HZ[1]:.6g} Hz, the plan's first point "
                                "above the reference")
        except TrimError as error:
            raise TrimError(f"code {code}: {error}") from None
        sweeps.append({"code": code, "temp_c": temp_c, "vdd_v": vdd_v, "corner_hz": corner,
                       "frequency_hz": frequency, "gain_db": gain_db})
        return frequency, gain_db

    code, corners = search(measure)
    if NOMINAL_CODE not in corners:
        measure(NOMINAL_CODE)
    corner_of = {sweep["code"]: sweep["corner_hz"] for sweep in sweeps}
    trimmed = corner_of[code]
    if not LANDING_HZ[0] <= trimmed <= LANDING_HZ[1]:
        raise TrimError(f"code {code} gives {trimmed:.5g} Hz, outside {LANDING_HZ[0]:g} to {LANDING_HZ[1]:g} Hz")
    tester.set_trim(bits(code))

    return {
        "record": RECORD_VERSION,
        "part": part,
        "code": code,
        "bits_t4_t0": list(bits(code)),
        "corner_hz": trimmed,
        "untrimmed_code": NOMINAL_CODE,
        "untrimmed_corner_hz": corner_of[NOMINAL_CODE],
        "target_hz": TARGET_HZ,
        "conditions": {"temp_c": plan.TEMP_C, "vdd_v": plan.VDD_V},
        "sweeps": sweeps,
    }


def check_part(part):
    if not isinstance(part, str) or not PART.match(part):
        raise TrimError(f"part id {part!r} must be letters, digits, '.', '_' or '-', starting with a letter or digit")


def check_sweep(frequency, gain_db, temp_c, vdd_v):
    """Raise TrimError unless a sweep holds the plan's points, at the trim conditions, with the midband gain."""
    if abs(temp_c - plan.TEMP_C) > plan.TEMP_TOLERANCE_C or abs(vdd_v - plan.VDD_V) > plan.VDD_TOLERANCE_V:
        raise TrimError(f"measured at {temp_c:g} C and {vdd_v:g} V, not at {plan.TEMP_C:g} C and {plan.VDD_V:g} V")
    if len(frequency) != len(gain_db):
        raise TrimError(f"the sweep has {len(frequency)} frequencies and {len(gain_db)} gains")
    plan.check_points(frequency)
    reference = gain_db[plan.FREQUENCIES_HZ.index(plan.REFERENCE_HZ)]
    if not MIDBAND_DB[0] <= reference <= MIDBAND_DB[1]:
        raise TrimError(f"the gain at {plan.REFERENCE_HZ:g} Hz is {reference:.4g} dB, outside "
                        f"{MIDBAND_DB[0]:g} to {MIDBAND_DB[1]:g} dB: the channel is not up or not settled")


def write_record(record, folder, replace=False):
    """Write record as folder/PART.json, all at once, and return its path.

    A part's record is never overwritten unless replace is set.
    """
    check_part(record["part"])
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{record['part']}.json"
    handle, temporary = tempfile.mkstemp(dir=folder, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            json.dump(record, stream, indent=1)
            stream.write("\n")
        if replace:
            os.replace(temporary, path)
        else:
            os.link(temporary, path)
    except FileExistsError:
        raise TrimError(f"{path} exists already, and a part's record is never overwritten") from None
    finally:
        if os.path.exists(temporary):
            os.unlink(temporary)
    return path
