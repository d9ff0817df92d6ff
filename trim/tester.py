# ----------------------------------------------------------------------------
# tester.py: tester interface and the replay tester
# ----------------------------------------------------------------------------
"""The tester that trim drives, and a tester that replays recorded sweeps.

A tester has four methods:

    conditions()              (temperature in C, supply in V) of the part now
    set_trim(bits)            drive t4..t0 to bits, a tuple (t4, t3, t2, t1, t0) of 0 and 1
    wait(seconds)             let the part settle
    measure_gain(frequencies) (frequencies, gains in dB) of the channel, out against the bath

Each recorded sweep is a text file code_NN.txt (NN the code, two digits) in
one folder a part. Lines starting with # are comments, and those of the form
"# key = value" are its header. The header gives part, code, temp_c and
vdd_v; every other line holds a frequency in Hz and a gain in dB, separated
by blanks, one line a point in the plan's order:

    # trim sweep
    # part = P0001
    # code = 11
    # temp_c = 27
    # vdd_v = 3.3
    # frequency_hz gain_db
    1000 59.93
    19952.6 59.30
"""

import math
import re
from pathlib import Path

from .trim import TrimError

HEADER = re.compile(r"^#\s*(\w+)\s*=\s*(\S+)\s*$")


def sweep_path(folder, code):
    return Path(folder) / f"code_{code:02d}.txt"


def code_of(bits):
    """The code of (t4, t3, t2, t1, t0)."""
    if len(bits) != 5 or any(bit not in (0, 1) for bit in bits):
        raise TrimError(f"{bits} is not five trim bits")
    return sum(bit << (4 - index) for index, bit in enumerate(bits))


def read_sweep(path):
    """(header, frequency, gain_db) of one recorded sweep."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TrimError(f"no sweep in {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise TrimError(f"{path} is not text") from None

    header, frequency, gain_db = {}, [], []
    for number, line in enumerate(lines, 1):
        if line.startswith("#"):
            match = HEADER.match(line)
            if match:
                header[match.group(1)] = match.group(2)
            continue
        if not line.strip():
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != 2:
            raise TrimError(f"{path}, line {number}: expected a frequency and a gain, found {line.strip()!r}")
        if not all(map(math.isfinite, values)):
            raise TrimError(f"{path}, line {number}: {line.strip()!r} is not two finite numbers")
        frequency.append(values[0])
        gain_db.append(values[1])

    missing = [key for key in ("part", "code", "temp_c", "vdd_v") if key not in header]
    if missing:
        raise TrimError(f"{path} has no {', '.join(missing)} in its header")
    try:
        header["code"] = int(header["code"])
        header["temp_c"] = float(header["temp_c"])
        header["vdd_v"] = float(header["vdd_v"])
    except ValueError as error:
        raise TrimError(f"{path}: a header value is not a number ({error})") from None
    return header, frequency, gain_db


def write_sweep(path, part, code, temp_c, vdd_v, frequency, gain_db):
    """Write one sweep in the recorded format."""
    lines = ["# trim sweep", f"# part = {part}", f"# code = {code}", f"# temp_c = {temp_c:g}",
             f"# vdd_v = {vdd_v:g}", "# frequency_hz gain_db"]
    lines += [f"{one:.10g} {gain:.10g}" for one, gain in zip(frequency, gain_db)]
    Path(path).write_text("\n".join(lines) + "\n")


class ReplayTester:
    """Replays the sweeps that a tester recorded for one part, one file a code."""

    def __init__(self, folder):
        self.folder = Path(folder)
        if not self.folder.is_dir():
            raise TrimError(f"{self.folder} is not a folder of recorded sweeps")
        files = sorted(self.folder.glob("code_*.txt"))
        if not files:
            raise TrimError(f"{self.folder} holds no recorded sweep (code_NN.txt)")
        parts = {read_sweep(path)[0]["part"] for path in files}
        if len(parts) != 1:
            raise TrimError(f"the sweeps in {self.folder} name more than one part: {', '.join(sorted(parts))}")
        self.part = parts.pop()
        self.code = None
        self.header = None

    def conditions(self):
        if self.header is None:
            raise TrimError("no sweep has been read yet, so the conditions are unknown")
        return self.header["temp_c"], self.header["vdd_v"]

    def set_trim(self, bits):
        self.code = code_of(bits)

    def wait(self, seconds):
        pass

    def measure_gain(self, frequencies):
        if self.code is None:
            raise TrimError("no trim code was set before the sweep")
        path = sweep_path(self.folder, self.code)
        if not path.is_file():
            raise TrimError(f"no sweep of code {self.code} was recorded ({path})")
        header, frequency, gain_db = read_sweep(path)
        if header["code"] != self.code:
            raise TrimError(f"{path} holds code {header['code']}")
        if header["part"] != self.part:
            raise TrimError(f"{path} holds part {header['part']}")
        self.header = header
        return frequency, gain_db
