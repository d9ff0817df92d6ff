# ----------------------------------------------------------------------------
# test_sampled.py: THD in track, gain and settling of the held samples
# ----------------------------------------------------------------------------
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import sampled  # noqa: E402

VCM, VDD = 1.65, 3.3
STEP = 0.1e-6
STOP = 3e-3


def track_clock(time):
    phase = np.mod(time, 5e-6)
    return np.where((phase > 55e-9) & (phase < 2.495e-6), VDD, 0.0)


def signal_of(amplitude=0.5, harmonics=(), drift=0.0, drift_tau=1.6e-3):
    def signal(t):
        value = VCM + amplitude * np.sin(2 * math.pi * 1e3 * t) + drift * np.exp(-t / drift_tau)
        for order, size in harmonics:
            value = value + size * np.sin(2 * math.pi * 1e3 * order * t)
        return value
    return signal


def write_track_run(path, held=True, **shape):
    """A wrdata file of a sampler held in track: cs follows the signal; trk stays high, or is clocked."""
    time = np.arange(0, STOP + 0.5e-6, 1e-6)
    value = signal_of(**shape)(time)
    clock = np.full_like(time, VDD) if held else track_clock(time)
    np.savetxt(path, np.column_stack([time, value, time, value, time, clock]))
    return path


def write_run(path, amplitude=0.5, harmonics=(), drift=0.0, drift_tau=1.6e-3, error_at=None, inverted=False):
    """A wrdata file of an ideal clocked sampler: cs tracks the signal, holds it, then resets to vcm."""
    periods = np.arange(0, STOP, 5e-6)
    edges = [offset + periods for offset in (54e-9, 56e-9, 2.49e-6, 2.494e-6, 2.496e-6, 2.52e-6, 2.549e-6, 2.551e-6)]
    time = np.unique(np.concatenate([np.arange(0, STOP + STEP / 2, STEP), *edges]))
    time = time[time <= STOP]
    signal = signal_of(amplitude, harmonics, drift, drift_tau)

    phase = np.mod(time, 5e-6)
    track_end = time - phase + 2.495e-6
    cs = np.where(phase < 2.495e-6, signal(time), np.where(phase < 2.55e-6, signal(track_end), VCM))
    buffer_in = signal(time)
    if error_at is not None:
        index = np.argmin(np.abs(time - error_at))
        cs[index - 1:index + 2] += 0.2e-3
    clock = track_clock(time)
    if inverted:
        clock = VDD - clock
    np.savetxt(path, np.column_stack([time, cs, time, buffer_in, time, clock]))
    return path


def run(mode, path):
    return subprocess.run([sys.executable, str(ROOT / "benches/sampled.py"), mode, str(path)], capture_output=True, text=True)


def figure(output, name):
    for line in output.splitlines():
        if line.startswith(name + " ="):
            return float(line.split("=")[1])
    raise AssertionError(f"no {name} in {output!r}")


@pytest.mark.parametrize("harmonics, expected", [
    (((2, 1e-3), (3, 2e-3)), math.sqrt(5) / 500 * 100),
    (((2, 2e-3), (3, 1e-3)), math.sqrt(5) / 500 * 100),
    (((3, 5e-3),), 1.0),
    (((9, 2.5e-3),), 0.5),
    ((), 0.0),
])
def test_thd_of_known_harmonics(tmp_path, harmonics, expected):
    done = run("thd", write_track_run(tmp_path / "tran.txt", harmonics=harmonics))
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "thd_pct") == pytest.approx(expected, rel=0.02, abs=2e-3)


def test_thd_with_high_pass_transient(tmp_path):
    done = run("thd", write_track_run(tmp_path / "tran.txt", harmonics=((3, 2e-3),), drift=0.05))
    assert figure(done.stdout, "thd_pct") == pytest.approx(0.4, rel=0.03)


def test_thd_of_a_clocked_run_fails(tmp_path):
    done = run("thd", write_track_run(tmp_path / "tran.txt", held=False, harmonics=((3, 2e-3),)))
    assert done.returncode != 0 and "thd_pct" not in done.stdout
    assert "held in track" in done.stderr


@pytest.mark.parametrize("amplitude, expected", [(0.5, 60.0), (0.25, 20 * math.log10(500)), (1.0, 20 * math.log10(2000))])
def test_gain_of_held_samples(tmp_path, amplitude, expected):
    done = run("function", write_run(tmp_path / "tran.txt", amplitude=amplitude))
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "gain_db") == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("drift", [0.05, -0.05])
def test_gain_with_a_slow_drift(tmp_path, drift):
    """The tail of stage 2's high-pass transient, 20 ms, is fitted out of the one-period window."""
    done = run("function", write_run(tmp_path / "tran.txt", drift=drift, drift_tau=20e-3))
    assert figure(done.stdout, "gain_db") == pytest.approx(60.0, abs=0.01)


def test_inverted_signal_keeps_its_gain(tmp_path):
    upright = run("function", write_run(tmp_path / "a.txt", amplitude=0.5))
    inverted = run("function", write_run(tmp_path / "b.txt", amplitude=-0.5))
    assert figure(inverted.stdout, "gain_db") == pytest.approx(figure(upright.stdout, "gain_db"), abs=1e-6)


def test_function_of_a_run_held_in_track_fails(tmp_path):
    done = run("function", write_track_run(tmp_path / "tran.txt"))
    assert done.returncode != 0 and "gain_db" not in done.stdout


def test_settling_error_is_seen(tmp_path):
    clean = run("function", write_run(tmp_path / "a.txt"))
    late = run("function", write_run(tmp_path / "b.txt", error_at=2.5e-3 + 2.49e-6))
    assert figure(clean.stdout, "settle_err_mv") < 0.02
    assert figure(late.stdout, "settle_err_mv") == pytest.approx(0.2, rel=0.05)


def test_swapped_clock_edge_fails(tmp_path):
    done = run("function", write_run(tmp_path / "tran.txt", inverted=True))
    assert done.returncode != 0
    assert "track clock" in done.stderr


@pytest.mark.parametrize("mode, name", [("thd", "thd_pct"), ("function", "gain_db")])
def test_missing_file_fails(tmp_path, mode, name):
    done = run(mode, tmp_path / "absent.txt")
    assert done.returncode != 0 and name not in done.stdout


@pytest.mark.parametrize("mode, name", [("thd", "thd_pct"), ("function", "gain_db")])
@pytest.mark.parametrize("case", ["garbled_tran.txt", "short_tran.txt"])
def test_garbled_file_fails(mode, name, case):
    done = run(mode, ROOT / "tests/cases" / case)
    assert done.returncode != 0 and name not in done.stdout


def test_unknown_mode_fails(tmp_path):
    assert run("nothing", write_run(tmp_path / "tran.txt")).returncode != 0
