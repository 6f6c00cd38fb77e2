import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import benchlib  # noqa: E402
from benchlib import F_TARGET, RunError, fit_dco_from_transistors  # noqa: E402


class Tank:
    """Tuning curve of a made-up DCO: a coarse step that shrinks with the code, a bowed fine range."""

    def __init__(self, top=3.30e9, step=-11.5e6, bend=0.03e6, k1=-83e3, k2=3.0):
        self.top, self.step, self.bend, self.k1, self.k2 = top, step, bend, k1, k2
        self.runs = []

    def middle(self, coarse):
        return self.top + self.step * coarse + self.bend * coarse * coarse

    def frequencies(self, corner, coarse, words):
        self.runs.append((coarse, len(words)))
        offset = np.asarray(words, float) - 256.0
        return list(self.middle(coarse) + self.k1 * offset + self.k2 * offset * offset)


def test_search_ends_on_the_band_nearest_the_channel():
    tank = Tank()
    fit = fit_dco_from_transistors(None, tank)
    best = min(range(64), key=lambda code: abs(tank.middle(code) - F_TARGET))
    assert fit.coarse == best
    assert fit.f_center == pytest.approx(tank.middle(best), rel=1e-12)
    assert fit.k1 == pytest.approx(-83e3, rel=1e-9)
    assert fit.k2 == pytest.approx(3.0, rel=1e-9)
    assert fit.word_for(F_TARGET) == pytest.approx(256 + (F_TARGET - tank.middle(best)) / -83e3, abs=0.5)


def test_search_takes_few_runs_from_either_side():
    for top in (3.10e9, 3.45e9):
        tank = Tank(top=top)
        fit = fit_dco_from_transistors(None, tank)
        assert abs(tank.middle(fit.coarse) - F_TARGET) <= abs(fit.k_coarse) / 2 * 1.2
        assert len(tank.runs) <= 5


def test_rising_coarse_step_fails():
    with pytest.raises(RunError):
        fit_dco_from_transistors(None, Tank(step=11.5e6, top=2.5e9))


def test_band_out_of_reach_fails():
    with pytest.raises(RunError):
        fit_dco_from_transistors(None, Tank(top=4.5e9))


def test_nominal_step_skips_the_probe_run():
    for top in (3.10e9, 3.45e9):
        measured, nominal = Tank(top=top), Tank(top=top)
        fit = fit_dco_from_transistors(None, measured)
        quick = fit_dco_from_transistors(None, nominal, nominal_step=-11e6)
        assert quick.coarse == fit.coarse
        assert quick.f_center == pytest.approx(fit.f_center, rel=1e-12)
        assert all(count == 1 for _, count in nominal.runs[:-1])
        assert nominal.runs[-1] == (quick.coarse, 2)
        assert sum(count for _, count in nominal.runs) < sum(count for _, count in measured.runs)


def test_nominal_step_still_measures_the_step_on_the_first_code():
    tank = Tank()
    start = min(range(64), key=lambda code: abs(tank.middle(code) - F_TARGET))
    fit = fit_dco_from_transistors(None, tank, start=start, nominal_step=-5e6)
    assert fit.coarse == start
    assert fit.k_coarse == pytest.approx(tank.middle(start + 1) - tank.middle(start), rel=1e-9)
    assert (start + 1, 1) in tank.runs


def test_nominal_step_of_the_wrong_sign_fails():
    with pytest.raises(RunError):
        fit_dco_from_transistors(None, Tank(), nominal_step=11e6)


def test_fit_runs_in_its_own_folder(tmp_path):
    corner = benchlib.Corner(name="tt_27C_1v80", header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice",
                             folder=tmp_path, vdd=1.8)
    seen = []

    def fit(inner):
        seen.append(inner)
        return "fitted"

    result, cpu = benchlib.fit_in_folder(fit, corner, "fits")
    assert result == "fitted" and cpu >= 0
    assert seen[0].folder == tmp_path / "fits" and seen[0].folder.is_dir()
    assert dataclasses.replace(seen[0], folder=tmp_path) == corner
