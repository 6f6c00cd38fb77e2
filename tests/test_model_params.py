import dataclasses

import numpy as np
import pytest

from model.params import DTC_CODES, LoopParams


def test_nominal_curve_passes_its_points():
    params = LoopParams.nominal()
    assert params.frequency(0) == pytest.approx(2.951334e9, abs=0.2e6)
    assert params.frequency(511) == pytest.approx(2.908897e9, abs=0.2e6)
    assert params.k1 == pytest.approx(-83e3, rel=0.05)


def test_word_for_inverts_the_curve():
    params = LoopParams.nominal()
    for word in (40.0, 194.25, 480.5):
        assert params.word_for(params.frequency(word)) == pytest.approx(word, abs=0.2)
    with pytest.raises(ValueError):
        params.word_for(3.1e9)


def test_coarse_code_moves_the_right_way():
    params = LoopParams.nominal()
    # a larger code adds capacitance, so a higher target needs a smaller code
    assert params.coarse_for(params.frequency(256) + 3 * abs(params.k_coarse)) == params.coarse - 3
    assert params.coarse_for(params.frequency(256) - 2 * abs(params.k_coarse)) == params.coarse + 2


def test_phase_errors_from_known_spacings():
    params = dataclasses.replace(LoopParams.nominal(), phase_spacings=np.array([170.0, 165.0, 168.0, 163.0]) * 1e-12)
    assert params.phase_errors() * 1e12 == pytest.approx([0.0, 3.5, 2.0, 3.5])


def test_ideal_gain_of_a_straight_curve():
    delays = 400e-12 + 0.4e-12 * np.arange(DTC_CODES)
    params = dataclasses.replace(LoopParams.nominal(), dtc_delays=delays)
    assert params.ideal_gain(58.7) == pytest.approx(10e-9 / 0.4e-12, rel=1e-9)
    assert params.pedestal_code() == 53


def test_gain_window_starts_at_the_pedestal():
    # steep below the pedestal, 0.4 ps a code from code 53 on
    codes = np.arange(DTC_CODES)
    delays = 400e-12 + 0.4e-12 * codes + 0.6e-12 * np.minimum(codes - 53, 0)
    params = dataclasses.replace(LoopParams.nominal(), dtc_delays=delays)
    assert params.ideal_gain(58.7) == pytest.approx(10e-9 / 0.4e-12, rel=1e-9)
    # a half period at 2N = 58.7 is 426 codes, so the window ends at code 479
    beyond = delays + 0.2e-12 * np.maximum(codes - 485, 0)
    assert dataclasses.replace(params, dtc_delays=beyond).ideal_gain(58.7) == pytest.approx(25000, rel=1e-9)
    inside = delays + 0.2e-12 * np.maximum(codes - 400, 0)
    assert dataclasses.replace(params, dtc_delays=inside).ideal_gain(58.7) < 24900


def test_short_dtc_range_is_refused():
    delays = 400e-12 + 0.1e-12 * np.arange(DTC_CODES)
    params = dataclasses.replace(LoopParams.nominal(), dtc_delays=delays)
    with pytest.raises(ValueError):
        params.ideal_gain(58.7)


@pytest.mark.parametrize("change", [
    {"k1": 83e3},
    {"k_coarse": 10e6},
    {"phase_spacings": np.array([166e-12, 166e-12, 166e-12])},
    {"dtc_delays": np.zeros(DTC_CODES)},
    {"dtc_delays": np.linspace(400e-12, 800e-12, 512)},
    {"divider_delay": float("nan")},
    {"detector_window": -1e-15},
])
def test_garbled_parameters_are_refused(change):
    with pytest.raises(ValueError):
        dataclasses.replace(LoopParams.nominal(), **change)
