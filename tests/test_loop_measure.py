import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from loop_measure import Cycle, good_cycles, judge, supply_power  # noqa: E402
from waves import WaveError  # noqa: E402


def early_cycle(**changes):
    values = dict(error_s=-12e-12, early=True, correction=9, m_asked=59, m_counted=59.03)
    values.update(changes)
    return Cycle(**values)


def test_right_count_and_correction_is_good():
    assert judge(early_cycle())[0]
    assert judge(early_cycle(error_s=8e-12, early=False, correction=-9))[0]


def test_swapped_correction_sign_is_caught():
    assert not judge(early_cycle(correction=-9))[0]
    assert not judge(early_cycle(error_s=8e-12, early=False, correction=9))[0]


def test_wrong_detector_sign_is_caught():
    assert not judge(early_cycle(early=False))[0]


def test_no_correction_is_caught():
    assert not judge(early_cycle(correction=0))[0]


def test_count_off_by_one_half_period_is_caught():
    assert not judge(early_cycle(m_counted=58.0))[0]
    assert not judge(early_cycle(m_counted=60.0))[0]


def test_error_inside_dead_zone_judges_count_only():
    assert judge(early_cycle(error_s=0.1e-12, early=True, correction=-9))[0]
    assert not judge(early_cycle(error_s=0.1e-12, m_counted=57.0))[0]


def test_counts_mixed_list_in_either_order():
    good, bad = early_cycle(), early_cycle(correction=-9)
    assert good_cycles([good, bad, good])[0] == 2
    assert good_cycles([bad, good, good])[0] == 2


def test_missing_measurement_fails():
    assert not judge(early_cycle(m_counted=float("nan")))[0]
    with pytest.raises(WaveError):
        good_cycles([])


def test_power_of_known_supplies():
    time = np.linspace(0, 10e-9, 1001)
    amps = 2e-3 + 1e-3 * np.sin(2 * np.pi * 1e9 * time)
    volts = np.full_like(time, 1.8)
    power = supply_power([(time, volts, amps), (time, volts, np.full_like(time, 1e-3))], 0, 10e-9)
    assert power == pytest.approx(1.8 * 3e-3, rel=1e-3)


def test_power_window_outside_run_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(WaveError):
        supply_power([(time, time * 0 + 1.8, time * 0 + 1e-3)], 0, 20e-9)
    with pytest.raises(WaveError):
        supply_power([], 0, 1e-9)


def test_detector_zero_of_a_known_step_in_either_order():
    from loop_measure import detector_zero
    errors = np.arange(-20, 21) * 1e-12
    early = errors < -13e-12 + 0.5e-12
    assert detector_zero(errors, early) == pytest.approx(-12.5e-12, abs=1e-15)
    assert detector_zero(errors[::-1], early[::-1]) == pytest.approx(-12.5e-12, abs=1e-15)


def test_detector_zero_with_swapped_sense_fails():
    from loop_measure import detector_zero
    errors = np.arange(-20, 21) * 1e-12
    with pytest.raises(WaveError):
        detector_zero(errors, errors > 0)


def test_detector_zero_needs_both_sides_and_clean_input():
    from loop_measure import detector_zero
    errors = np.arange(0, 20) * 1e-12
    with pytest.raises(WaveError):
        detector_zero(errors, errors < -1)
    with pytest.raises(WaveError):
        detector_zero([1e-12, float("nan"), 3e-12, 4e-12], [True, True, False, False])
    with pytest.raises(WaveError):
        detector_zero([1e-12], [True])


def test_timed_edges_skip_a_glitch_after_fb_falls():
    from loop_measure import timed_edges
    fb = np.array([10.0, 20.0, 30.0]) * 1e-9
    dtc = np.array([10.5, 16.2, 20.6, 30.4, 36.1]) * 1e-9
    assert timed_edges(dtc, fb) == pytest.approx(np.array([10.5, 20.6, 30.4]) * 1e-9)


def test_timed_edges_missing_edge_fails():
    from loop_measure import timed_edges
    fb = np.array([10.0, 20.0, 30.0]) * 1e-9
    with pytest.raises(WaveError):
        timed_edges(np.array([10.5, 30.4]) * 1e-9, fb)


def test_residual_of_a_sawtooth_and_of_a_fixed_offset():
    from loop_measure import detector_residual
    clock = np.arange(300) * 10e-9
    sawtooth = (np.arange(300) % 10 - 4.5) / 4.5 * 77e-12
    rms, mean = detector_residual(clock, clock + sawtooth - 12e-12, 256)
    assert rms == pytest.approx(np.std(sawtooth[-256:]), rel=1e-6)
    assert 45e-12 < rms < 55e-12
    assert mean == pytest.approx(-12e-12 + np.mean(sawtooth[-256:]), abs=1e-15)
    rms, mean = detector_residual(clock, clock + 3e-12, 256)
    assert rms == pytest.approx(0, abs=1e-16)
    assert mean == pytest.approx(3e-12, abs=1e-16)


def test_residual_takes_the_last_cycles_only():
    from loop_measure import detector_residual
    clock = np.arange(400) * 10e-9
    errors = np.where(np.arange(400) < 144, 200e-12, 2e-12 * (-1.0) ** np.arange(400))
    rms, _ = detector_residual(clock, clock + errors, 256)
    assert rms == pytest.approx(2e-12, rel=1e-6)
    rms, _ = detector_residual(clock, clock + errors, 257)
    assert rms > 10e-12


def test_residual_with_short_or_broken_input_fails():
    from loop_measure import detector_residual
    clock = np.arange(100) * 10e-9
    with pytest.raises(WaveError):
        detector_residual(clock, clock, 256)
    with pytest.raises(WaveError):
        detector_residual(clock, np.array([]), 50)
    with pytest.raises(WaveError):
        detector_residual(clock, clock + np.nan, 50)
    with pytest.raises(WaveError):
        detector_residual(clock, clock[:10], 50)


def divider_case(spacings, delays, pointers):
    period = sum(spacings)
    places = np.concatenate([[0.0], np.cumsum(spacings)[:3]])
    phases = [1e-9 + places[phase] + period * np.arange(60) for phase in range(4)]
    fb = np.array([phases[pointer][5 + 3 * index] + delays[pointer] for index, pointer in enumerate(pointers)])
    return phases, fb


def test_divider_timing_of_known_phases_and_delays():
    from loop_measure import divider_timing
    spacings = np.array([160.0, 172.0, 165.0, 184.0]) * 1e-12
    delays = np.array([161.0, 163.0, 158.0, 166.0]) * 1e-12
    pointers = [0, 3, 2, 1, 0, 2, 1, 3]
    delay, found = divider_timing(*divider_case(spacings, delays, pointers), pointers)
    assert delay == pytest.approx(161e-12, abs=1e-16)
    expected = np.diff(np.append(np.concatenate([[0.0], np.cumsum(spacings)[:3]]) + delays - delays[0],
                                 sum(spacings)))
    assert found == pytest.approx(expected, abs=1e-16)
    assert found[0] == pytest.approx(162e-12, abs=1e-16)
    assert found[1] == pytest.approx(167e-12, abs=1e-16)


def test_divider_timing_with_the_wrong_pointers_fails():
    from loop_measure import divider_timing
    spacings = np.array([160.0, 172.0, 165.0, 184.0]) * 1e-12
    pointers = [0, 3, 2, 1, 0, 2, 1, 3]
    phases, fb = divider_case(spacings, np.full(4, 161e-12), pointers)
    with pytest.raises(WaveError):
        divider_timing(phases, fb, [(pointer + 1) % 4 for pointer in pointers])


def test_divider_timing_needs_every_phase_and_clean_input():
    from loop_measure import divider_timing
    spacings = np.full(4, 170e-12)
    phases, fb = divider_case(spacings, np.full(4, 160e-12), [0, 3, 2, 0])
    with pytest.raises(WaveError):
        divider_timing(phases, fb, [0, 3, 2, 0])
    with pytest.raises(WaveError):
        divider_timing(phases[:3], fb, [0, 3, 2, 1])
    with pytest.raises(WaveError):
        divider_timing(phases, fb[:2], [0, 3, 2, 1])
    phases[1] = phases[1] * np.nan
    with pytest.raises(WaveError):
        divider_timing(phases, fb, [0, 3, 2, 1])


def test_oscillation_frequency_of_a_known_tank():
    from loop_measure import oscillation_frequency
    time = np.arange(0, 30e-9, 5e-12)
    tank = 1.2 * np.sin(2 * np.pi * 2.9354e9 * time + 0.4)
    assert oscillation_frequency(time, tank, 10e-9, 30e-9) == pytest.approx(2.9354e9, rel=2e-6)
    assert oscillation_frequency(time, -tank, 10e-9, 30e-9) == pytest.approx(2.9354e9, rel=2e-6)
    slow = 1.2 * np.sin(2 * np.pi * 1.4677e9 * time)
    assert oscillation_frequency(time, slow, 10e-9, 30e-9) == pytest.approx(1.4677e9, rel=2e-6)


def test_oscillation_frequency_needs_cycles():
    from loop_measure import oscillation_frequency
    time = np.arange(0, 30e-9, 5e-12)
    with pytest.raises(WaveError):
        oscillation_frequency(time, np.sin(2 * np.pi * 2.9e9 * time), 10e-9, 12e-9)
    with pytest.raises(WaveError):
        oscillation_frequency(time, np.zeros_like(time) + 0.3, 10e-9, 30e-9)


def test_reference_delay_skips_start_up_edges():
    from loop_measure import reference_delay
    clock = np.array([1.35, 2.122, 12.167, 22.166, 32.165, 42.1655]) * 1e-9
    assert reference_delay(clock, 22e-9, 10e-9, 45e-9) == pytest.approx(165.5e-12, abs=0.1e-12)
    assert reference_delay(clock, 12e-9, 10e-9, 45e-9) == pytest.approx(165.875e-12, abs=0.01e-12)
    assert reference_delay(clock, 22e-9, 10e-9, 42.5e-9) == pytest.approx(165.5e-12, abs=0.1e-12)


def test_reference_delay_with_a_missing_edge_fails():
    from loop_measure import reference_delay
    clock = np.array([12.167, 32.165, 42.1655]) * 1e-9
    with pytest.raises(WaveError):
        reference_delay(clock, 12e-9, 10e-9, 45e-9)
    with pytest.raises(WaveError):
        reference_delay(clock[:1], 12e-9, 10e-9, 15e-9)


def test_reference_delay_from_one_settled_edge():
    from loop_measure import reference_delay
    clock = np.array([1.99, 12.1735, 22.1768]) * 1e-9
    assert reference_delay(clock, 22e-9, 10e-9, 23.5e-9, least=1) == pytest.approx(176.8e-12, abs=0.01e-12)
    with pytest.raises(WaveError):
        reference_delay(clock, 22e-9, 10e-9, 23.5e-9)
    with pytest.raises(WaveError):
        reference_delay(clock[:2], 22e-9, 10e-9, 23.5e-9, least=1)
