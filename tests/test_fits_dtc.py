import numpy as np
import pytest

from model.fits import dtc
from model.fits.common import RunError


def test_curve_adds_bit_weights_and_follows_the_grid():
    weights = 0.39e-12 * 2.0 ** np.arange(10)
    bow = lambda code: -5e-12 * (code / 1023) ** 2
    codes = [0, *(1 << bit for bit in range(10)), 1023, 192, 384, 576, 768, 960]
    delays = [450e-12 + sum(weights[bit] for bit in range(10) if code >> bit & 1) + (bow(code) if code in (1023, 192, 384, 576, 768, 960) else 0.0)
              for code in codes]
    curve, found, grid, residual, _ = dtc.curve_from_measurements(codes, delays)
    assert found == pytest.approx(weights)
    assert curve[0] == pytest.approx(450e-12)
    assert curve[1023] == pytest.approx(delays[11])
    assert curve[576] - 450e-12 - 576 * 0.39e-12 == pytest.approx(bow(576), abs=1e-16)
    assert grid.tolist() == [0, 192, 384, 576, 768, 960, 1023]


def test_missing_bit_fails():
    with pytest.raises(RunError):
        dtc.curve_from_measurements([0, 1, 2, 1023], [1e-10, 1.1e-10, 1.2e-10, 5e-10])


def test_edge_delays_either_output_polarity():
    time = np.arange(0, 40e-9, 1e-12)
    vdd = 1.8
    signal_in = vdd * ((time % 10e-9) > 1e-9) * ((time % 10e-9) < 6e-9)
    shift = np.array([0.45e-9, 0.60e-9, 0.52e-9])
    out = np.zeros_like(time)
    for cycle, delay in enumerate(shift):
        rise = cycle * 10e-9 + 1e-9 + delay
        out += np.clip((time - rise) / 20e-12 + 0.5, 0, 1) - np.clip((time - rise - 5e-9) / 20e-12 + 0.5, 0, 1)
    out_p, out_n = vdd * out, vdd * (1 - out)
    found = dtc.edge_delays(time, signal_in, out_p, out_n, vdd, 3)
    assert found == pytest.approx(shift, abs=0.5e-12)
    swapped = dtc.edge_delays(time, signal_in, out_n, out_p, vdd, 3)
    assert swapped == pytest.approx(shift, abs=0.5e-12)


def test_missing_output_edge_fails():
    time = np.arange(0, 20e-9, 1e-12)
    signal_in = 1.8 * ((time % 10e-9) > 1e-9)
    with pytest.raises(RunError):
        dtc.edge_delays(time, signal_in, np.zeros_like(time), np.ones_like(time), 1.8, 2)


def test_code_sequence_lands_after_each_fall():
    codes = dtc.code_sequence()
    wave = dtc.bit_wave(codes, 0, 1.8)
    assert wave.startswith("pwl(0.0000e+00 0")
    assert codes[:dtc.WARM_UP] == [0] * dtc.WARM_UP


def test_code_sequence_is_a_fixed_shuffle_with_large_jumps():
    codes = dtc.code_sequence()
    assert codes == dtc.code_sequence()
    measured = codes[dtc.WARM_UP:]
    expected = [0, 0, *(1 << bit for bit in range(10)), 1023, *dtc.GRID_CODES]
    assert sorted(measured) == sorted(expected)
    assert measured != sorted(measured) and measured != sorted(measured, reverse=True)
    assert np.max(np.abs(np.diff(codes))) >= 900
    # code 0 is measured after two different codes, so its spread shows the history
    before = {codes[index - 1] for index in range(dtc.WARM_UP, len(codes)) if codes[index] == 0}
    assert len(before) == 2 and max(before) >= 900


def test_code_zero_is_the_mean_of_its_measurements():
    weights = 0.4e-12 * 2.0 ** np.arange(10)
    codes = [0, *(1 << bit for bit in range(10)), 1023, 0]
    delays = [450e-12, *(450.5e-12 + weight for weight in weights), 450.5e-12 + weights.sum(), 451e-12]
    curve, found, _, _, repeat = dtc.curve_from_measurements(codes, delays)
    assert curve[0] == pytest.approx(450.5e-12)
    assert found == pytest.approx(weights)
    assert repeat == pytest.approx(1e-12)
