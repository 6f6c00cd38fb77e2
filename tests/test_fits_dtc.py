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
    assert grid.tolist() == sorted(codes)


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
    codes = dtc.bits_sequence()
    wave = dtc.bit_wave(codes, 0, 1.8)
    assert wave.startswith("pwl(0.0000e+00 0")
    assert codes[:dtc.WARM_UP] == [0] * dtc.WARM_UP


def test_code_sequence_is_a_fixed_shuffle_with_large_jumps():
    codes = dtc.bits_sequence()
    assert codes == dtc.bits_sequence()
    measured = codes[dtc.WARM_UP:]
    expected = [0, 0, *(1 << bit for bit in range(10)), 1023]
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


# codes in use and the grid over them

LSB_SS = 0.77e-12


def straight(lsb, zero=1345e-12):
    return zero + lsb * np.arange(1024)


def binary_dtc(lsb=LSB_SS, bow=6e-12):
    """A binary DTC with uneven bit weights and a bow that peaks mid-range, as the drawn one at the slow corner."""
    errors = np.array([0.10, -0.04, 0.03, -0.03, 0.02, -0.015, 0.004, -0.003, 0.002, 0.0])
    weights = lsb * 2.0 ** np.arange(10) * (1 + errors)
    every = np.arange(1024)
    return dtc.bit_sum(1345e-12, weights) + bow * 4 * every * (1023 - every) / 1023 ** 2


@pytest.mark.parametrize("lsb, step, pair", [(0.77e-12, 16, 32), (0.43e-12, 32, 64), (0.24e-12, 32, 64),
                                             (1.6e-12, 8, 16), (0.1e-12, 128, 256)])
def test_grid_step_follows_the_code_size(lsb, step, pair):
    assert dtc.grid_step(lsb) == step
    assert dtc.grid_step(lsb, dtc.CARRY_DELAY) == pair


def test_grid_step_needs_a_rising_curve():
    with pytest.raises(RunError):
        dtc.grid_step(0.0)
    with pytest.raises(RunError):
        dtc.grid_step(-0.3e-12)


def test_top_is_half_a_period_above_the_pedestal_and_the_room():
    # 175.44 ps at 0.77 ps a code is 228 codes above code 53, and 30 more for the offsets
    assert dtc.used_top(straight(0.77e-12)) == 53 + 228 + 30
    assert dtc.used_top(straight(0.24e-12)) == 53 + 731 + 30
    # a DTC short of the half period is used up to full scale
    assert dtc.used_top(straight(0.1e-12)) == 1023


def test_plan_measures_both_sides_of_the_larger_carries():
    codes = dtc.planned_codes(straight(LSB_SS))
    assert codes[:12] == [0, 1, 2, 4, 8, 16, 31, 32, 48, 63, 64, 80]
    used = [code for code in codes if 53 <= code <= 320]
    assert all(code in codes for code in range(64, 321, 16))
    assert all(code - 1 in codes for code in range(64, 321, 32))
    assert np.max(np.diff(used)) == 16
    assert [code for code in codes if code > 320] == [384, 512, 640, 768, 896, 1023]


def test_plan_at_the_fast_corner():
    codes = dtc.planned_codes(straight(0.24e-12))
    used = [code for code in codes if 53 <= code <= 814]
    assert np.max(np.diff(used)) == 32
    assert all(code in codes for code in (127, 128, 703, 704, 767, 768, 831, 832))
    assert 671 not in codes and 863 not in codes
    assert codes[-3:] == [832, 896, 1023]


def test_grid_sequence_measures_each_code_once_after_a_warm_up():
    grid = [31, 32, 48, 63, 80]
    codes = dtc.grid_sequence(grid)
    assert codes == dtc.grid_sequence(grid)
    assert codes[:dtc.WARM_UP] == [0] * dtc.WARM_UP
    assert sorted(codes[dtc.WARM_UP:]) == [0, *grid]


def test_builder_reproduces_a_binary_dtc_over_the_codes_in_use():
    truth = binary_dtc()
    codes = dtc.planned_codes(truth)
    curve, _, _, _, _ = dtc.curve_from_measurements(codes, truth[codes])
    top = dtc.used_top(truth)
    used = slice(53, top + 1)
    assert np.max(np.abs(curve[used] - truth[used])) < 0.01e-12
    assert curve[codes] == pytest.approx(truth[codes], abs=1e-18)
    # the same codes joined by straight lines miss the carries that the bit weights carry
    plain = np.interp(np.arange(1024), codes, truth[codes])
    assert np.max(np.abs(plain[used] - truth[used])) > 0.2e-12


def test_builder_keeps_the_sign_of_the_bow():
    for bow in (6e-12, -6e-12):
        truth = binary_dtc(bow=bow)
        codes = dtc.planned_codes(truth)
        curve, _, _, _, _ = dtc.curve_from_measurements(codes, truth[codes])
        assert curve[200] - (truth[0] + (truth[1023] - truth[0]) * 200 / 1023) == pytest.approx(
            truth[200] - (truth[0] + (truth[1023] - truth[0]) * 200 / 1023), abs=0.01e-12)


def test_builder_refuses_a_code_outside_the_range():
    truth = straight(LSB_SS)
    codes = dtc.planned_codes(truth)
    with pytest.raises(RunError):
        dtc.curve_from_measurements(codes + [1024], list(truth[codes]) + [truth[1023]])
