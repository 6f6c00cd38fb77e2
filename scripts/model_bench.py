#!/usr/bin/env python3
"""Model bench: block fits at the corner, the edge-by-edge model around the RTL, then the C bring-up cases."""

import argparse
import dataclasses
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tb" / "cocotb"))
from model import logic as rtl  # noqa: E402
from model.loop import Loop, setup_for  # noqa: E402
from model.params import DTC_CODES, FINE_WORDS, LoopParams  # noqa: E402

# The register block resets G to 160000 quarter codes, and the LMS starts from there.
RESET_GAIN = 40000.0
LMS_MU = 3
GAIN_LIMIT_PCT = 3.0

CONVERGE_CHANNEL = 58.7
CONVERGE_CYCLES = 48000
SETTLE = 8192
SWEEP_SETTLE = 4096               # after each write of the sweep, from the state the last channel left
SHORT_WINDOW = 2**13
LONG_WINDOW = 2**18
SPUR_FLOOR_BINS = 6               # the flat-top window's main lobe and one bin
JITTER_CYCLES = 2**17             # also the length of each run without one source, so the parts rise above the scatter
NOISELESS_CYCLES = 2**15
JITTER_CHANNEL = 58.7
JITTER_SEED = 1
LOCK_CYCLES_MAX = 20000
TEN_US = 1000                     # reference cycles
DRIFT_HZ_PER_S = 15e6 / 1e-3      # a die warming fast, 15 MHz in a millisecond
DRIFT_CHUNK = 64                  # cycles between steps of the drift ramp
DRIFT_HOLD = 8192
BANK_TOP = 16 * 31 + 15 + 3       # every thermometer, binary and dither unit on
# Typed in from the drift fit at tt_27C_1v80 (schematic), for --nominal runs only
NOMINAL_DRIFT_HZ = (22.22e6, -15.36e6)

# Which phases the pointer walks depends on 2N mod 4, so the sweep holds every integer and half of the
# register block's range, from both sides where it accepts the channel.
NEAR = [2.0**-7, 2.0**-12]
LOWEST_CHANNEL, HIGHEST_CHANNEL = 57.0, 60.0
CENTRES = [LOWEST_CHANNEL + half / 2 for half in range(7)]


def near_channels(step):
    return [centre + sign * step for centre in CENTRES for sign in (-1, 1)
            if LOWEST_CHANNEL <= centre + sign * step <= HIGHEST_CHANNEL]


NEAR_CHANNELS = [channel for step in NEAR for channel in near_channels(step)]
CHANGE_FROM, CHANGE_TO = 58 + 2 / 3, 58 + 2.0**-7
SWEEP_CHANNELS = [CHANGE_FROM, CHANGE_TO, 57.6] + NEAR_CHANNELS
# The noisy sweep leaves out the 2^-12 channels, whose 2^17-cycle windows would double the bench's time.
NOISY_CHANNELS = [57.6] + near_channels(NEAR[0])
R4_CHANNELS = [58 + step for step in NEAR] + [58.5 + step for step in NEAR]
LMS_CHANNELS = [CONVERGE_CHANNEL, 58 + NEAR[0], 58.5 + NEAR[0]]

REFERENCE = 100e6


class BenchError(RuntimeError):
    pass


# cases, run inside the simulator

def lms_setup(params, channel, gain, **changes):
    return setup_for(params, channel, gain, lms_enable=True, lms_mu=LMS_MU, **changes)


async def converge(logic, params, channel, gain, cycles, chunk=2048, stop_within=None):
    """LMS from gain, in chunks; stops early once the gain has held within stop_within % for four chunks."""
    loop = Loop(params, logic)
    await loop.start(lms_setup(params, channel, gain))
    ideal = params.ideal_gain(loop.channel)
    held = 0
    while loop.cycle < cycles:
        await loop.cycles(min(chunk, cycles - loop.cycle))
        if stop_within is not None:
            recent = np.asarray(loop.rows["gain"][-chunk:])
            held = held + 1 if np.all(np.abs(recent / ideal - 1) * 100 <= stop_within) and logic.lock() else 0
            if held >= 4:
                break
    record = loop.record()
    return {"gain": record.gain, "lock": record.lock, "ideal": ideal, "offsets": logic.offsets(),
            "error_rms": float(np.std(record.error[-4096:])), "clipped": clipped_codes(record.dtc_code),
            "cycles": len(record)}


async def spur_run(logic, params, channel, gain, settle, window, forced=None):
    """Settle with the LMS running (or G forced), then a window of DCO phase."""
    loop = Loop(params, logic)
    await loop.start(lms_setup(params, channel, gain if forced is None else forced))
    if forced is not None:
        logic.force_gain(forced)
    await loop.cycles(settle + window)
    return [_window(loop, params, window)]


async def sweep_run(logic, params, channels, gain, settle, first_settle, noise=None):
    """The channels in turn after the LMS has settled on CONVERGE_CHANNEL, each written as band search would
    leave it, then settled and read. G and the phase offsets carry over from one channel to the next, as on
    the chip.
    """
    loop = Loop(params, logic)
    for name, sequence in (noise or {}).items():
        setattr(loop, name, sequence)
    await loop.start(lms_setup(params, CONVERGE_CHANNEL, gain))
    await loop.cycles(first_settle)
    windows = []
    for channel in channels:
        await loop.write_channel(_band_setup(params, channel, gain))
        start = loop.cycle
        window = window_for(channel)
        await loop.cycles(settle + window)
        windows.append(_window(loop, params, window, start))
    return windows


def _window(loop, params, window, start=0):
    record = loop.record(start)
    return {"channel": record.channel, "phase": record.dco_phase[-window:], "gain": float(np.mean(record.gain[-window:])),
            "ideal": params.ideal_gain(record.channel), "lock": float(np.mean(record.lock[-window:])),
            "offsets": loop.logic.offsets(), "error_rms": float(np.std(record.error[-window:])),
            "clipped": clipped_codes(record.dtc_code), "cycles": len(record)}


async def channel_write(logic, params, first, second, gain, settle, window, first_cycles, drift_hz_per_s=0.0,
                        acquisition_error_hz=0.4e6):
    """Run on first (a list of channels in turn), then write second; gain and spur at the lock flag and 10 us on."""
    loop = Loop(params, logic)
    loop.drift_hz_per_s = drift_hz_per_s
    await loop.start(lms_setup(params, first[0], gain))
    await loop.cycles(first_cycles)
    before = float(np.mean(loop.rows["gain"][-1024:]))
    for channel in first[1:]:
        await loop.write_channel(_band_setup(params, channel, gain))
        await loop.cycles(first_cycles)
    held = float(loop.logic.gain())

    await loop.write_channel(_band_setup(params, second, gain, acquisition_error_hz))
    start = loop.cycle
    while loop.cycle - start < LOCK_CYCLES_MAX:
        await loop.cycles(64)
        if logic.lock():
            break
    locked = loop.cycle - start if logic.lock() else None
    await loop.cycles(TEN_US + window)
    record = loop.record(start)
    at = locked if locked is not None else 0
    ideal = params.ideal_gain(record.channel)
    return {"before": before, "held": held, "ideal": ideal, "lock_cycle": locked, "channel": record.channel,
            "gain_at_lock": float(record.gain[at]), "gain_later": float(record.gain[at + TEN_US]),
            "phase_at_lock": record.dco_phase[at:at + window],
            "phase_later": record.dco_phase[at + TEN_US:at + TEN_US + window]}


async def drift_run(logic, params, channel, gain, word, move_hz, settle, hold, chunk=DRIFT_CHUNK):
    """Lock at the fitted coarse code, then move the DCO by move_hz at the die's drift rate, and hold.

    The coarse code never changes, as in the chip, so the fine word alone must take the whole move.
    """
    loop = Loop(params, logic)
    await loop.start(lms_setup(params, channel, gain, coarse=params.coarse, fine_word=word))
    await loop.cycles(settle)
    start = loop.cycle
    steps = max(1, round(abs(move_hz) / DRIFT_HZ_PER_S / params.ref_period / chunk))
    for step in range(1, steps + 1):
        loop.frequency_offset = move_hz * step / steps
        await loop.cycles(chunk)
    await loop.cycles(hold)
    record = loop.record(start)
    return {"move_hz": move_hz, "channel": record.channel, "start_word": word, "cycles": len(record),
            "lock_at_start": int(record.lock[0]), "lock_min": int(np.min(record.lock)),
            "word_low": float(np.min(record.bank_word)), "word_high": float(np.max(record.bank_word))}


def drift_channels(params, moves):
    """Channel and start word for each move, with band search leaving the word furthest towards the move.

    Band search rounds to the nearest band, so the word can sit half a coarse step from the middle. The
    tuning curve falls with the word, so a rise in frequency pushes the word up.
    """
    half_step = abs(params.k_coarse / params.k1) / 2 - 1
    middle = FINE_WORDS / 2
    runs = []
    for move in moves:
        if move == 0:
            continue
        word = middle + half_step if move > 0 else middle - half_step
        channel = 2 * float(params.frequency(word)) * params.ref_period
        runs.append((channel, word, move))
    return runs


def _band_setup(params, channel, gain, frequency_error=0.0):
    """Band and fine word as band search and frequency acquisition leave them."""
    target = channel / 2 / params.ref_period
    coarse = params.coarse_for(target)
    return lms_setup(params, channel, gain, coarse=coarse, fine_word=params.word_for(target + frequency_error, coarse))


async def jitter_run(logic, params, channel, gain, cycles, settle, noise):
    loop = Loop(params, logic)
    for name, sequence in noise.items():
        setattr(loop, name, sequence)
    await loop.start(lms_setup(params, channel, gain))
    await loop.cycles(settle + cycles)
    return loop.record().dco_phase[-cycles:]


# figures

def spur(phase, channel, window):
    """Largest tone at the DCO from a few bins up, so the residue's and the pointer's slow patterns are read."""
    from model.spur import largest_spur_dbc
    carrier = channel / 2 * REFERENCE
    return largest_spur_dbc(np.asarray(phase), REFERENCE, carrier, min_offset_hz=SPUR_FLOOR_BINS * REFERENCE / window)


def gain_error_pct(gain, ideal):
    return (gain / ideal - 1) * 100


def cycles_within(gain, ideal, limit=GAIN_LIMIT_PCT):
    """Reference cycles until the gain error stays within limit to the end, None when it never does."""
    outside = np.nonzero(np.abs(gain_error_pct(np.asarray(gain), ideal)) > limit)[0]
    if len(outside) == 0:
        return 0
    if outside[-1] == len(gain) - 1:
        return None
    return int(outside[-1] + 1)


def reset_run_cycles(run):
    """Cycles from the enable until G stays within GAIN_LIMIT_PCT, for a bring-up run from the reset gain; a run
    that did not lock and hold counts as never settled, one cycle longer than its trace."""
    cycles = cycles_within(run["gains"], run["ideal"]) if run["locked"] else None
    value = len(run["gains"]) + 1 if cycles is None else cycles
    within = (f"within {GAIN_LIMIT_PCT:g} % from cycle {cycles} after the enable" if cycles is not None else
              f"not settled within {GAIN_LIMIT_PCT:g} % in its {len(run['gains'])} cycles after the enable")
    print(f"note: bring-up from the reset gain on 2N = {run['channel']:.7f}: right G {run['ideal']:.0f} quarter codes, "
          f"{'settled' if run['locked'] else 'last'} {run['settled']:.0f} "
          f"({gain_error_pct(run['settled'], run['ideal']):+.3f} %), {within}, "
          f"{'locked and held' if run['locked'] else 'no lock: ' + run['error']}; states {run['states']}")
    return value


def clipped_codes(codes):
    """Edges whose DTC code sits at 1023 and at 0, where the logic saturates it."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or len(codes) == 0 or not np.issubdtype(codes.dtype, np.integer):
        raise BenchError("no DTC codes to count")
    if np.any((codes < 0) | (codes >= DTC_CODES)):
        raise BenchError(f"a DTC code outside 0 to {DTC_CODES - 1}")
    return int(np.sum(codes == DTC_CODES - 1)), int(np.sum(codes == 0))


def window_for(channel, residue_only=False):
    """Cycles in a spur window that put the channel's slowest pattern SPUR_FLOOR_BINS bins up or more.

    With e the distance of 2N from the nearest integer or half, the residue repeats at e f_ref. Near
    2N = 58 the pointer changes its pair of phases at e f_ref / 2. Near 60 its resting phase moves at
    e f_ref / 4, and the phase offsets' LMS, which learns each phase while the pointer rests on it, gives a
    tone at e f_ref / 8. residue_only sizes the window for the residue's tones alone.
    """
    nearest = round(channel * 2) / 2
    distance = abs(channel - nearest)
    if distance == 0:
        return SHORT_WINDOW
    divisor = 1
    if not residue_only and nearest == int(nearest):
        divisor = {0: 8, 2: 2}.get(int(nearest) % 4, 1)
    cycles = SPUR_FLOOR_BINS * divisor / distance
    window = max(SHORT_WINDOW, 2 ** int(np.ceil(np.log2(cycles))))
    if window > LONG_WINDOW:
        raise BenchError(f"2N = {channel} needs a window of {window} cycles, more than {LONG_WINDOW}")
    return window


# fits and noise

PHASE_SEEDS = (1, 2, 3)           # mismatch samples of the divider's phases; the worst is taken
TAIL_TAU_DEFAULT = 1.6e-6


def fitted_params(corner):
    """LoopParams and the drift's moves from the block fits at this corner, through $SIGNOFF_HEADER and
    $SIGNOFF_NETLIST.

    The fits fall in chains that share nothing but the corner: the DCO's curve and what needs its coarse code,
    the detector, each mismatch sample of the divider's phases, the DTC's curve and the timing noise. They run
    one after another in this process, because CI counts every process a bench starts against its cores. Once
    all have ended the worst phase sample is noted, then the other chains in this order.
    """
    from model import fits
    chains = [(_dco_chain,), (_detector_chain,), *((_phase_sample_chain, seed) for seed in PHASE_SEEDS),
              (_dtc_chain,), (_timing_noise_chain,)]
    outcomes = [chain(corner, *arguments) for chain, *arguments in chains]
    found = {"phases": fits.worst_phases(results.pop("phase_sample") for results, _ in outcomes
                                         if "phase_sample" in results)}
    print(f"note: fit phases: worst of {len(PHASE_SEEDS)} mismatch samples is seed {found['phases'].seed}, "
          f"pointer errors {np.round(found['phases'].errors_s * 1e12, 2).tolist()} ps")
    for results, lines in outcomes:
        failures = found.get("noise_failures", []) + results.get("noise_failures", [])
        found.update(results, noise_failures=failures)
        for line in lines:
            print(line)

    save_fits(corner.folder / "fits.json", found)
    curve, pushing, dtc, detector, phases = (found[name] for name in ("dco", "pushing", "dtc", "detector", "phases"))
    spectra = {name: found[name] for name in ("dco_noise", "tail_noise", "timing_noise") if name in found}
    if len(spectra) == 3:
        spectra = {"dco": spectra["dco_noise"], "tail": spectra["tail_noise"], "timing": spectra["timing_noise"]}
    else:
        spectra = {"failure": "; ".join(found.get("noise_failures", [])) or "a noise fit gave no result"}
    corner_hz = pushing.tail_corner_hz
    tail_tau = 1 / (2 * np.pi * corner_hz) if np.isfinite(corner_hz) and corner_hz > 0 else TAIL_TAU_DEFAULT
    params = LoopParams(corner=corner.name, coarse=curve.coarse, f_center=curve.f_center,
                        fine_center=curve.fine_center, k1=curve.k1, k2=curve.k2, k_coarse=curve.k_coarse,
                        divider_delay=float(phases.delays_s[0]), phase_spacings=phases.spacings_s,
                        dtc_delays=dtc.delays_s, detector_offset=detector.offset_s,
                        detector_window=detector.metastable_window_s, tail_tau=tail_tau, noise=spectra,
                        source=f"block fits at {corner.name}")
    return params, found.get("drift")


def save_fits(path, found):
    """Every fitted figure, arrays included, for comparing two runs of the fits."""
    import json
    from model.fits.common import as_plain
    Path(path).write_text(json.dumps(as_plain(found), indent=1))


def _fit_line(name, result):
    from model import fits
    return f"note: fit {name}: " + ", ".join(f"{key} {value}" for key, value in fits.figures(result).items())


def _dco_chain(corner):
    """The DCO's curve and pushing, then its ISF, noise and drift at the coarse code the curve chose."""
    from benchlib import RunError
    from model import fits
    found, lines = {}, []
    found["dco"] = fits.fit_dco_curve(corner)
    lines.append(_fit_line("dco", found["dco"]))
    coarse = found["dco"].coarse
    found["pushing"] = fits.fit_pushing(corner, coarse)
    lines.append(_fit_line("pushing", found["pushing"]))
    # The noise fits only serve the jitter estimate. A failure there is kept and raised once the rest has run.
    try:
        isf = fits.fit_dco_isf(corner, coarse)
        lines.append(_fit_line("isf", isf))
        found["dco_noise"] = fits.fit_dco_noise(corner, isf, coarse)
        lines.append(_fit_line("dco_noise", found["dco_noise"]))
        found["tail_noise"] = fits.fit_tail_noise(corner, found["pushing"], isf, coarse)
        lines.append(_fit_line("tail_noise", found["tail_noise"]))
    except RunError as failure:
        found["noise_failures"] = [str(failure)]
        lines.append(f"note: DCO noise fits failed, so the jitter estimate can't be made: {failure}")
    word = int(round(min(max(found["dco"].fine_center, 0), FINE_WORDS - 1)))
    drift = fits.fit_drift(corner, coarse, word)
    lines.append(_fit_line("drift", drift))
    found["drift"] = (drift.up_hz, drift.down_hz)
    return found, lines


def _detector_chain(corner):
    from model import fits
    detector = fits.fit_detector(corner)
    return {"detector": detector}, [_fit_line("detector", detector)]


def _phase_sample_chain(corner, seed):
    from model import fits
    return {"phase_sample": fits.fit_phases(fits.mismatch_corner(corner, seed))}, []


def _dtc_chain(corner):
    from model import fits
    dtc = fits.fit_dtc_curve(corner)
    return {"dtc": dtc}, [_fit_line("dtc", dtc)]


def _timing_noise_chain(corner):
    from benchlib import RunError
    from model import fits
    try:
        timing = fits.fit_timing_noise(corner)
    except RunError as failure:
        return ({"noise_failures": [str(failure)]},
                [f"note: the timing noise fit failed, so the jitter estimate can't be made: {failure}"])
    return {"timing_noise": timing}, [_fit_line("timing_noise", timing)]


def noise_sequences(params, count, seed, channel=JITTER_CHANNEL):
    """Loop noise inputs by source, each a dict of Loop attributes (dco_noise, ref_noise, dtc_noise) in s."""
    from model import jitter
    if not {"dco", "tail", "timing"} <= set(params.noise):
        reason = params.noise.get("failure", "no noise spectra were fitted")
        raise BenchError(f"no jitter estimate: {reason}")
    carrier = channel / 2 * REFERENCE
    timing = params.noise["timing"]

    def shaped(spectrum, offset):
        return jitter.shaped_noise(spectrum, count, REFERENCE, seed + offset)

    return {
        "dco": {"dco_noise": jitter.frequency_to_phase_sequence(params.noise["dco"].frequency_noise, carrier, count,
                                                                REFERENCE, seed)},
        "tail": {"dco_noise": jitter.frequency_to_phase_sequence(params.noise["tail"].frequency_noise, carrier, count,
                                                                 REFERENCE, seed + 1)},
        "reference": {"ref_noise": jitter.reference_sequence(count, REFERENCE, seed + 2)
                      + shaped(timing.reference.time_noise, 3)},
        "dtc_detector": {"dtc_noise": shaped(timing.dtc.time_noise, 4) + shaped(timing.detector.time_noise, 5)},
    }


def combined(noise, leave_out=None):
    """The Loop attributes of every source but leave_out, summed where two sources share one."""
    inputs = {}
    for source, parts in noise.items():
        if source == leave_out:
            continue
        for name, sequence in parts.items():
            inputs[name] = inputs[name] + sequence if name in inputs else sequence
    return inputs


def integrated_jitter_ps(phase):
    from model import jitter
    return jitter.integrated_jitter_ps(np.asarray(phase), REFERENCE, f_low=10e3, f_high=50e6)


def jitter_report(phases, sources, spectra=None):
    """Print jitter_ps from the run with every source in, each source's part and the parts' root sum of squares.

    phases holds the output's phase of the runs "all", "noiseless" and "without_SOURCE" for each source. Returns
    the total and the parts as (ps, clamped) by source. spectra, a path, gets each run's time-error spectrum.
    """
    from model import jitter
    names = ["all", "noiseless"] + [f"without_{source}" for source in sources]
    missing = [name for name in names if name not in phases]
    if missing:
        raise BenchError(f"no jitter run for {', '.join(missing)}")
    if spectra is not None:
        save_spectra(spectra, {name: phases[name] for name in names})
    total = integrated_jitter_ps(phases["all"])
    without = {source: integrated_jitter_ps(phases[f"without_{source}"]) for source in sources}
    parts = jitter.parts_by_removal(total, without)
    print("note: jitter is an estimate from noise sequences shaped to simulated spectra, read at the output at "
          "the ideal reference instants (model)")
    show("jitter_ps", total)
    print("note: without one source: " + ", ".join(f"{source} {value:.4f} ps" for source, value in without.items()))
    for source, (part, clamped) in parts.items():
        show(f"jitter_{source}_ps", part)
        if clamped:
            print(f"note: jitter_{source}_ps is clamped at 0, because the run without {source} read "
                  f"{without[source]:.4f} ps, more than the total")
    show("jitter_parts_rss_ps", jitter.root_sum_square(part for part, _ in parts.values()))
    show("jitter_noiseless_ps", integrated_jitter_ps(phases["noiseless"]))
    return total, parts


def save_spectra(path, phases):
    """Each run's one-sided time-error spectrum (s^2/Hz) at the reference rate and its frequencies (NAME_hz)."""
    from model import jitter
    columns = {}
    for name, phase in phases.items():
        columns[f"{name}_hz"], columns[name] = jitter.phase_spectrum(np.asarray(phase), REFERENCE)
    np.savez_compressed(path, **columns)


# the bench

def planted(params, phase=1, shift=5e-12):
    """The same parameters with phase's edge moved late by shift."""
    spacings = params.phase_spacings.copy()
    spacings[phase - 1] += shift
    spacings[phase % 4] -= shift
    return dataclasses.replace(params, phase_spacings=spacings)


def show(name, value):
    text = "nan" if value is None else f"{value:.4f}" if isinstance(value, float) else str(value)
    print(f"{name} = {text}")


def run_bench(params, folder, drift_moves, lms, review=False):
    """Every model case; lms gets the LMS runs' gain errors and cycles, which the bring-up runs join."""
    runner = rtl.build(folder)
    status = 0

    # LMS from the reset gain on three channels, and from a third and three times the ideal gain
    ideal = params.ideal_gain(CONVERGE_CHANNEL)
    largest = (2**18 - 1) / rtl.GAIN_SCALE
    starts = {("reset", channel): (channel, RESET_GAIN) for channel in LMS_CHANNELS}
    starts.update({"third": (CONVERGE_CHANNEL, ideal / 3), "triple": (CONVERGE_CHANNEL, min(3 * ideal, largest))})
    cases = [("model_bench", "converge", dict(params=params, channel=channel, gain=start, cycles=CONVERGE_CYCLES,
                                               stop_within=GAIN_LIMIT_PCT))
             for channel, start in starts.values()]
    converged = dict(zip(starts, rtl.simulate(folder, cases, runner)))
    reset = converged[("reset", CONVERGE_CHANNEL)]
    gain = float(np.mean(reset["gain"][-4096:]))
    gain_errors, lms_cycles = [], []
    for channel in LMS_CHANNELS:
        run = converged[("reset", channel)]
        settled = float(np.mean(run["gain"][-4096:]))
        cycles = cycles_within(run["gain"], run["ideal"])
        gain_errors.append(abs(gain_error_pct(settled, run["ideal"])))
        lms_cycles.append(len(run["gain"]) + 1 if cycles is None else cycles)
        print(f"note: LMS from {RESET_GAIN:.0f} codes a period on 2N = {channel:.6f}, ideal {run['ideal']:.1f}, "
              f"converged {settled:.1f} ({gain_error_pct(settled, run['ideal']):+.3f} %) after "
              f"{lms_cycles[-1]} cycles, offsets {run['offsets']} codes, rms error {run['error_rms'] * 1e12:.3f} ps")
    for name in ("third", "triple"):
        run = converged[name]
        cycles = cycles_within(run["gain"], run["ideal"])
        show(f"u1_{name}_cycles", len(run["gain"]) + 1 if cycles is None else cycles)
        show(f"u1_{name}_lock", int(run["lock"][-1]))
        print(f"note: U1 {name}: started at {starts[name][1] / ideal:.2f} times the ideal gain")

    # every run from here on starts from the converged gain
    groups = {}
    drift_runs = drift_channels(params, drift_moves)
    groups["drift"] = [("model_bench", "drift_run", dict(params=params, channel=channel, gain=gain, word=word,
                                                         move_hz=move, settle=SETTLE, hold=DRIFT_HOLD))
                       for channel, word, move in drift_runs]
    noise_failure = None
    try:
        noise = noise_sequences(params, JITTER_CYCLES + SETTLE + 64, JITTER_SEED)
        if review:
            length = SETTLE + sum(SWEEP_SETTLE + window_for(channel) for channel in NOISY_CHANNELS) + 4096
            noisy_parts = noise_sequences(params, length, seed=11)
    except BenchError as failure:
        noise_failure = failure
    if noise_failure is None:
        # Each run without one source keeps the same sequences for the rest, so its difference from the total
        # is that source's part and not the scatter of two draws.
        jitter_runs = {"all": (combined(noise), JITTER_CYCLES), "noiseless": ({}, NOISELESS_CYCLES)}
        jitter_runs.update({f"without_{source}": (combined(noise, source), JITTER_CYCLES) for source in noise})
        groups["jitter"] = [("model_bench", "jitter_run", dict(params=params, channel=JITTER_CHANNEL, gain=gain,
                                                               cycles=cycles, settle=SETTLE, noise=parts))
                            for parts, cycles in jitter_runs.values()]
        if review:
            groups["noisy"] = [("model_bench", "sweep_run", dict(params=params, channels=NOISY_CHANNELS, gain=gain,
                                                                 settle=SWEEP_SETTLE, first_settle=SETTLE,
                                                                 noise=combined(noisy_parts)))]

    # spur sweep from the converged gain, then the design review's runs; those that no row needs (R4, R5, the
    # noisy sweep and the jitter on the worst-spur channel) run only with review, as the model_review bench
    groups["sweep"] = [("model_bench", "sweep_run", dict(params=params, channels=SWEEP_CHANNELS, gain=gain,
                                                         settle=SWEEP_SETTLE, first_settle=SETTLE))]
    cases, names = [], []

    def add(name, function, **arguments):
        names.append(name)
        cases.append(("model_bench", function, dict(params=params, **arguments)))

    for error in (3, 1) if review else ():
        for channel in R4_CHANNELS:
            add(("r4", error, channel), "spur_run", channel=channel, gain=gain, settle=SETTLE // 2,
                window=window_for(channel, residue_only=True), forced=params.ideal_gain(channel) * (1 + error / 100))
    add(("r3",), "channel_write", first=[57.6], second=59.99, gain=gain, settle=SETTLE, window=SHORT_WINDOW // 2,
        first_cycles=SETTLE)
    for channel in (58 + 2.0**-7, 60 - 2.0**-7) if review else ():
        names.append(("r5", channel))
        cases.append(("model_bench", "spur_run", dict(params=planted(params), channel=channel, gain=gain,
                                                      settle=SETTLE, window=SHORT_WINDOW)))
    add(("u5",), "channel_write", first=[60.0, 58.0], second=57.6, gain=gain, settle=SETTLE,
        window=SHORT_WINDOW // 2, first_cycles=SETTLE, drift_hz_per_s=DRIFT_HZ_PER_S)
    groups["review"] = cases
    outcome = simulate_groups(folder, groups, runner)
    results = dict(zip(names, outcome["review"]))

    sweep = outcome["sweep"][0]
    levels = sweep_table(sweep, "after the LMS")
    show("frac_spur_dbc", max(levels))
    worst_channel = sweep[int(np.argmax(levels))]["channel"]
    show("sweep_lock_min", min(run["lock"] for run in sweep))
    gain_errors += [abs(gain_error_pct(run["gain"], run["ideal"])) for run in sweep]

    # codes at the DTC's ends over the LMS runs from the reset gain and the spur sweep
    counted = [converged[("reset", channel)] for channel in LMS_CHANNELS] + sweep
    high = sum(run["clipped"][0] for run in counted)
    low = sum(run["clipped"][1] for run in counted)
    show("dtc_clipped_codes", high + low)
    print(f"note: DTC codes at 1023: {high}, at 0: {low}, over {sum(run['cycles'] for run in counted)} cycles "
          f"with a pedestal of {params.pedestal_code()} codes")

    for error in (3, 1) if review else ():
        levels = [spur(run["phase"], run["channel"], len(run["phase"]))[0]
                  for key, runs in results.items() if key[:2] == ("r4", error) for run in runs]
        show(f"r4_spur_gain_{error}pct_dbc", max(levels))

    for name in ("r3", "u5"):
        run = results[(name,)]
        if run["lock_cycle"] is None:
            print(f"note: {name.upper()}: no lock within {LOCK_CYCLES_MAX} cycles of the write")
            status = 1
        show(f"{name}_lock_cycles", run["lock_cycle"])
        show(f"{name}_gain_error_at_lock_pct", gain_error_pct(run["gain_at_lock"], run["ideal"]))
        show(f"{name}_spur_at_lock_dbc", spur(run["phase_at_lock"], run["channel"], len(run["phase_at_lock"]))[0])
        show(f"{name}_gain_error_10us_pct", gain_error_pct(run["gain_later"], run["ideal"]))
        show(f"{name}_spur_10us_dbc", spur(run["phase_later"], run["channel"], len(run["phase_later"]))[0])
    run = results[("u5",)]
    show("u5_gain_moved_on_integer_pct", (run["held"] / run["before"] - 1) * 100)

    # what the offsets leave of the planted phase errors, relative to phase 0
    errors = planted(params).phase_errors()
    levels, residuals = [], []
    for channel in (58 + 2.0**-7, 60 - 2.0**-7) if review else ():
        run = results[("r5", channel)][0]
        lsb = params.dtc_slope(params.ref_period / channel)
        left = errors[1:] - errors[0] + np.asarray(run["offsets"]) * lsb
        levels.append(spur(run["phase"], run["channel"], len(run["phase"]))[0])
        residuals.append(np.max(np.abs(left)))
        print(f"note: R5 on 2N = {channel:.6f}: offsets {run['offsets']} codes, phase errors left "
              f"{np.round(left * 1e12, 2).tolist()} ps, gain error {gain_error_pct(run['gain'], run['ideal']):+.2f} %")
    if review:
        show("r5_spur_dbc", max(levels))
        show("r5_residual_ps", float(max(residuals) * 1e12))

    # lock while the die drifts over temperature and supply at a held coarse code
    holds, room = 1, FINE_WORDS / 2
    for run in outcome["drift"]:
        held = run["lock_at_start"] and run["lock_min"]
        holds = min(holds, int(held))
        left = BANK_TOP - run["word_high"] if run["move_hz"] > 0 else run["word_low"]
        room = min(room, left)
        print(f"note: drift {run['move_hz'] / 1e6:+.2f} MHz on 2N = {run['channel']:.5f} from word "
              f"{run['start_word']:.1f}: words {run['word_low']:.0f} to {run['word_high']:.0f}, lock "
              f"{'held' if held else 'lost'} over {run['cycles']} cycles")
    show("drift_lock_holds", holds)
    show("drift_room_mhz", float(room * abs(params.k1) / 1e6))

    # jitter, an estimate from noise sequences shaped to simulated spectra
    if noise_failure is not None:
        raise noise_failure
    jitter_report(dict(zip(jitter_runs, outcome["jitter"])), list(noise), Path(folder) / "jitter_spectra.npz")
    lms["errors"] += gain_errors
    lms["cycles"] += lms_cycles
    if not review:
        return status

    # the same estimate on the channel with the noiseless sweep's worst spur, where its tones add to the noise
    worst_noise = noise_sequences(params, JITTER_CYCLES + SETTLE + 64, JITTER_SEED, worst_channel)
    case = ("model_bench", "jitter_run", dict(params=params, channel=worst_channel, gain=gain, cycles=JITTER_CYCLES,
                                              settle=SETTLE, noise=combined(worst_noise)))
    phase = rtl.simulate(folder, [case], runner)[0]
    print(f"note: jitter on 2N = {worst_channel:.6f}, the sweep's worst spur, all sources in (estimate, model)")
    show("jitter_worst_spur_channel_ps", integrated_jitter_ps(phase))

    # the sweep's short-window channels again with every noise source in, for the dither that noise gives
    levels = sweep_table(outcome["noisy"][0], "with the fitted noise, an estimate")
    show("frac_spur_noisy_dbc", max(levels))
    return status


def simulate_groups(folder, groups, runner):
    """Every group's cases in one simulator process, in the order given; returns the results by group name."""
    cases = [case for name in groups for case in groups[name]]
    results = rtl.simulate(folder, cases, runner)
    outcome = {}
    for name in groups:
        outcome[name], results = results[:len(groups[name])], results[len(groups[name]):]
    return outcome


def sweep_table(runs, label):
    """Print each channel's window and return the spur levels."""
    levels = []
    print(f"note: channel, spur dBc, offset kHz, gain error %, lock share, rms error ps ({label}, model)")
    for run in runs:
        level, offset = spur(run["phase"], run["channel"], len(run["phase"]))
        levels.append(level)
        print(f"note:   {run['channel']:.6f}  {level:7.2f}  {offset / 1e3:9.1f}  "
              f"{gain_error_pct(run['gain'], run['ideal']):+.3f}  {run['lock']:.3f}  {run['error_rms'] * 1e12:.3f}")
    return levels


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--review", action="store_true",
                        help="also run the design review's cases that no row needs (R4, R5, the noisy sweep and the "
                             "jitter on the worst-spur channel), and leave out the bring-up cases")
    parser.add_argument("--nominal", action="store_true",
                        help="take LoopParams.nominal() in place of the block fits, for work on the model alone")
    arguments = parser.parse_args()
    start = time.process_time()

    from benchlib import corner_from_environment
    corner = corner_from_environment()
    folder = corner.folder
    folder.mkdir(parents=True, exist_ok=True)

    if arguments.nominal:
        print("note: LoopParams.nominal() stands in for the block fits")
        params = LoopParams.nominal()
        moves = NOMINAL_DRIFT_HZ
    else:
        params, moves = fitted_params(corner)
    fitted = time.process_time() + _children()
    print(f"note: {params.source}: coarse {params.coarse}, {params.f_center / 1e9:.6f} GHz at word "
          f"{params.fine_center:g}, {params.k1 / 1e3:.2f} kHz/LSB, divider {params.divider_delay * 1e12:.1f} ps, "
          f"DTC {params.dtc_delays[0] * 1e12:.1f} ps + {(params.dtc_delays[-1] - params.dtc_delays[0]) * 1e12:.1f} ps, "
          f"detector offset {params.detector_offset * 1e12:.3f} ps")
    show("fit_cpu_s", fitted - start)

    try:
        lms = {"errors": [], "cycles": []}
        status = run_bench(params, folder, moves, lms, arguments.review)
        if arguments.review:
            print("note: lms_cycles and dtc_gain_error_pct below leave out the bring-up runs, which the model bench "
                  "adds")
        else:
            # the C bring-up code's cases on the same fits: lock times with G held, and bring-up from the reset gain
            import bringup_cases
            failures, reset_runs = bringup_cases.run(folder / "bringup", params)
            if failures:
                status = 1
            for run in reset_runs:
                lms["errors"].append(abs(gain_error_pct(run["settled"], run["ideal"])))
                lms["cycles"].append(reset_run_cycles(run))
        show("lms_cycles", max(lms["cycles"]))
        show("dtc_gain_error_pct", max(lms["errors"]))
        return status
    finally:
        show("cpu_s", time.process_time() + _children() - start)


def _children():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, rtl.LogicError, ValueError, RuntimeError, ImportError, AttributeError) as failure:
        print(f"model: {failure}")
        sys.exit(1)
