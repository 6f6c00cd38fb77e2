import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import settle  # noqa: E402
from benchlib import F_TARGET, RunError  # noqa: E402


class Bands:
    """Tuning runs of a made-up DCO whose band middles fall by step_hz a coarse code."""

    def __init__(self, nearest_code, step_hz=-11.5e6, k1_hz=-85e3):
        self.nearest_code, self.step_hz, self.k1_hz = nearest_code, step_hz, k1_hz
        self.visited = []

    def frequencies(self, corner, coarse, words):
        self.visited.append(coarse)
        middle = F_TARGET + 4e6 + self.step_hz * (coarse - self.nearest_code)
        return [middle + self.k1_hz * (word - 256) for word in words]


@pytest.mark.parametrize("nearest_code", [13, 27, 43])
def test_search_ends_on_the_band_of_the_channel(monkeypatch, nearest_code):
    bands = Bands(nearest_code)
    monkeypatch.setattr(settle, "dco_tune", bands)
    fit = settle.fit_dco(corner=None)
    assert fit.coarse == nearest_code
    assert fit.f_center == pytest.approx(F_TARGET + 4e6)
    assert fit.k1 == pytest.approx(-85e3)
    assert len(set(bands.visited)) <= 3


def test_search_starts_nearer_than_the_old_default(monkeypatch):
    bands = Bands(13)
    monkeypatch.setattr(settle, "dco_tune", bands)
    settle.fit_dco(corner=None)
    assert bands.visited[0] != 32
    assert abs(bands.visited[0] - 13) < abs(32 - 13)


def test_rising_bands_fail(monkeypatch):
    monkeypatch.setattr(settle, "dco_tune", Bands(27, step_hz=+11.5e6))
    with pytest.raises(RunError):
        settle.fit_dco(corner=None)


def test_garbled_tuning_run_fails(monkeypatch):
    class Garbled(Bands):
        def frequencies(self, corner, coarse, words):
            return [np.nan] * len(words)

    monkeypatch.setattr(settle, "dco_tune", Garbled(27))
    with pytest.raises(ValueError):
        settle.fit_dco(corner=None)
