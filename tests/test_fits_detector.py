import numpy as np
import pytest

from model.fits import detector
from model.fits.common import RunError


def test_bracket_in_any_order():
    errors = np.array([3, -5, 1, -1, 5]) * 1e-12
    early = np.array([False, True, False, True, False])
    assert detector.bracket(errors, early) == pytest.approx((-1e-12, 1e-12))
    order = np.argsort(-errors)
    assert detector.bracket(errors[order], early[order]) == pytest.approx((-1e-12, 1e-12))


def test_bracket_with_wrong_sign_fails():
    with pytest.raises(RunError):
        detector.bracket(np.array([-1, 1]) * 1e-12, np.array([False, True]))
    with pytest.raises(RunError):
        detector.bracket(np.array([-1, 1]) * 1e-12, np.array([True, True]))


def test_unresolved_span():
    errors = np.array([-3, -2, -1.5, -1.2, -1, 0]) * 1e-12
    resolution = np.array([1, 2, np.nan, np.nan, 3, 1]) * 1e-10
    assert detector.unresolved_span(errors, resolution) == pytest.approx(1e-12)
    with pytest.raises(RunError):
        detector.unresolved_span(errors[:3], resolution[:3])


def test_alternating_order():
    assert detector.alternating(5) == [0, 4, 1, 3, 2]
    assert detector.alternating(4) == [0, 3, 1, 2]


def test_reference_wave_starts_at_its_mean():
    wave = detector.reference_wave(25e-9)
    values = [float(item) for item in wave[4:-1].split()]
    assert values[1] == pytest.approx(0.9)
    assert values[5] == 0.0


def ramp(time, rise, fall=None, edge=30e-12):
    up = np.clip((time - rise) / edge + 0.5, 0, 1)
    return up if fall is None else up - np.clip((time - fall) / edge + 0.5, 0, 1)


def write_cycles(path, errors, early, resolution):
    """Waves as the detector run writes them, with known errors, decisions and resolution times."""
    vdd = 1.8
    time = np.arange(0, detector.REF_START + len(errors) * detector.PERIOD + 5e-9, 2e-12)
    clock = np.zeros_like(time)
    dly = np.zeros_like(time)
    early_wave = np.zeros_like(time)
    set_b = np.full_like(time, vdd)
    rst_b = np.full_like(time, vdd)
    for cycle, (error, decision, settle) in enumerate(zip(errors, early, resolution)):
        edge = detector.REF_START + cycle * detector.PERIOD
        clock += ramp(time, edge, edge + detector.PERIOD / 2)
        dly += ramp(time, edge + error, edge + error + 4e-9)
        falling = set_b if decision else rst_b
        # the falling output passes SPLIT of the supply exactly at the resolution time
        falling -= vdd * np.clip((time - edge - settle) / 30e-12 + detector.SPLIT, 0, 1) * (time < edge + 4.9e-9)
        after = time >= edge + settle
        early_wave = np.where(after, float(decision), early_wave)
    columns = [clock * vdd, vdd * dly, vdd * (1 - dly), vdd * early_wave, vdd * (1 - early_wave), set_b, rst_b]
    table = np.column_stack([item for column in columns for item in (time, column)])
    np.savetxt(path, table)


def test_measure_cycles_on_synthetic_waves(tmp_path):
    errors = np.array([-3e-12, 2e-12, -1e-12])
    early = np.array([True, False, True])
    resolution = np.array([60e-12, 80e-12, 120e-12])
    write_cycles(tmp_path / "detector.data", errors, early, resolution)
    found_errors, found_early, found_resolution = detector.measure_cycles(tmp_path / "detector.data", 1.8, 3)
    assert found_errors == pytest.approx(errors, abs=0.05e-12)
    assert found_early.tolist() == early.tolist()
    assert found_resolution == pytest.approx(resolution, abs=1e-12)


def test_measure_cycles_with_too_few_edges_fails(tmp_path):
    write_cycles(tmp_path / "detector.data", np.array([1e-12]), np.array([True]), np.array([60e-12]))
    with pytest.raises(RunError):
        detector.measure_cycles(tmp_path / "detector.data", 1.8, 3)
