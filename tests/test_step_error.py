import numpy as np
import pytest

from model.step_error import step_error_pct

# ten-cycle response of the shape the high gear gives, 30 ps down to about -4 ps
RESPONSE = np.array([30.0, 26.8, 23.1, 19.7, 16.2, 12.9, 9.6, 6.1, 2.8, -0.6]) * 1e-12


def test_equal_responses_give_zero():
    assert step_error_pct(RESPONSE, RESPONSE) == 0.0


def test_constant_offset_does_not_count():
    assert step_error_pct(RESPONSE, RESPONSE + 7e-12) == pytest.approx(0.0, abs=1e-9)


def test_model_with_no_response_fails():
    flat = np.full_like(RESPONSE, RESPONSE[0])
    assert step_error_pct(RESPONSE, flat) == pytest.approx(100.0)


def test_double_gain_fails():
    double = RESPONSE[0] + 2 * (RESPONSE - RESPONSE[0])
    assert step_error_pct(RESPONSE, double) == pytest.approx(100.0)


def test_reversed_gain_fails():
    reversed_sign = RESPONSE[0] - (RESPONSE - RESPONSE[0])
    assert step_error_pct(RESPONSE, reversed_sign) == pytest.approx(200.0)


def test_small_gap_reads_its_share():
    # model 10 % slow on every cycle's change
    slow = RESPONSE[0] + 0.9 * (RESPONSE - RESPONSE[0])
    assert step_error_pct(RESPONSE, slow) == pytest.approx(10.0)
    assert step_error_pct(slow, RESPONSE) == pytest.approx(0.1 / 0.9 * 100)


def test_gap_in_the_middle_counts():
    model = RESPONSE.copy()
    model[4:] -= 3e-12
    assert step_error_pct(RESPONSE, model) == pytest.approx(3 / 30.6 * 100)


@pytest.mark.parametrize("transistors, model", [
    (RESPONSE, RESPONSE[:-1]),
    (RESPONSE[:5], RESPONSE),
    (None, RESPONSE),
    (RESPONSE, None),
    ([], []),
    (RESPONSE[:1], RESPONSE[:1]),
    (np.where(np.arange(10) == 3, np.nan, RESPONSE), RESPONSE),
    (np.full(10, 5e-12), RESPONSE),
])
def test_missing_or_mismatched_input_raises(transistors, model):
    with pytest.raises(ValueError):
        step_error_pct(transistors, model)
