import math
import random

import pytest

from model.analog import (DcoPhase, dco_frequency, detector_level, divider_count, dtc_output, feedback_time,
                          selector_fall, tail_hz)
from model.params import LoopParams

PARAMS = LoopParams.nominal()


@pytest.mark.parametrize("word, coarse", [(0.0, 27), (256.0, 27), (400.5, 30), (100.0, 20)])
def test_frequency_is_the_fitted_curve(word, coarse):
    assert dco_frequency(PARAMS, word, coarse) == pytest.approx(float(PARAMS.frequency(word, coarse)), rel=1e-15)
    assert dco_frequency(PARAMS, word, coarse, 1e6) == pytest.approx(float(PARAMS.frequency(word, coarse)) + 1e6)


def test_frequency_falls_with_word_and_coarse():
    assert dco_frequency(PARAMS, 300.0, 27) < dco_frequency(PARAMS, 200.0, 27)
    assert dco_frequency(PARAMS, 256.0, 28) < dco_frequency(PARAMS, 256.0, 27)


def test_tail_decays_by_e_in_one_time_constant():
    assert tail_hz(PARAMS, 0.0) == PARAMS.tail_step_hz
    assert tail_hz(PARAMS, PARAMS.tail_tau) == pytest.approx(PARAMS.tail_step_hz / math.e)


def test_phase_counts_half_periods():
    dco = DcoPhase(phase=1.0, time=0.0, frequency=3e9)
    dco.advance(10e-9)
    assert dco.phase == pytest.approx(61.0)
    assert dco.time_of(121.0) == pytest.approx(20e-9)
    assert dco.time_of(1.0) == pytest.approx(0.0)


def test_stopped_dco_has_no_edge():
    assert DcoPhase(frequency=0.0).time_of(4.0) is None


@pytest.mark.parametrize("modulus, pointer, previous, count", [(0, 0, 0, 56), (1, 0, 0, 60), (0, 3, 1, 58),
                                                              (1, 0, 3, 57)])
def test_divider_count(modulus, pointer, previous, count):
    assert divider_count(modulus, pointer, previous) == count


def test_edge_delays():
    errors = PARAMS.phase_errors()
    assert feedback_time(PARAMS, errors, 1e-9, 2) == pytest.approx(1e-9 + PARAMS.divider_delay + errors[2])
    assert dtc_output(PARAMS, 1e-9, 1023) - dtc_output(PARAMS, 1e-9, 0) == pytest.approx(399.5e-12)
    # 58 half periods at 2.9 GHz last 10 ns, so fb falls 5 ns after it rose
    assert selector_fall(1e-9, 58, 2.9e9) == pytest.approx(6e-9)


def test_detector_reads_the_newest_pulse_first():
    rises, falls = [0.0, 10e-9], [5e-9, 15e-9]
    assert detector_level(rises, falls, 12e-9, 0.0, random.Random(1)) is True
    assert detector_level(rises, falls, 9e-9, 0.0, random.Random(1)) is False
    assert detector_level(rises, falls, 3e-9, 0.0, random.Random(1)) is True
    assert detector_level(rises, falls, 16e-9, 0.0, random.Random(1)) is False


def test_detector_is_random_inside_its_window_only():
    rises, falls = [-math.inf, 10e-9], [-math.inf, 15e-9]
    rng = random.Random(3)
    assert {detector_level(rises, falls, 10e-9 + 0.2e-12, 1e-12, rng) for _ in range(100)} == {True, False}
    assert {detector_level(rises, falls, 10e-9 + 0.6e-12, 1e-12, rng) for _ in range(100)} == {True}
    assert {detector_level(rises, falls, 10e-9 - 0.6e-12, 1e-12, rng) for _ in range(100)} == {False}
