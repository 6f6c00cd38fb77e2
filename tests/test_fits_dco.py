import numpy as np
import pytest

from model.fits import dco
from model.fits.common import RunError


def tank(frequency, amplitude, stop=8e-9, step=2e-12):
    time = np.arange(0, stop, step)
    return time, amplitude * np.sin(2 * np.pi * frequency * time)


def test_tank_frequency_and_amplitude():
    frequency, amplitude = dco.tank_frequency(*tank(2.935e9, 1.07))
    assert frequency == pytest.approx(2.935e9, rel=1e-5)
    assert amplitude == pytest.approx(1.07, rel=0.01)


def test_tank_frequency_tells_close_tones_apart():
    low, _ = dco.tank_frequency(*tank(2.935e9, 1.0))
    high, _ = dco.tank_frequency(*tank(2.936e9, 1.0))
    assert high - low == pytest.approx(1e6, rel=0.05)


def test_dead_or_wandering_tank_fails():
    time = np.arange(0, 8e-9, 2e-12)
    with pytest.raises(RunError):
        dco.tank_frequency(time, np.zeros_like(time))
    chirp = np.sin(2 * np.pi * (2e9 * time + 1.5e17 * time**2))
    with pytest.raises(RunError):
        dco.tank_frequency(time, chirp)


def test_code_levels():
    levels = dco.code_levels(27, 256 + 16 * 2 + 5)
    assert [levels[f"c{bit}"] for bit in range(6)] == [1, 1, 0, 1, 1, 0]
    assert sum(levels[f"t{unit}"] for unit in range(31)) == 18
    assert [levels[f"b{bit}"] for bit in range(4)] == [1, 0, 1, 0]


def test_tail_corner_from_an_rc_response(tmp_path):
    frequency = np.logspace(3, 9, 121)
    pole = 100e3
    gain = -10 * np.log10(1 + (frequency / pole) ** 2)
    table = np.column_stack([frequency, gain, frequency, np.zeros_like(frequency)])
    np.savetxt(tmp_path / "filter.data", table)
    assert dco.tail_corner(tmp_path / "filter.data") == pytest.approx(pole, rel=0.03)


def test_tail_without_a_corner_fails(tmp_path):
    frequency = np.logspace(3, 9, 61)
    table = np.column_stack([frequency, np.zeros_like(frequency), frequency, np.zeros_like(frequency)])
    np.savetxt(tmp_path / "filter.data", table)
    with pytest.raises(RunError):
        dco.tail_corner(tmp_path / "filter.data")
