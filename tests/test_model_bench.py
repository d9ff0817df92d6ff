# ----------------------------------------------------------------------------
# test_model_bench.py: the model bench's supply fit
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402

FREQUENCY = np.logspace(2, 5, 121)


def channel(frequency, gain=1000.0, fl=100.0, fh=50e3):
    """out over in: inverting band-pass, 60 dB midband."""
    s = 1j * frequency
    return -gain * (s / fl) / (1 + s / fl) / (1 + s / fh)


@pytest.mark.parametrize("ksup", [0.05, -0.05, 0.02])
def test_supply_coupling_known_answer_and_sign(ksup):
    signal = channel(FREQUENCY)
    assert model.supply_coupling(FREQUENCY, signal, ksup * signal) == pytest.approx(ksup, rel=1e-9)


def test_supply_coupling_refuses_a_transfer_off_the_real_axis():
    signal = channel(FREQUENCY)
    with pytest.raises(model.BenchError, match="off the real axis"):
        model.supply_coupling(FREQUENCY, signal, 0.05j * signal)


def test_supply_coupling_refuses_a_missing_value():
    signal = channel(FREQUENCY)
    supply = 0.05 * signal
    supply[np.argmin(np.abs(FREQUENCY - 1e3))] = np.nan
    with pytest.raises(model.BenchError):
        model.supply_coupling(FREQUENCY, signal, supply)


def test_supply_db_at_the_supply_points(tmp_path):
    transfer = 0.05 * channel(FREQUENCY)
    path = tmp_path / "supply.txt"
    np.savetxt(path, np.column_stack([FREQUENCY, transfer.real, transfer.imag]))
    at_1k, at_50k = model.supply_db(path)
    assert at_1k == pytest.approx(20 * np.log10(abs(transfer[np.argmin(abs(FREQUENCY - 1e3))])), abs=1e-9)
    assert at_1k == pytest.approx(34.0, abs=0.1)
    assert at_50k == pytest.approx(at_1k - 3.0, abs=0.2)


def test_supply_db_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "supply.txt"
    path.write_text("1000 not a number\n")
    with pytest.raises(model.decks.DeckError):
        model.supply_db(path)
