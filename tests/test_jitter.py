import numpy as np
import pytest

from model import jitter

RATE = 100e6
COUNT = 2**17


def test_white_sequence_integrates_to_its_rms():
    rms = 1e-12
    sequence = np.random.default_rng(3).normal(0, rms, COUNT)
    share = (50e6 - 10e3) / 50e6
    assert jitter.integrated_jitter_ps(sequence, RATE) == pytest.approx(1.0 * np.sqrt(share), rel=0.02)


def test_tone_gives_its_rms_inside_the_band_and_nothing_outside():
    time = np.arange(COUNT) / RATE
    tone = 2e-12 * np.sin(2 * np.pi * 1.3e6 * time)
    assert jitter.integrated_jitter_ps(tone, RATE) == pytest.approx(2 / np.sqrt(2), rel=0.01)
    assert jitter.integrated_jitter_ps(tone, RATE, f_low=2e6) < 0.01


def test_factor_of_two_in_amplitude_is_seen():
    sequence = np.random.default_rng(4).normal(0, 1e-12, COUNT)
    single = jitter.integrated_jitter_ps(sequence, RATE)
    assert jitter.integrated_jitter_ps(2 * sequence, RATE) == pytest.approx(2 * single, rel=1e-6)


def level_dbc(sequence, carrier, low, high):
    frequency, spectrum = jitter.phase_spectrum(sequence, RATE)
    inside = (frequency > low) & (frequency < high)
    return 10 * np.log10(np.mean(spectrum[inside]) * (2 * np.pi * carrier) ** 2 / 2)


def test_shaped_sequence_reads_back_within_one_db():
    flat = jitter.dbc_to_phase_s2(-140.0, RATE)
    sequence = jitter.shaped_noise(lambda f: np.full_like(f, flat), COUNT, RATE, seed=11)
    assert level_dbc(sequence, RATE, 100e3, 10e6) == pytest.approx(-140.0, abs=1.0)
    # the same shape at twice the amplitude must read 6 dB higher, not pass as -140
    assert level_dbc(2 * sequence, RATE, 100e3, 10e6) == pytest.approx(-134.0, abs=1.0)


def test_shaped_sequence_integrates_as_its_spectrum():
    flat = jitter.dbc_to_phase_s2(-140.0, RATE)
    sequence = jitter.shaped_noise(lambda f: np.full_like(f, flat), COUNT, RATE, seed=12)
    expected = np.sqrt(flat * (50e6 - 10e3)) * 1e12
    assert jitter.integrated_jitter_ps(sequence, RATE) == pytest.approx(expected, rel=0.03)


def test_sloped_spectrum_keeps_its_slope():
    sequence = jitter.shaped_noise(lambda f: 1e-30 * (1e6 / f) ** 2, COUNT, RATE, seed=5)
    low = level_dbc(sequence, RATE, 90e3, 110e3)
    high = level_dbc(sequence, RATE, 0.9e6, 1.1e6)
    assert low - high == pytest.approx(20.0, abs=1.5)


def test_seed_fixes_the_sequence():
    first = jitter.reference_sequence(1024, seed=2)
    assert np.array_equal(first, jitter.reference_sequence(1024, seed=2))
    assert not np.array_equal(first, jitter.reference_sequence(1024, seed=3))


def test_reference_source_levels():
    assert jitter.reference_phase_noise_dbc(10e3) == pytest.approx(-140.0, abs=0.2)
    assert jitter.reference_phase_noise_dbc(50e6) == pytest.approx(-155.0, abs=0.1)


def test_frequency_noise_turns_into_phase():
    white_fm = 1e3          # Hz^2/Hz, so L(f) = 500 / f^2
    carrier = 3e9
    sequence = jitter.frequency_to_phase_sequence(lambda f: np.full_like(f, white_fm), carrier, COUNT, RATE, seed=6)
    frequency, spectrum = jitter.phase_spectrum(sequence, RATE)
    inside = (frequency > 0.9e6) & (frequency < 1.1e6)
    reading = 10 * np.log10(np.mean(spectrum[inside]) * (2 * np.pi * carrier) ** 2 / 2)
    assert reading == pytest.approx(10 * np.log10(white_fm / 2 / 1e12), abs=1.0)


def test_part_is_the_total_less_the_run_without_it():
    parts = jitter.parts_by_removal(5.0, {"a": 4.0, "b": 3.0})
    assert parts == {"a": (pytest.approx(3.0), False), "b": (pytest.approx(4.0), False)}
    assert jitter.root_sum_square(part for part, _ in parts.values()) == pytest.approx(5.0)


def test_independent_sources_give_parts_that_add_to_the_total():
    rng = np.random.default_rng(8)
    small, large = rng.normal(0, 1e-12, COUNT), rng.normal(0, 2e-12, COUNT)
    total = jitter.integrated_jitter_ps(small + large, RATE)
    without = {"small": jitter.integrated_jitter_ps(large, RATE), "large": jitter.integrated_jitter_ps(small, RATE)}
    parts = jitter.parts_by_removal(total, without)
    assert parts["large"][0] == pytest.approx(2 * parts["small"][0], rel=0.1)
    assert jitter.root_sum_square(part for part, _ in parts.values()) == pytest.approx(total, rel=0.02)


def test_a_run_without_the_source_above_the_total_clamps_at_zero():
    parts = jitter.parts_by_removal(1.0, {"lost": 1.02, "equal": 1.0, "kept": 0.6})
    assert parts["lost"] == (0.0, True)
    assert parts["equal"] == (0.0, False)
    assert parts["kept"] == (pytest.approx(0.8), False)


@pytest.mark.parametrize("total, without", [(1.0, {}), (np.nan, {"a": 0.5}), (1.0, {"a": -0.1}),
                                            (1.0, {"a": None}), (1.0, {"a": "0.5"})])
def test_parts_refuse_missing_or_garbled_figures(total, without):
    with pytest.raises(ValueError):
        jitter.parts_by_removal(total, without)


@pytest.mark.parametrize("bad", [[], [np.nan] * 4096, np.full((64, 64), 1e-12)])
def test_missing_or_garbled_input_fails(bad):
    with pytest.raises(ValueError):
        jitter.integrated_jitter_ps(bad, RATE)


def test_band_outside_the_sequence_fails():
    sequence = np.zeros(COUNT)
    with pytest.raises(ValueError):
        jitter.integrated_jitter_ps(sequence, RATE, f_high=60e6)
    with pytest.raises(ValueError):
        jitter.integrated_jitter_ps(sequence[:1024], RATE)
    with pytest.raises(ValueError):
        jitter.integrated_jitter_ps(sequence, RATE, f_low=1e6, f_high=1e5)
