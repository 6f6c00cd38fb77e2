import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import dco_tune  # noqa: E402

F0 = 2.935e9


def tank(freq, stop=4.6e-9, offset=0.1, amplitude=1.2, seed=3):
    # uneven steps near 6 ps, as ngspice leaves them
    rng = np.random.default_rng(seed)
    steps = rng.uniform(3e-12, 6e-12, int(stop / 3e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= stop]
    # start-up growth before the settle time, then a steady tone
    envelope = amplitude * (1 - 0.8 * np.exp(-time / 0.4e-9))
    return time, offset + envelope * np.sin(2 * np.pi * freq * time + 0.3)


def test_known_sine_within_a_thousandth():
    measured = dco_tune.measure_frequency(*tank(F0))
    assert abs(measured / F0 - 1) < 1e-3


def test_half_and_double_frequency_are_told_apart():
    for factor in (0.5, 2.0):
        measured = dco_tune.measure_frequency(*tank(F0 * factor, stop=8e-9))
        assert abs(measured / (F0 * factor) - 1) < 1e-3
        assert abs(measured / F0 - 1) > 0.4


def test_second_harmonic_does_not_double_the_count():
    time, voltage = tank(F0)
    voltage = voltage + 0.3 * np.sin(4 * np.pi * F0 * time)
    assert abs(dco_tune.measure_frequency(time, voltage) / F0 - 1) < 1e-3


def test_waveform_file_round_trip(tmp_path):
    time, voltage = tank(F0)
    path = tmp_path / "wave_0"
    np.savetxt(path, np.column_stack([time, voltage]))
    assert abs(dco_tune.measure_frequency(*dco_tune.read_waveform(path)) / F0 - 1) < 1e-3


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        dco_tune.read_waveform(tmp_path / "wave_9")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "wave_0"
    path.write_text("Error: no such vector vdiff\nsimulation interrupted\n")
    with pytest.raises(ValueError):
        dco_tune.read_waveform(path)


@pytest.mark.parametrize("case", ["flat", "nan", "short", "backwards"])
def test_bad_waveforms_fail(case):
    time, voltage = tank(F0)
    if case == "flat":
        voltage = np.full_like(time, 0.8)
    elif case == "nan":
        voltage[len(voltage) // 2] = np.nan
    elif case == "short":
        keep = time < 2.5e-9
        time, voltage = time[keep], voltage[keep]
    else:
        time = time[::-1]
    with pytest.raises(ValueError):
        dco_tune.measure_frequency(time, voltage)


def band(top, bottom):
    words = [0, 256, 511]
    return [(word, top + (bottom - top) * word / 511) for word in words]


def test_pick_code_prefers_the_band_centred_on_the_target():
    # both bands hold the target, band 21 near its middle and band 20 near its low end
    measurements = {20: band(2.960e9, 2.930e9), 21: band(2.950e9, 2.920e9)}
    coarse, word, freq = dco_tune.pick_code(measurements, F0)
    assert coarse == 21
    assert abs(word - 511 * (2.950e9 - F0) / 0.030e9) <= 1
    assert abs(freq - F0) < 0.1e6
    reversed_order = dict(reversed(list(measurements.items())))
    assert dco_tune.pick_code(reversed_order, F0) == (coarse, word, freq)


def test_pick_code_word_rises_as_target_falls():
    measurements = {30: band(2.950e9, 2.920e9)}
    _, high_word, _ = dco_tune.pick_code(measurements, 2.945e9)
    _, low_word, _ = dco_tune.pick_code(measurements, 2.925e9)
    assert high_word < low_word


def test_pick_code_refuses_unreached_target_and_wrong_sense():
    with pytest.raises(ValueError):
        dco_tune.pick_code({30: band(2.950e9, 2.920e9)}, 3.1e9)
    with pytest.raises(ValueError):
        dco_tune.pick_code({30: band(2.920e9, 2.950e9)}, F0)
