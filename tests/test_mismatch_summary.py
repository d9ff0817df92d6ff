# ----------------------------------------------------------------------------
# test_mismatch_summary.py: spread of the mismatch samples
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches/mismatch_summary.py"
FL = [100.0, 110.0, 90.0, 120.0]
GAIN = [59.9, 60.1, 60.0, 59.8]


def write_samples(folder, fl, gain, corner="tt", first=1):
    for k, (low, mid) in enumerate(zip(fl, gain), start=first):
        run = folder / f"{corner}_sample_{k}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"gain_db             =  {mid}\nfl_hz = {low}\nfh_khz = 50.0\n")
    return folder


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def row(output, corner, name, draw=None):
    """The row's cells without the draw: corner, figure, samples, then the columns."""
    for line in output.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[0] == corner and cells[2] == name and draw in (None, cells[1]):
            return [cells[0]] + cells[2:]
    raise AssertionError(f"no row {corner} {name}")


@pytest.mark.parametrize("order", [1, -1])
def test_known_spread_in_both_orders(tmp_path, order):
    folder = write_samples(tmp_path / "ac", FL[::order], GAIN[::order])
    result = run("--samples", 4, folder)
    assert result.returncode == 0, result.stderr
    cells = row(result.stdout, "tt", "fl_hz")
    assert cells[2] == "4 of 4"
    assert float(cells[3]) == pytest.approx(105.0)
    assert float(cells[4]) == pytest.approx(12.91, abs=0.01)
    assert float(cells[5].rstrip(" %")) == pytest.approx(12.30, abs=0.01)
    assert (float(cells[6]), float(cells[7])) == (90.0, 120.0)
    assert float(cells[8]) == pytest.approx(105.0 + 3 * 12.91, abs=0.05)
    gain = row(result.stdout, "tt", "gain_db")
    assert (float(gain[6]), float(gain[7])) == (59.8, 60.1)


def test_two_corners(tmp_path):
    write_samples(tmp_path / "a", FL, GAIN, corner="tt")
    write_samples(tmp_path / "b", [2 * v for v in FL], GAIN, corner="ff_hot", first=10001)
    result = run("--samples", 4, tmp_path / "a", tmp_path / "b")
    assert result.returncode == 0, result.stderr
    assert float(row(result.stdout, "ff_hot", "fl_hz")[3]) == pytest.approx(210.0)


def test_missing_sample_fails(tmp_path):
    folder = write_samples(tmp_path / "ac", FL, GAIN)
    assert run("--samples", 5, folder).returncode != 0
    (folder / "tt_sample_2/run.log").unlink()
    assert run("--samples", 4, folder).returncode != 0


def test_mixed_corners_fail(tmp_path):
    folder = write_samples(tmp_path / "ac", FL, GAIN)
    (folder / "tt_sample_4").rename(folder / "ff_hot_sample_4")
    assert run("--samples", 4, folder).returncode != 0


def test_garbled_log_fails(tmp_path):
    folder = write_samples(tmp_path / "ac", FL, GAIN)
    (folder / "tt_sample_3/run.log").write_text("gain_db = 60.0\nfl_hz = nan\n")
    assert run("--samples", 4, folder).returncode != 0
    (folder / "tt_sample_3/run.log").write_text("gain_db = 60.0\n")
    assert run("--samples", 4, folder).returncode != 0


def test_missing_folder_fails(tmp_path):
    assert run("--samples", 4, tmp_path / "none").returncode != 0


def test_lost_sample_listed_and_fails(tmp_path):
    folder = write_samples(tmp_path / "ac", FL + [130.0], GAIN + [60.0])
    (folder / "tt_sample_5/run.log").write_text(
        "Error: The operating point could not be simulated successfully.\nError: RHS \"vdb(out)\" invalid\n")
    result = run("--samples", 5, folder)
    assert result.returncode == 1
    assert row(result.stdout, "tt", "fl_hz")[2] == "4 of 5"
    assert float(row(result.stdout, "tt", "fl_hz")[3]) == pytest.approx(105.0)
    assert "Lost at tt: sample 5 found no DC operating point." in result.stdout


def test_lost_sample_with_a_figure_is_garbled(tmp_path):
    folder = write_samples(tmp_path / "ac", FL, GAIN)
    (folder / "tt_sample_4/run.log").write_text(
        "Error: The operating point could not be simulated successfully.\ngain_db = 60.0\n")
    result = run("--samples", 4, folder)
    assert result.returncode == 1 and "Lost" not in result.stdout


def test_transient_operating_point_is_lost(tmp_path):
    folder = write_samples(tmp_path / "ac", FL + [130.0], GAIN + [60.0])
    (folder / "tt_sample_5/run.log").write_text(
        "Note: Transient op started\nNote: Transient op finished successfully\n"
        "gain_db = -36.4\nfl_hz = 719.3\n")
    result = run("--samples", 5, folder)
    assert result.returncode == 1
    assert row(result.stdout, "tt", "gain_db")[2] == "4 of 5"
    assert float(row(result.stdout, "tt", "gain_db")[3]) == pytest.approx(59.95)
    assert "Lost at tt: sample 5" in result.stdout


def test_two_draws_at_one_corner_told_apart(tmp_path):
    write_samples(tmp_path / "a", FL, GAIN, first=10001)
    write_samples(tmp_path / "b", [v / 2 for v in FL], GAIN, first=70001)
    result = run("--samples", 4, tmp_path / "b", tmp_path / "a")
    assert result.returncode == 0, result.stderr
    assert float(row(result.stdout, "tt", "fl_hz", "10001")[3]) == pytest.approx(105.0)
    assert float(row(result.stdout, "tt", "fl_hz", "70001")[3]) == pytest.approx(52.5)
