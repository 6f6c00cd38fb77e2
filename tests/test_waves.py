import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from waves import WaveError, crossings, mean_over, read_wrdata  # noqa: E402


def test_rising_and_falling_edges_of_a_known_sine():
    time = np.linspace(0, 10e-9, 20001)
    value = 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * time - np.pi / 2)
    rising = crossings(time, value, 0.9, rising=True)
    falling = crossings(time, value, 0.9, rising=False)
    assert rising[:3] == pytest.approx([0.25e-9, 1.25e-9, 2.25e-9], abs=1e-14)
    assert falling[:3] == pytest.approx([0.75e-9, 1.75e-9, 2.75e-9], abs=1e-14)


def test_interpolation_between_coarse_points():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 0.0, 1.0])
    assert crossings(time, value, 0.25) == pytest.approx([1.25])


def test_mean_over_window():
    time = np.linspace(0, 1, 101)
    assert mean_over(time, 2 * time, 0, 1) == pytest.approx(1.0)
    assert mean_over(time, 2 * time, 0.5, 1) == pytest.approx(1.5)
    with pytest.raises(WaveError):
        mean_over(time, time, 0.5, 2)


def test_wrdata_round_trip(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    path = tmp_path / "w.txt"
    np.savetxt(path, np.column_stack([time, time * 2, time, time * 3]))
    waves = read_wrdata(path, ["a", "b"])
    assert waves["b"][1] == pytest.approx(time * 3)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(WaveError):
        read_wrdata(tmp_path / "none.txt", ["a"])
    garbled = tmp_path / "g.txt"
    garbled.write_text("0 1 2\n1 x 3\n")
    with pytest.raises(WaveError):
        read_wrdata(garbled, ["a"])
    short = tmp_path / "s.txt"
    short.write_text("0 1 2 3\n1 1 2 3\n")
    with pytest.raises(WaveError):
        read_wrdata(short, ["a"])
