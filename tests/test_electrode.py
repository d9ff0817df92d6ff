# ----------------------------------------------------------------------------
# test_electrode.py: the committed electrode ladder is its generator's output
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import electrode_fit  # noqa: E402


def test_committed_ladder_is_regenerated(tmp_path):
    target = tmp_path / "electrode.inc"
    done = subprocess.run([sys.executable, str(ROOT / "benches/electrode_fit.py"), str(target)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert target.read_text() == (ROOT / "benches/electrode.inc").read_text()


def ladder_impedance(frequency):
    """|Z| of the committed ladder, read back from benches/electrode.inc."""
    values = {}
    for line in (ROOT / "benches/electrode.inc").read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "RC" and len(words) == 4:
            values[words[0]] = float(words[3])
    s = 2j * np.pi * np.asarray(frequency)
    admittance = 1 / values["Rct"]
    for name, resistance in values.items():
        if name.startswith("Rq"):
            capacitance = values["Cq" + name[2:]]
            admittance = admittance + s * capacitance / (1 + s * resistance * capacitance)
    return np.abs(values["Rs"] + 1 / admittance)


def test_ladder_meets_the_electrode_figures():
    # |Z| of the electrode: 191 kohm at 100 Hz, 48 kohm at 1 kHz, 6 kohm at 50 kHz
    assert ladder_impedance([100, 1e3, 50e3]) == __import__("pytest").approx([191e3, 48.0e3, 6.0e3], rel=0.02)


def test_fit_error_is_within_two_percent():
    _, error = electrode_fit.fit()
    assert error < 0.02
