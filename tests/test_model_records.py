# ----------------------------------------------------------------------------
# test_model_records.py: measurements of the model's long records
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import records  # noqa: E402

FREQUENCY = np.logspace(2, 7, 501)


def bandpass_db(fh, fl=100.0, frequency=FREQUENCY):
    """Gain in dB of a first-order high-pass at fl times a first-order low-pass at fh, 60 dB midband."""
    f = np.asarray(frequency, float)
    response = (1j * f / fl) / (1 + 1j * f / fl) / (1 + 1j * f / fh)
    return 20 * np.log10(np.abs(response)) + 60


def exact_corner(fh, fl=100.0):
    """The -3 dB point of bandpass_db() against its 1 kHz gain, by bisection on the formula."""
    level = bandpass_db(fh, fl, [1e3])[0] - 3
    low, high = 1e3, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if bandpass_db(fh, fl, [middle])[0] > level else (low, middle)
    return low


# upper corner

@pytest.mark.parametrize("fh", [30e3, 50e3, 80e3])
def test_corner_of_a_known_response(fh):
    assert records.upper_corner(FREQUENCY, bandpass_db(fh)) == pytest.approx(exact_corner(fh), rel=1e-3)


@pytest.mark.parametrize("frequency, gain", [
    (FREQUENCY, np.where(FREQUENCY > 2e5, np.nan, bandpass_db(50e3))),       # not a number
    (FREQUENCY[::-1], bandpass_db(50e3)[::-1]),                               # falling frequencies
    (FREQUENCY, bandpass_db(50e3)[:-1]),                                      # lengths differ
    (FREQUENCY[FREQUENCY > 2e3], bandpass_db(50e3)[FREQUENCY > 2e3]),         # misses 1 kHz
    (FREQUENCY[FREQUENCY < 20e3], bandpass_db(50e3)[FREQUENCY < 20e3]),       # never 3 dB down
    (FREQUENCY[:2], bandpass_db(50e3)[:2]),                                   # too short
])
def test_garbled_sweep_fails(frequency, gain):
    with pytest.raises(records.RecordError):
        records.upper_corner(frequency, gain)


# noise density

def test_density_of_a_known_spectrum():
    f = np.logspace(0, 6, 241)
    density = np.sqrt(20e-9 ** 2 + 1e-12 / f)
    for where in (1, 10, 100, 1e3, 10e3, 50e3, 1e6):
        assert records.density_at(f, density, where) == pytest.approx(math.sqrt(20e-9 ** 2 + 1e-12 / where), rel=1e-3)


@pytest.mark.parametrize("where, density", [
    (2e6, np.ones(241)),                          # outside the sweep
    (1e3, np.where(np.logspace(0, 6, 241) > 1e5, 0.0, 1.0)),   # not positive
    (1e3, np.full(241, np.inf)),                  # not finite
])
def test_bad_density_fails(where, density):
    with pytest.raises(records.RecordError):
        records.density_at(np.logspace(0, 6, 241), density, where)


# THD

def transient(amplitude=1.0, harmonics=(), drift=0.0, stop=40e-3, step=1e-6):
    """A settling channel output: vcm, a sine with harmonics, and stage 2's slow high-pass decay."""
    time = np.arange(0, stop + step / 2, step)
    value = 1.65 + amplitude * np.sin(2 * math.pi * 1e3 * time) + drift * np.exp(-time / 53e-3)
    for order, size in harmonics:
        value = value + size * np.sin(2 * math.pi * 1e3 * order * time + 0.3 * order)
    return time, value


@pytest.mark.parametrize("harmonics", [((2, 1e-3), (3, 2e-3)), ((3, 10e-3),), ((5, 1e-4), (9, 1e-4))])
def test_thd_of_a_known_signal(harmonics):
    time, value = transient(harmonics=harmonics, drift=5e-3)
    expected = 100 * math.sqrt(sum(size ** 2 for _, size in harmonics))
    thd, fundamental = records.thd_pct(time, value)
    assert thd == pytest.approx(expected, rel=1e-3)
    assert fundamental == pytest.approx(1.0, rel=1e-4)


def test_thd_of_a_clean_sine_is_small():
    time, value = transient(drift=5e-3)
    assert records.thd_pct(time, value)[0] < 1e-3


def test_thd_of_a_clipped_sine():
    """A sine of 2 V peak clipped at 1.65 V: the fundamental and harmonics of the formula, by direct sums."""
    time, value = transient(amplitude=2.0)
    clipped = np.clip(value - 1.65, -1.65, 1.65)
    window = time >= time[-1] - 5e-3
    t, v = time[window][:-1], clipped[window][:-1]
    amplitude = [abs(np.sum(v * np.exp(-2j * math.pi * 1e3 * k * t))) * 2 / len(t) for k in range(1, 10)]
    expected = 100 * math.sqrt(sum(a ** 2 for a in amplitude[1:])) / amplitude[0]
    assert records.thd_pct(time, clipped + 1.65)[0] == pytest.approx(expected, rel=1e-2)


@pytest.mark.parametrize("change", ["short", "nan", "backwards", "flat"])
def test_garbled_transient_fails(change):
    time, value = transient()
    if change == "short":
        time, value = time[time < 3e-3], value[time < 3e-3]
    elif change == "nan":
        value[len(value) // 2] = np.nan
    elif change == "backwards":
        time = time[::-1]
    else:
        value = np.full_like(time, 1.65)
    with pytest.raises(records.RecordError):
        records.thd_pct(time, value)


# inputs

def test_missing_or_garbled_wrdata_fails(tmp_path):
    with pytest.raises(records.RecordError):
        records.load(tmp_path / "absent.txt", 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1 2\n3 four\n5 6\n")
    with pytest.raises(records.RecordError):
        records.load(garbled, 2)
    wrong = tmp_path / "wrong.txt"
    np.savetxt(wrong, np.ones((20, 3)))
    with pytest.raises(records.RecordError):
        records.load(wrong, 2)


def test_conditions_take_the_last_temp_and_vdd(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ff_hot\n.temp 27\n.param vdd=3.3\n.temp 70\n.param vdd=3.6\n")
    assert records.conditions(header) == (70.0, 3.6)
    header.write_text("* no corner\n.param vdd=3.3\n")
    with pytest.raises(records.RecordError):
        records.conditions(header)


def corner_folder(run, name, card=".model channel_model channel\n+ g1 = 99\n", log="fh_model_khz_code11 = 49.9\n"):
    folder = run / "spec" / "model" / name
    folder.mkdir(parents=True)
    (folder / "model.inc").write_text(card)
    (folder / "header.spice").write_text(".temp 27\n.param vdd=3.3\n")
    (folder / "channel.osdi").write_bytes(b"")
    (folder / "command.log").write_text(log)
    return folder


def test_a_card_without_the_model_fails(tmp_path):
    corner_folder(tmp_path, "tt", card="* nothing here\n")
    with pytest.raises(records.RecordError):
        records.Corner(tmp_path, "tt")


def test_bench_figures_must_agree(tmp_path):
    corner_folder(tmp_path, "tt")
    corner = records.Corner(tmp_path, "tt")
    failures = []
    records.check_against_bench(corner, {("tt", 11): 49.9e3}, {}, failures)
    assert failures == []
    records.check_against_bench(corner, {("tt", 11): 52e3}, {}, failures)
    assert len(failures) == 1
    records.check_against_bench(corner, {("tt", 0): 38e3}, {}, failures)
    assert len(failures) == 2 and "no fh_model_khz_code0" in failures[1]


def test_a_missing_run_is_recorded_as_failed(tmp_path):
    rst, png = tmp_path / "records.rst", tmp_path / "fh.png"
    status = records.main([str(tmp_path / "absent"), "--rst", str(rst), "--plot", str(png),
                           "--work", str(tmp_path / "work")])
    assert status == 1
    text = rst.read_text()
    assert text.startswith(".. ---") and "Generated by model/records.py" in text
    for name in records.CORNERS:
        assert f"- {name}: " in text
    assert "failed" in text and "exited with status 1" in text
    assert not png.exists()
