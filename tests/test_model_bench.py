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
    assert model_bench.window_for(58 + 2.0**-12) == model_bench.LONG_WINDOW
    assert model_bench.window_for(58.5 - 2.0**-12) == model_bench.LONG_WINDOW
    assert model_bench.window_for(58 + 2.0**-7) == model_bench.SHORT_WINDOW
    assert model_bench.window_for(57.6) == model_bench.SHORT_WINDOW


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
