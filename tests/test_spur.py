import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.spur import largest_spur_dbc, tone_dbc_from_fm  # noqa: E402

RATE = 100e6
CARRIER = 2.935e9
SAMPLES = 8192
TIME = np.arange(SAMPLES) / RATE


def tone(dbc, offset_hz, start=0.4):
    """Time error sequence whose tone sits at dbc on each side of the carrier."""
    amplitude = 10 ** (dbc / 20) / (np.pi * CARRIER)
    return amplitude * np.sin(2 * np.pi * offset_hz * TIME + start)


def test_tone_between_bins_reads_its_level_and_offset():
    offset = 1.23457e6
    level, found = largest_spur_dbc(tone(-40.0, offset), RATE, CARRIER, 200e3)
    assert level == pytest.approx(-40.0, abs=0.5)
    assert found == pytest.approx(offset, abs=RATE / SAMPLES)


def test_twice_the_amplitude_reads_6_db_higher():
    low, _ = largest_spur_dbc(tone(-40.0, 2.1e6), RATE, CARRIER, 200e3)
    high, _ = largest_spur_dbc(2 * tone(-40.0, 2.1e6), RATE, CARRIER, 200e3)
    assert high - low == pytest.approx(6.02, abs=0.3)
    assert high == pytest.approx(-33.98, abs=0.5)


def test_level_is_quoted_at_the_carrier_given():
    sequence = tone(-40.0, 2.1e6)
    at_carrier, _ = largest_spur_dbc(sequence, RATE, CARRIER, 200e3)
    at_half, _ = largest_spur_dbc(sequence, RATE, CARRIER / 2, 200e3)
    assert at_carrier - at_half == pytest.approx(6.02, abs=0.1)


@pytest.mark.parametrize("first, second", [(-38.0, -47.0), (-47.0, -38.0)])
def test_larger_of_two_tones_wins_in_either_order(first, second):
    sequence = tone(first, 1.7e6) + tone(second, 13.3e6, start=1.1)
    level, offset = largest_spur_dbc(sequence, RATE, CARRIER, 200e3)
    assert level == pytest.approx(max(first, second), abs=0.5)
    assert offset == pytest.approx(1.7e6 if first > second else 13.3e6, abs=RATE / SAMPLES)


@pytest.mark.parametrize("height", [0.1e-12, 0.35e-12])
def test_tone_at_half_the_sample_rate_reads_its_own_level(height):
    alternating = height * (-1.0) ** np.arange(SAMPLES)
    level, offset = largest_spur_dbc(alternating, RATE, CARRIER, 200e3)
    assert level == pytest.approx(20 * np.log10(np.pi * CARRIER * height), abs=0.5)
    assert offset == pytest.approx(RATE / 2, abs=5 * RATE / SAMPLES)


def test_tone_three_bins_below_half_the_sample_rate_keeps_both_sides():
    offset = RATE / 2 - 3 * RATE / SAMPLES
    level, _ = largest_spur_dbc(tone(-40.0, offset), RATE, CARRIER, 200e3)
    assert level == pytest.approx(-40.0, abs=0.5)


def test_tone_below_the_minimum_offset_is_ignored():
    sequence = tone(-20.0, 300e3) + tone(-45.0, 6.4e6)
    level, offset = largest_spur_dbc(sequence, RATE, CARRIER, 1e6)
    assert level == pytest.approx(-45.0, abs=0.5)
    assert offset == pytest.approx(6.4e6, abs=RATE / SAMPLES)


def test_frequency_offset_ramp_does_not_hide_the_tone():
    ramp = 2e-12 * np.arange(SAMPLES)
    level, _ = largest_spur_dbc(ramp + tone(-42.0, 3.3e6), RATE, CARRIER, 200e3)
    assert level == pytest.approx(-42.0, abs=0.5)


def test_sinusoidal_fm_agrees_with_the_phase_reading():
    deviation, modulation = 150e3, 1.9e6
    phase_radians = deviation / modulation * np.sin(2 * np.pi * modulation * TIME)
    level, _ = largest_spur_dbc(phase_radians / (2 * np.pi * CARRIER), RATE, CARRIER, 200e3)
    assert level == pytest.approx(tone_dbc_from_fm(deviation, modulation), abs=0.5)


def test_fm_sideband_is_half_the_modulation_index():
    assert tone_dbc_from_fm(1.6e6, 100e6) == pytest.approx(20 * np.log10(0.008), abs=0.01)
    assert tone_dbc_from_fm(3.2e6, 100e6) - tone_dbc_from_fm(1.6e6, 100e6) == pytest.approx(6.02, abs=0.01)
    assert tone_dbc_from_fm(1.6e6, 50e6) > tone_dbc_from_fm(1.6e6, 100e6)
    assert tone_dbc_from_fm(0.0, 100e6) == -np.inf


@pytest.mark.parametrize("deviation, modulation", [(-1.0, 100e6), (1e6, 0.0), (float("nan"), 100e6), (1e6, -5.0)])
def test_fm_refuses_bad_input(deviation, modulation):
    with pytest.raises(ValueError):
        tone_dbc_from_fm(deviation, modulation)


@pytest.mark.parametrize("sequence", [np.array([]), np.zeros(16), np.zeros((64, 2)),
                                      np.where(np.arange(SAMPLES) == 100, np.nan, 0.0),
                                      np.where(np.arange(SAMPLES) == 7, np.inf, 0.0)])
def test_empty_short_or_garbled_phase_raises(sequence):
    with pytest.raises(ValueError):
        largest_spur_dbc(sequence, RATE, CARRIER, 200e3)


@pytest.mark.parametrize("rate, carrier, lowest", [(0.0, CARRIER, 200e3), (RATE, -1.0, 200e3),
                                                   (RATE, CARRIER, 10e3), (RATE, CARRIER, 60e6)])
def test_bad_rate_carrier_or_offset_raises(rate, carrier, lowest):
    with pytest.raises(ValueError):
        largest_spur_dbc(tone(-40.0, 2.1e6), rate, carrier, lowest)
