import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

from model import logic as rtl
from model.loop import Loop
from model.logic import Setup
from model.params import LoopParams
from model.tencycle import ten_cycle_case  # noqa: F401, imported by the simulator

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_bench  # noqa: E402

PARAMS = LoopParams.nominal()
CHANNEL = 58.7


def case(cycles, **options):
    return ("model.loop", "run_case", dict(params=PARAMS, cycles=cycles, channel=CHANNEL, **options))


# noise transfer: white noise sets the detector's gain, two tones on exact bins probe the loop
NOISE_RMS = 2e-12
TONE = 1e-12
WINDOW = 2**15
NOISE_SETTLE = 4096


def bandwidth_hz(params, error_rms):
    """A bang-bang loop's bandwidth from the detector's gain for a Gaussian error and the proportional step."""
    step = Setup.kp_normal * abs(params.k1) / params.f_center * params.ref_period
    return np.sqrt(2 / np.pi) / error_rms * step / params.ref_period / (2 * np.pi)


BIN_HZ = 1 / (WINDOW * PARAMS.ref_period)
IN_BAND = round(bandwidth_hz(PARAMS, NOISE_RMS) / 20 / BIN_HZ)
OUT_OF_BAND = round(10 * bandwidth_hz(PARAMS, NOISE_RMS) / BIN_HZ)
SAMPLES = np.arange(WINDOW + NOISE_SETTLE + 64)
PROBE = (np.random.default_rng(21).normal(0, NOISE_RMS, SAMPLES.size)
         + TONE * np.sin(2 * np.pi * IN_BAND * SAMPLES / WINDOW)
         + TONE * np.sin(2 * np.pi * OUT_OF_BAND * SAMPLES / WINDOW + 1.0))


def tone_amplitude(sequence, bin_index):
    sequence = np.asarray(sequence) - np.mean(sequence)
    turns = np.exp(-2j * np.pi * bin_index * np.arange(sequence.size) / sequence.size)
    return 2 / sequence.size * abs(np.sum(sequence * turns))


CASES = {
    "late": case(1500, start_error=30e-12),
    "early": case(1500, start_error=-30e-12),
    "no_gain": case(600, gain=0.0),
    "ten_cycle": ("model.tencycle", "ten_cycle_case", dict(params=PARAMS, proportional_step=3e-12, start_error=30e-12)),
    "late_edges": case(1500, start_error=30e-12, dco_noise=np.full(2000, 20e-12)),
    "write": ("model_bench", "channel_write", dict(params=PARAMS, first=[57.6], second=59.99, gain=25200.0, settle=0,
                                                   window=256, first_cycles=1500)),
    # G at 2.55 times asks for up to 1150 codes near r = 1, and the logic saturates them at 1023
    "over_range": case(500, gain=2.55 * PARAMS.ideal_gain(CHANNEL)),
    "in_range": ("model_bench", "spur_run", dict(params=PARAMS, channel=CHANNEL, gain=PARAMS.ideal_gain(CHANNEL),
                                                 settle=0, window=512)),
    "reference_noise": case(NOISE_SETTLE + WINDOW, ref_noise=PROBE),
    "dco_noise": case(NOISE_SETTLE + WINDOW, dco_noise=PROBE),
}


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_loop")
    values = rtl.simulate(folder, list(CASES.values()))
    return dict(zip(CASES, values))


def test_late_start_settles_into_lock(results):
    record = results["late"]
    assert record.error[0] == pytest.approx(30e-12, abs=0.01e-12)
    assert record.error[1] < record.error[0]
    assert np.sqrt(np.mean(record.error[-500:] ** 2)) < 2e-12
    assert record.lock[-1] == 1


def test_early_start_settles_from_the_other_side(results):
    record = results["early"]
    assert record.error[0] == pytest.approx(-30e-12, abs=0.01e-12)
    assert record.error[2] > record.error[0]
    assert np.sqrt(np.mean(record.error[-500:] ** 2)) < 2e-12


def test_divider_counts_the_channel(results):
    record = results["late"]
    half_period = 10e-9 / CHANNEL
    counts = np.diff(record.fb_time[-1000:]) / half_period
    assert np.all(np.abs(counts - np.round(counts)) < 0.1)
    assert set(np.round(counts).astype(int)) == {58, 59}
    assert np.mean(np.round(counts)) == pytest.approx(CHANNEL, abs=0.01)


def test_dtc_cancels_the_residue(results):
    # without the DTC the detector sees the residue's sawtooth of about half a DCO period
    cancelled = np.ptp(results["late"].error[-500:])
    sawtooth = np.ptp(results["no_gain"].error[-300:])
    assert sawtooth > 120e-12
    assert cancelled < 10e-12


def test_ten_cycle_start(results):
    errors = results["ten_cycle"]["errors"]
    assert len(errors) == 10
    assert errors[0] == pytest.approx(30e-12, abs=0.01e-12)
    # high gear at 3 ps a cycle: about 20 to 40 ps of response in nine cycles
    assert 15e-12 < errors[0] - errors[-1] < 40e-12


def test_dco_noise_is_a_lagging_phase(results):
    # Feedback edges held 20 ps late make the loop pull the DCO 20 ps ahead, and the DCO's own phase, which
    # is what the output carries, ends where it was without them.
    clean = np.mean(results["late"].dco_phase[-500:])
    noisy = np.mean(results["late_edges"].dco_phase[-500:])
    assert abs(noisy - clean) < 2e-12
    assert np.mean(results["late_edges"].error[-500:]) == pytest.approx(np.mean(results["late"].error[-500:]),
                                                                         abs=2e-12)


def test_probe_tones_sit_either_side_of_the_bandwidth():
    bandwidth = bandwidth_hz(PARAMS, NOISE_RMS)
    assert 300e3 < bandwidth < 700e3
    assert IN_BAND >= 4 and IN_BAND * BIN_HZ < bandwidth / 15
    assert 8 * bandwidth < OUT_OF_BAND * BIN_HZ < 50e6
    assert tone_amplitude(PROBE[:WINDOW], IN_BAND) == pytest.approx(TONE, rel=0.05)


def test_reference_noise_at_the_output_follows_the_low_pass(results):
    # Read at the noisy reference edge, the record would be the tracking error, with the in-band tone nearly
    # gone and the out-of-band one in full.
    phase = results["reference_noise"].dco_phase[-WINDOW:]
    assert 0.8 * TONE < tone_amplitude(phase, IN_BAND) < 1.3 * TONE
    assert tone_amplitude(phase, OUT_OF_BAND) < 0.3 * TONE


def test_dco_noise_at_the_output_follows_the_high_pass(results):
    phase = results["dco_noise"].dco_phase[-WINDOW:]
    assert tone_amplitude(phase, IN_BAND) < 0.2 * TONE
    assert 0.8 * TONE < tone_amplitude(phase, OUT_OF_BAND) < 1.25 * TONE


def test_channel_write_relocks_with_the_gain_held(results):
    run = results["write"]
    assert run["channel"] == pytest.approx(59.99, abs=1e-5)
    assert run["lock_cycle"] is not None and run["lock_cycle"] < 1500
    assert run["held"] == pytest.approx(run["before"], rel=0.01)
    assert abs(run["gain_at_lock"] / run["ideal"] - 1) < 0.03


class Edges(Loop):
    def __init__(self, window=0.0, offset=0.0):
        super().__init__(dataclasses.replace(PARAMS, detector_window=window, detector_offset=offset), logic=None)
        self.delayed_rises = [-np.inf, 100e-12]
        self.delayed_falls = [-np.inf, 5.1e-9]


def test_level_is_high_after_the_delayed_edge():
    edges = Edges()
    assert edges._level(100.5e-12) is True
    assert edges._level(99.5e-12) is False


def test_level_holds_for_errors_up_to_the_high_time():
    edges = Edges()
    assert edges._level(4e-9) is True
    assert edges._level(6e-9) is False


def test_metastable_window_gives_both_decisions():
    edges = Edges(window=1e-12)
    decisions = {edges._level(100.2e-12) for _ in range(200)}
    assert decisions == {True, False}
    assert edges._level(101e-12) is True


def test_offset_is_applied_by_the_caller():
    # the loop samples at the reference edge plus the offset, so a positive offset calls a later edge early
    edges = Edges(offset=2e-12)
    reference = 99e-12
    assert edges._level(reference + edges.params.detector_offset) is True


def test_codes_past_the_range_are_counted(results):
    # F sits just under 0.7, so r steps through 0.1 to 0.9 and then just under 1, and the last two need more than
    # 1023 - 53 codes: two codes in ten clip
    high, low = model_bench.clipped_codes(results["over_range"].dtc_code)
    assert 90 <= high <= 110
    assert low == 0
    assert results["in_range"][0]["clipped"] == (0, 0)
    assert results["in_range"][0]["cycles"] == 512
