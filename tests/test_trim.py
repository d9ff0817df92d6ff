# ----------------------------------------------------------------------------
# test_trim.py: the production trim search on known responses
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from trim import trim  # noqa: E402

FREQUENCY = np.logspace(3, 6, 121)


def bandpass(fh, fl=100.0, frequency=FREQUENCY):
    """Gain in dB of a first-order high-pass at fl times a first-order low-pass at fh."""
    f = np.asarray(frequency)
    response = (1j * f / fl) / (1 + 1j * f / fl) / (1 + 1j * f / fh)
    return 20 * np.log10(np.abs(response)) + 60


def exact_corner(fh, fl=100.0):
    """The -3 dB point of bandpass() against its 1 kHz gain, by bisection on the formula."""
    level = bandpass(fh, fl, [1e3])[0] - 3
    low, high = 1e3, 1e7
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if bandpass(fh, fl, [middle])[0] > level else (low, middle)
    return low


# upper corner

@pytest.mark.parametrize("fh", [25e3, 50e3, 100e3])
def test_corner_of_a_known_response(fh):
    assert trim.upper_corner(FREQUENCY, bandpass(fh)) == pytest.approx(exact_corner(fh), rel=5e-3)


def test_corners_in_both_orders_stay_apart():
    pair = [trim.upper_corner(FREQUENCY, bandpass(fh)) for fh in (40e3, 80e3)]
    swapped = [trim.upper_corner(FREQUENCY, bandpass(fh)) for fh in (80e3, 40e3)]
    assert pair[1] / pair[0] == pytest.approx(2, rel=1e-2)
    assert swapped == pair[::-1]


@pytest.mark.parametrize("frequency, gain", [
    (None, None),
    ([], []),
    (FREQUENCY, bandpass(50e3)[:-1]),
    (FREQUENCY[::-1], bandpass(50e3)[::-1]),
    (FREQUENCY, np.where(FREQUENCY > 2e4, np.nan, bandpass(50e3))),
    (FREQUENCY[FREQUENCY > 2e3], bandpass(50e3)[FREQUENCY > 2e3]),
    (FREQUENCY[FREQUENCY < 3e4], bandpass(50e3)[FREQUENCY < 3e4]),
])
def test_missing_or_garbled_sweep_fails(frequency, gain):
    with pytest.raises(trim.TrimError):
        trim.upper_corner(frequency, gain)


# search

def part(scale):
    """A part whose corner follows the square root of the DAC current, scaled by its process."""
    return lambda code: 50e3 * scale * math.sqrt((0.55 + code / 24.8) / (0.55 + 11 / 24.8))


def best_code(corner_of):
    """The code whose measured corner lies nearest 50 kHz, found by trying every code."""
    return min(range(32), key=lambda code: abs(math.log(exact_corner(corner_of(code)) / 50e3)))


@pytest.mark.parametrize("scale", [0.78, 0.9, 1.0, 1.12, 1.3])
def test_search_picks_the_nearest_code(scale):
    corner_of = part(scale)
    code, corners = trim.search(lambda code: (FREQUENCY, bandpass(corner_of(code))))
    assert code == best_code(corner_of)
    assert len(corners) <= 8
    assert trim.upper_corner(FREQUENCY, bandpass(corner_of(code))) == pytest.approx(50e3, rel=0.035)


@pytest.mark.parametrize("power", [0.5, 0.85, 1.0, 1.2])
@pytest.mark.parametrize("scale", [0.78, 0.9, 1.1, 1.3])
def test_search_of_a_power_law_part_is_short(power, scale):
    def corner_of(code):
        return 50e3 * scale * ((trim.DAC_BASE + code) / (trim.DAC_BASE + trim.NOMINAL_CODE)) ** power
    code, corners = trim.search(lambda code: (FREQUENCY, bandpass(corner_of(code))))
    assert code == best_code(corner_of)
    assert len(corners) <= 5


def test_interpolated_code_of_a_power_law():
    def corner_of(code):
        return 40e3 * ((trim.DAC_BASE + code) / trim.DAC_BASE) ** 0.7
    assert trim._interpolate_code(3, 29, corner_of(3), corner_of(29), corner_of(17.5)) == pytest.approx(17.5, abs=1e-9)
    assert trim._interpolate_code(29, 3, corner_of(29), corner_of(3), corner_of(17.5)) == pytest.approx(17.5, abs=1e-9)


def test_search_of_a_bent_part_falls_back_to_bisection():
    """A corner far from any power of the current still gets the nearest code."""
    def corner_of(code):
        return 30e3 + 40e3 * (code / 31) ** 4
    code, _ = trim.search(lambda code: (FREQUENCY, bandpass(corner_of(code))))
    assert code == best_code(corner_of)


def test_fast_and_slow_parts_get_opposite_codes():
    fast, slow = (trim.search(lambda code, s=s: (FREQUENCY, bandpass(part(s)(code))))[0] for s in (1.25, 0.8))
    assert fast < trim.NOMINAL_CODE < slow


def test_reversed_trim_direction_fails():
    corner_of = part(1.0)
    with pytest.raises(trim.TrimError, match="reversed"):
        trim.search(lambda code: (FREQUENCY, bandpass(corner_of(31 - code))))


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_corner_off_by_two_is_out_of_range(scale):
    with pytest.raises(trim.TrimError, match="outside the trim range"):
        trim.search(lambda code: (FREQUENCY, bandpass(part(scale)(code))))


def test_non_monotonic_part_fails():
    corner_of = part(1.0)
    with pytest.raises(trim.TrimError, match="monotonic"):
        trim.search(lambda code: (FREQUENCY, bandpass(corner_of(code) * (1.5 if code == 15 else 1))))


@pytest.mark.parametrize("result", [None, (), (FREQUENCY,)])
def test_missing_sweep_fails(result):
    with pytest.raises(trim.TrimError):
        trim.search(lambda code: result)


def test_bits():
    assert trim.bits(11) == (0, 1, 0, 1, 1)
    assert trim.bits(16) == (1, 0, 0, 0, 0)
    with pytest.raises(trim.TrimError):
        trim.bits(32)


def test_trim_conditions_runs_shared_within_a_process_corner(tmp_path):
    """The trim bench shares a run at the trim conditions between points that
    differ only in temperature and supply, and not between process corners."""
    from trim import bench

    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt x a\n.ends\n")

    def key(process, temp, vdd):
        header = tmp_path / f"{process}_{temp}_{vdd}.spice"
        header.write_text(f"* {process} temp={temp} vdd={vdd}\n.lib models.lib mos_{process}\n"
                          f".temp {temp}\n.param vdd={vdd}\n")
        return bench.Simulator(tmp_path, header, netlist, temp, vdd)._shared_key(11, "", "", bench.SWEEP)

    assert key("ss", 0, 3.0) == key("ss", 70, 3.6)
    assert key("ss", 0, 3.0) != key("ff", 0, 3.0)
