import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import loop as bench  # noqa: E402
from benchlib import Corner, RunError  # noqa: E402
from model import logic as rtl  # noqa: E402
from model.params import LoopParams  # noqa: E402
from model.tencycle import deck_setup, ten_cycle_run  # noqa: E402

PARAMS = LoopParams.nominal()

# words as the loop bench compiles them into the deck's logic at typical
WORDS = dict(CHANNEL_INT=58, CHANNEL_FRAC=734003, COARSE_CODE=27, FINE_PRESET=12660383, DTC_GAIN=102428,
             DTC_PEDESTAL=23, GEAR_MODE=3, KP_HIGH=589824, FREEZE_CYCLES=6)


# deck start state

def test_deck_words_become_the_setup():
    setup = deck_setup(WORDS)
    assert setup.channel == pytest.approx(58.7, abs=1e-6)
    assert setup.coarse == 27
    assert setup.gain == pytest.approx(25607.0)
    assert setup.pedestal == 23
    assert setup.fine_word == pytest.approx(12660383 / 65536 + 1)
    assert setup.kp_high == pytest.approx(9.0)
    assert setup.gear_mode == 3


def test_setup_gives_back_the_deck_words():
    setup = deck_setup(WORDS)
    assert rtl.gain_word(setup.gain) == WORDS["DTC_GAIN"]
    assert int(round((setup.fine_word - rtl.SDM_OFFSET_UNITS) * rtl.FINE_SCALE)) == WORDS["FINE_PRESET"]
    assert setup.channel_words()[:2] == (58, 734003)


def test_deck_loop_gains_are_taken_when_given():
    setup = deck_setup(WORDS | {"KI_HIGH": 8192})
    assert setup.ki_high == pytest.approx(0.125)
    assert deck_setup(WORDS).ki_high == pytest.approx(1 / 16)


@pytest.mark.parametrize("change", [
    {"DTC_GAIN": None},
    {"DTC_GAIN": 0},
    {"DTC_PEDESTAL": -1},
    {"KP_HIGH": 9.0},
    {"COARSE_CODE": True},
    {"CHANNEL_FRAC": 2**20},
])
def test_missing_or_garbled_words_fail(change):
    words = WORDS | change
    if None in change.values():
        words = {name: value for name, value in words.items() if value is not None}
    with pytest.raises(ValueError):
        deck_setup(words)


# same start in both runs

CODES = [110, 416, 285, 154, 459, 328, 197, 67, 372, 241]
COUNTS = [59, 58, 59, 59, 58, 59, 59, 59, 58, 59]


def test_equal_runs_have_no_mismatch():
    assert bench.start_mismatches(CODES, CODES, COUNTS, COUNTS) == []


def test_a_code_or_count_apart_is_found_in_either_order():
    shifted = CODES[:3] + [CODES[3] + 1] + CODES[4:]
    assert bench.start_mismatches(CODES, shifted, COUNTS, COUNTS) == [4]
    assert bench.start_mismatches(shifted, CODES, COUNTS, COUNTS) == [4]
    swapped = COUNTS[:1] + [59, 58] + COUNTS[3:]
    assert bench.start_mismatches(CODES, CODES, COUNTS, swapped) == [2, 3]
    assert bench.start_mismatches(CODES, CODES, swapped, COUNTS) == [2, 3]


@pytest.mark.parametrize("arguments", [
    (CODES, CODES[:-1], COUNTS, COUNTS),
    (CODES, CODES, COUNTS[:5], COUNTS),
    ([], [], [], []),
    (CODES, np.array(CODES, float), COUNTS, COUNTS),
    (CODES, CODES, COUNTS, [58.7] * 10),
])
def test_unequal_or_garbled_sequences_fail(arguments):
    with pytest.raises(ValueError):
        bench.start_mismatches(*arguments)


# DTC code read from the deck's bits

VDD = 1.8
TIME = np.linspace(0, 20e-9, 2001)
CHANGE = 6e-9


def bit_waves(before, after, change=CHANGE, broken_bit=None):
    """k0 to k9 stepping from one code to another at change, with 50 ps edges."""
    waves = {}
    ramp = np.clip((TIME - change) / 50e-12, 0, 1)
    for bit in range(10):
        old, new = before >> bit & 1, after >> bit & 1
        level = VDD * (old + (new - old) * ramp)
        if bit == broken_bit:
            level = np.full_like(TIME, VDD / 2)
        waves[f"k{bit}"] = (TIME, level)
    return waves


def test_code_is_read_with_k0_as_its_lowest_bit():
    waves = bit_waves(6, 385)
    assert bench.dtc_code_at(waves, 4e-9, VDD) == 6
    assert bench.dtc_code_at(waves, 12e-9, VDD) == 385


def test_code_that_moves_at_the_edge_fails():
    with pytest.raises(RunError):
        bench.dtc_code_at(bit_waves(6, 385), CHANGE + 0.2e-9, VDD)
    with pytest.raises(RunError):
        bench.dtc_code_at(bit_waves(6, 385), CHANGE - 0.3e-9, VDD)


def test_bit_between_levels_fails():
    with pytest.raises(RunError):
        bench.dtc_code_at(bit_waves(6, 6, broken_bit=2), 12e-9, VDD)


def test_missing_bit_fails():
    waves = bit_waves(6, 6)
    del waves["k9"]
    with pytest.raises(RunError):
        bench.dtc_code_at(waves, 12e-9, VDD)


# fits beside the deck

# model started from the deck's words

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ten_cycle_deck")
    higher = deck_setup(WORDS | {"DTC_PEDESTAL": 63})
    return ten_cycle_run(PARAMS, 30e-12, folder, deck_setup(WORDS)), ten_cycle_run(PARAMS, 30e-12, folder, higher)


def test_model_starts_on_the_deck_error(runs):
    assert runs[0]["errors"][0] == pytest.approx(30e-12, abs=0.01e-12)


def test_counts_follow_the_channel(runs):
    counts = runs[0]["counts"]
    assert set(counts.tolist()) == {58, 59}
    assert counts.sum() == 587


def test_codes_follow_the_residue_above_the_deck_pedestal(runs):
    codes = runs[0]["dtc_code"]
    per_half_period = WORDS["DTC_GAIN"] / 4 / 58.7
    assert np.all(codes >= WORDS["DTC_PEDESTAL"])
    assert np.all(codes <= WORDS["DTC_PEDESTAL"] + per_half_period + 1)
    # the residue moves 0.7 of a half period a cycle, so the code moves by -0.3 of one, modulo one
    steps = np.mod(np.diff(codes), per_half_period)
    assert np.allclose(steps, 0.7 * per_half_period, atol=1.5)
    assert np.array_equal(runs[1]["dtc_code"], codes + 40)
