import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_bench  # noqa: E402
from model.params import LoopParams  # noqa: E402

IDEAL = 25000.0


def settling(start, cycles=400, rate=0.02):
    return IDEAL + (start - IDEAL) * np.exp(-rate * np.arange(cycles))


def test_cycles_within_from_above_and_below():
    above = settling(1.6 * IDEAL)
    below = settling(0.4 * IDEAL)
    # 1.6 times decays into 3 % after ln(0.6 / 0.03) / 0.02 cycles, 0.4 times the same
    expected = int(np.ceil(np.log(0.6 / 0.03) / 0.02))
    assert model_bench.cycles_within(above, IDEAL) == expected
    assert model_bench.cycles_within(below, IDEAL) == expected


def test_cycles_within_counts_the_last_excursion():
    gain = settling(1.6 * IDEAL)
    gain[300] = 1.05 * IDEAL
    assert model_bench.cycles_within(gain, IDEAL) == 301


def test_cycles_within_none_when_never_settled():
    assert model_bench.cycles_within(np.full(100, 1.1 * IDEAL), IDEAL) is None
    assert model_bench.cycles_within(np.full(100, IDEAL), IDEAL) == 0


def test_planted_offset_moves_one_phase():
    params = LoopParams.nominal()
    moved = model_bench.planted(params, phase=1, shift=5e-12)
    assert (moved.phase_errors() - params.phase_errors()) * 1e12 == pytest.approx([0, 5, 0, 0], abs=1e-9)
    moved = model_bench.planted(params, phase=3, shift=-2e-12)
    assert (moved.phase_errors() - params.phase_errors()) * 1e12 == pytest.approx([0, 0, 0, -2], abs=1e-9)


def test_spur_of_a_known_tone():
    channel = 58 + 2.0**-7
    window = model_bench.SHORT_WINDOW
    offset = 100e6 * 2.0**-7
    amplitude = 0.2e-12
    phase = amplitude * np.sin(2 * np.pi * offset * np.arange(window) / 100e6)
    level, found = model_bench.spur(phase, channel, window)
    assert level == pytest.approx(20 * np.log10(np.pi * channel / 2 * 100e6 * amplitude), abs=0.1)
    assert found == pytest.approx(offset, rel=0.01)


def test_spur_window_follows_the_channel():
    # near 60 the slowest pattern is e f_ref / 8, near 58 e f_ref / 2, elsewhere the residue's e f_ref
    assert model_bench.window_for(60 - 2.0**-12) == 2**18
    assert model_bench.window_for(58 + 2.0**-12) == 2**16
    assert model_bench.window_for(58 - 2.0**-12) == 2**16
    assert model_bench.window_for(59 + 2.0**-12) == 2**15
    assert model_bench.window_for(58.5 - 2.0**-12) == 2**15
    assert model_bench.window_for(60 - 2.0**-12, residue_only=True) == 2**15
    assert model_bench.window_for(58 + 2.0**-7) == model_bench.SHORT_WINDOW
    assert model_bench.window_for(57.6) == model_bench.SHORT_WINDOW
    assert model_bench.window_for(59.0) == model_bench.SHORT_WINDOW


def test_every_sweep_window_puts_the_slowest_pattern_above_the_floor():
    for channel in model_bench.SWEEP_CHANNELS:
        window = model_bench.window_for(channel)
        distance = abs(channel - round(channel * 2) / 2)
        nearest = round(channel * 2) / 2
        divisor = 8 if nearest in (56.0, 60.0) else 2 if nearest == 58.0 else 1
        assert distance / divisor * window >= model_bench.SPUR_FLOOR_BINS, channel


def test_sweep_holds_both_sides_of_every_integer_and_half_inside_the_range():
    near = set(model_bench.NEAR_CHANNELS)
    for step in (2.0**-7, 2.0**-12):
        for centre in (57.5, 58, 58.5, 59, 59.5):
            assert centre - step in near and centre + step in near
        assert 57 + step in near and 60 - step in near
        assert 57 - step not in near and 60 + step not in near
    assert len(near) == 24


def dco_phase_tone(channel, window, dbc, offset_hz, start=0.3):
    """Time error sequence whose tone reads dbc at the DCO of channel."""
    amplitude = 10 ** (dbc / 20) / (np.pi * channel / 2 * 100e6)
    return amplitude * np.sin(2 * np.pi * offset_hz * np.arange(window) / 100e6 + start)


def test_spur_reads_the_in_band_tone_of_a_near_half_channel():
    channel = 58.5 + 2.0**-7
    window = model_bench.window_for(channel)
    phase = dco_phase_tone(channel, window, -43.0, 100e6 * 2.0**-7) + dco_phase_tone(channel, window, -55.0, 30e6)
    level, offset = model_bench.spur(phase, channel, window)
    assert level == pytest.approx(-43.0, abs=0.5)
    assert offset == pytest.approx(100e6 * 2.0**-7, rel=0.02)


def test_spur_reads_a_20_mhz_tone_on_57p6():
    window = model_bench.window_for(57.6)
    phase = dco_phase_tone(57.6, window, -48.0, 20e6) + dco_phase_tone(57.6, window, -52.0, 40e6)
    level, offset = model_bench.spur(phase, 57.6, window)
    assert level == pytest.approx(-48.0, abs=0.5)
    assert offset == pytest.approx(20e6, rel=0.01)


@pytest.mark.parametrize("channel, divisor", [(60 - 2.0**-7, 8), (60 - 2.0**-12, 8), (58 + 2.0**-12, 2)])
def test_spur_reads_a_square_wave_at_a_fraction_of_e_f_ref(channel, divisor):
    window = model_bench.window_for(channel)
    distance = abs(channel - round(channel * 2) / 2)
    cycles = np.arange(window)
    height = 0.3e-12
    square = height * np.sign(np.sin(2 * np.pi * distance / divisor * cycles + 0.2))
    level, offset = model_bench.spur(square, channel, window)
    # the fundamental of a square wave is 4 / pi of its height
    expected = 20 * np.log10(np.pi * channel / 2 * 100e6 * 4 / np.pi * height)
    assert level == pytest.approx(expected, abs=0.5)
    assert offset == pytest.approx(100e6 * distance / divisor, rel=0.05)


def test_spur_reads_a_tone_at_half_the_reference():
    channel = 58 + 2.0**-7
    window = model_bench.window_for(channel)
    height = 0.2e-12
    alternating = height * (-1.0) ** np.arange(window)
    level, offset = model_bench.spur(alternating, channel, window)
    assert level == pytest.approx(20 * np.log10(np.pi * channel / 2 * 100e6 * height), abs=0.5)
    assert offset == pytest.approx(50e6, rel=0.001)


@pytest.mark.parametrize("phase", [np.array([]), np.full(2**13, np.nan), np.zeros((2**13, 2))])
def test_spur_refuses_a_missing_or_garbled_record(phase):
    with pytest.raises(ValueError):
        model_bench.spur(phase, 58.5 + 2.0**-7, 2**13)


def test_spur_refuses_a_short_sequence():
    with pytest.raises(ValueError):
        model_bench.spur(np.zeros(16), 57.6, 16)


def test_clipped_codes_at_both_ends():
    codes = np.array([53, 1023, 700, 1023, 0, 1022, 1, 1023])
    assert model_bench.clipped_codes(codes) == (3, 1)
    assert model_bench.clipped_codes(codes[::-1]) == (3, 1)
    assert model_bench.clipped_codes(np.array([53, 600, 900])) == (0, 0)


@pytest.mark.parametrize("codes", [np.array([]), np.array([12.5, 40.0]), np.array([53, 1024]), np.array([-1, 53]),
                                   np.zeros((2, 2), dtype=int)])
def test_clipped_codes_refuses_garbled_codes(codes):
    with pytest.raises(model_bench.BenchError):
        model_bench.clipped_codes(codes)


def test_combined_leaves_one_source_out_and_sums_shared_inputs():
    noise = {"dco": {"dco_noise": np.full(4, 1.0)}, "tail": {"dco_noise": np.full(4, 2.0)},
             "reference": {"ref_noise": np.full(4, 4.0)}}
    every = model_bench.combined(noise)
    assert every["dco_noise"] == pytest.approx([3.0] * 4) and every["ref_noise"] == pytest.approx([4.0] * 4)
    without_tail = model_bench.combined(noise, "tail")
    assert without_tail["dco_noise"] == pytest.approx([1.0] * 4)
    assert set(model_bench.combined(noise, "reference")) == {"dco_noise"}
    assert noise["dco"]["dco_noise"] == pytest.approx([1.0] * 4)


def jitter_phases(small_rms, large_rms):
    rng = np.random.default_rng(5)
    small, large = rng.normal(0, small_rms, 2**15), rng.normal(0, large_rms, 2**15)
    return {"all": small + large, "noiseless": 0.1 * small, "without_small": large, "without_large": small}


@pytest.mark.parametrize("small_rms, large_rms", [(0.5e-12, 1e-12), (1e-12, 0.5e-12)])
def test_jitter_report_gives_parts_that_add_to_the_total(capsys, small_rms, large_rms):
    total, parts = model_bench.jitter_report(jitter_phases(small_rms, large_rms), ["small", "large"])
    printed = capsys.readouterr().out
    assert parts["large"][0] / parts["small"][0] == pytest.approx(large_rms / small_rms, rel=0.1)
    assert np.hypot(parts["small"][0], parts["large"][0]) == pytest.approx(total, rel=0.02)
    assert f"jitter_ps = {total:.4f}" in printed
    assert f"jitter_large_ps = {parts['large'][0]:.4f}" in printed
    assert "jitter_parts_rss_ps" in printed and "clamped" not in printed


def test_jitter_report_says_when_a_part_clamps(capsys):
    phases = jitter_phases(0.5e-12, 1e-12)
    phases["without_small"] = 1.1 * phases["all"]
    _, parts = model_bench.jitter_report(phases, ["small", "large"])
    assert parts["small"] == (0.0, True)
    assert "jitter_small_ps is clamped at 0" in capsys.readouterr().out


@pytest.mark.parametrize("drop", ["all", "noiseless", "without_large"])
def test_jitter_report_refuses_a_missing_run(drop):
    phases = jitter_phases(0.5e-12, 1e-12)
    del phases[drop]
    with pytest.raises(model_bench.BenchError):
        model_bench.jitter_report(phases, ["small", "large"])


def test_jitter_report_refuses_a_garbled_run():
    phases = jitter_phases(0.5e-12, 1e-12)
    phases["without_small"] = np.full(2**15, np.nan)
    with pytest.raises(ValueError):
        model_bench.jitter_report(phases, ["small", "large"])


def test_reset_run_cycles_counts_a_locked_run_and_fails_one_without_lock(capsys):
    gains = settling(1.6 * IDEAL)
    run = {"channel": 58.0078125, "ideal": IDEAL, "gains": gains, "settled": float(gains[-1]), "locked": True,
           "error": "", "states": "NORMAL@10"}
    expected = int(np.ceil(np.log(0.6 / 0.03) / 0.02))
    assert model_bench.reset_run_cycles(run) == expected
    assert model_bench.reset_run_cycles(dict(run, locked=False, error="no lock")) == len(gains) + 1
    out = capsys.readouterr().out
    assert f"within 3 % from cycle {expected}" in out
    assert "not settled within 3 %" in out
