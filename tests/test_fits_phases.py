import numpy as np
import pytest

from model.fits import phases
from model.fits.common import RunError

VDD = 1.8
HALF = 170e-12


def pulse(time, rise, high, edge=20e-12):
    return np.clip((time - rise) / edge + 0.5, 0, 1) - np.clip((time - rise - high) / edge + 0.5, 0, 1)


def square(time, first, period, high):
    return VDD * sum(pulse(time, first + cycle * period, high) for cycle in range(int(60e-9 / period) + 1))


def synthetic(errors, delays, counts=5, pointers=(0, 1, 2, 3, 0)):
    """Phases k at k h + errors[k], and fb from phase k delays[k] after its edge, one count of 56 h each."""
    time = np.arange(0, 60e-9, 1e-12)
    waves = [square(time, 1e-9 + k * HALF + errors[k], 4 * HALF, 2 * HALF) for k in range(4)]
    fb = np.zeros_like(time)
    ptr0, ptr1 = np.zeros_like(time), np.zeros_like(time)
    for count, pointer in enumerate(pointers[:counts]):
        edge = 1e-9 + (count * 56 + 4 * 4 + pointer) * HALF + errors[pointer] + delays[pointer]
        fb += VDD * pulse(time, edge, 5e-9)
        start = edge - 20 * HALF
        ptr0 = np.where(time >= start, VDD * (pointer & 1), ptr0)
        ptr1 = np.where(time >= start, VDD * (pointer >> 1 & 1), ptr1)
    return time, waves + [fb, ptr0, ptr1]


def test_spacings_and_delays_from_synthetic_phases():
    errors = np.array([0.0, 1.0, -0.5, 0.5]) * 1e-12
    delays = np.array([157.0, 157.5, 156.0, 159.0]) * 1e-12
    time, waves = synthetic(errors, delays)
    found, spacings, phase_spacings, found_delays = phases.analyse(time, waves, VDD, HALF)
    total = errors + delays
    assert found == pytest.approx(total - total.mean(), abs=0.05e-12)
    assert found_delays == pytest.approx(delays, abs=0.05e-12)
    assert phase_spacings[0] == pytest.approx(HALF + 1e-12, abs=0.05e-12)
    assert np.sum(spacings) == pytest.approx(4 * HALF, abs=1e-15)


def test_first_edge_serves_pointer_zero():
    errors = np.array([0.0, 1.0, -0.5, 0.5]) * 1e-12
    delays = np.array([157.0, 157.5, 156.0, 159.0]) * 1e-12
    time, waves = synthetic(errors, delays, counts=4)
    found, _, _, found_delays = phases.analyse(time, waves, VDD, HALF)
    total = errors + delays
    assert found == pytest.approx(total - total.mean(), abs=0.05e-12)
    assert found_delays == pytest.approx(delays, abs=0.05e-12)


def test_three_edges_fail():
    time, waves = synthetic(np.zeros(4), np.full(4, 157e-12), counts=3)
    with pytest.raises(RunError):
        phases.analyse(time, waves, VDD, HALF)


def test_missing_pointer_fails():
    time, waves = synthetic(np.zeros(4), np.full(4, 157e-12), pointers=(0, 1, 1, 0, 1))
    with pytest.raises(RunError):
        phases.analyse(time, waves, VDD, HALF)


def fit(worst):
    errors = np.array([worst, -worst, 0.0, 0.0])
    return phases.PhaseFit(half_period_s=HALF, errors_s=errors, spacings_s=np.full(4, HALF),
                           phase_spacings_s=np.full(4, HALF), delays_s=np.zeros(4), worst_error_s=abs(worst),
                           seed="", cpu_s=0.0)


def test_worst_sample_in_either_order():
    small, large = fit(1e-12), fit(-3e-12)
    assert phases.worst_phases([small, large]) is large
    assert phases.worst_phases([large, small]) is large


def test_worst_of_nothing_or_garbage_fails():
    with pytest.raises(RunError):
        phases.worst_phases([])
    broken = fit(1e-12)
    broken.errors_s[0] = np.nan
    with pytest.raises(RunError):
        phases.worst_phases([broken])


def test_mismatch_corner_switches_mismatch_on(tmp_path):
    from model import ngspice
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.option seed=1 \n.temp 27\n")
    corner = ngspice.Corner("tt", header, tmp_path / "cells.spice", tmp_path, 1.8)
    sample = phases.mismatch_corner(corner, 5)
    text = sample.header.read_text()
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=5" in text and "seed=1 " not in text
    header.write_text("* nokit\n.temp 27\n")
    with pytest.raises(RunError):
        phases.mismatch_corner(corner, 5)
