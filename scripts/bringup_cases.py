"""Bring-up cases: the C bring-up code on pll_digital around the model, run by the model bench on its fits."""

import json
import pickle
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
# the runner hands sys.path to the simulator's Python as its PYTHONPATH
for folder in (ROOT, ROOT / "scripts", ROOT / "tb" / "cocotb"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))
from lock_time import LockError, lock_time  # noqa: E402
from model.analog import dco_frequency  # noqa: E402
from model.params import FINE_WORDS  # noqa: E402

SIMULATOR = "icarus"
SEED = 20261220
FS = 1e-15

CONVERGE_CHANNEL = 58.7
ORDINARY_CHANNELS = [57.6, 58.7, 59.3]
MIDWAY_COUNT = 6
START_PHASES = 8                   # first feedback edge delayed by k / 8 of the reference period
REFERENCE_PERIOD_S = 10e-9
REFERENCE_PERIOD_FS = 10_000_000
LMS_MU = 3

# every count of polls is of STATUS reads one microsecond apart
LOCK_POLLS = 1000
CONVERGE_POLLS = 2000
FAIL_POLLS = 1000
SHORT_POLLS = 5
CONVERGE_SETTLE_CYCLES = 2048
GAIN_READS = 16
GAIN_READ_CYCLES = 256
HOLD_CYCLES = 1024                 # four lock windows
HOLD_LIMIT_CYCLES = 20000
REFUSED_CHANNELS = [56.5, 60.5]
FORCED_BEYOND_HZ = 100e6             # DCO held this far above the highest band
ERROR_PATHS = ("channel_range", "search_failed", "lock_timeout")
TRACE_LIMIT_CYCLES = 40000         # the traced run's power-on, polls and hold, with room
# Bring-up from the reset GAIN_PRESET on channels whose residue moves slowly, G read every cycle. A run goes on
# to 40,000 cycles from the enable, the LMS's whole allowance, and its G is the mean of the last 4096. 1000
# polls are about 1 ms, more than twice that allowance.
RESET_CHANNELS = [58 + 2.0**-7, 60 - 2.0**-7, 59 - 2.0**-9]
RESET_POLLS = 1000
RESET_RUN_CYCLES = 40000
RESET_HOLD_CYCLES = 1024
RESET_MEAN_CYCLES = 4096
RESET_TRACE_LIMIT_CYCLES = 120000


class BenchError(RuntimeError):
    pass


# measurement

def lock_time_us(written_fs, events, end_fs, hold_fs):
    """Microseconds from the channel write to the rise of the lock flag that holds to the end of the run.

    events are the flag's edges as (time, level) in femtoseconds, and the flag is low at the write. The rise
    must be followed by at least hold_fs of high flag, and a run whose flag never rises, or drops again and
    does not hold, fails.
    """
    if written_fs is None:
        raise BenchError("no write to CHANNEL in the run")
    times, levels = [float(written_fs)], [0.0]
    for time_fs, level in events:
        if level not in (0, 1):
            raise BenchError(f"lock flag level {level!r} at {time_fs} fs")
        if time_fs < times[-1]:
            raise BenchError(f"lock flag edge at {time_fs} fs comes before the write or the edge before it")
        times += [time_fs, time_fs]
        levels += [levels[-1], float(level)]
    if end_fs < times[-1]:
        raise BenchError(f"run ends at {end_fs} fs, before its last lock flag edge")
    try:
        edge = lock_time(np.asarray(times) * FS, np.asarray(levels), end_fs * FS, hold_fs * FS)
    except LockError as failure:
        raise BenchError(str(failure)) from None
    return (edge - written_fs * FS) * 1e6


# channels

def midway_channels(params, count):
    """Channels midway between the centres of adjacent bands, spread over 2.88 to 3.00 GHz."""
    channels = []
    middle_word = FINE_WORDS / 2
    for coarse in range(64):
        middle = 0.5 * (dco_frequency(params, middle_word, coarse) + dco_frequency(params, middle_word, coarse + 1))
        if 2.88e9 <= middle <= 3.00e9:
            channels.append(middle / 50e6)
    if len(channels) <= count:
        return channels
    return [channels[int(index)] for index in np.round(np.linspace(0, len(channels) - 1, count))]


def runs_for(params):
    """Every bring-up with G held: ordinary channels, channels midway between band centres, and the start
    phase swept over the reference period on the first midway channel and on CONVERGE_CHANNEL."""
    midway = midway_channels(params, MIDWAY_COUNT)
    if not midway:
        raise BenchError("no band centres pair up inside 2.88 to 3.00 GHz on the fitted curve")
    runs = [("ordinary", channel, 0.0) for channel in ORDINARY_CHANNELS]
    runs += [("midway", channel, 0.0) for channel in midway]
    for channel in (midway[0], CONVERGE_CHANNEL):
        runs += [("start phase", channel, REFERENCE_PERIOD_S * step / START_PHASES) for step in range(1, START_PHASES)]
    return [{"name": f"{group} {channel:.4f} start {offset * 1e9:.2f} ns", "group": group, "channel": channel,
             "start_offset_s": offset, "seed": SEED + index,
             "trace": group == "ordinary" and channel == CONVERGE_CHANNEL}
            for index, (group, channel, offset) in enumerate(runs)]


# simulation

def build_library(folder):
    done = subprocess.run(["make", "-s", "-f", str(ROOT / "sw" / "Makefile"), f"BUILD={folder / 'sw'}"],
                          capture_output=True, text=True, cwd=ROOT)
    library = folder / "sw" / "libbringup.so"
    if done.returncode or not library.is_file():
        raise BenchError(f"the bring-up library did not build:\n{done.stdout}{done.stderr}")
    return library


def simulate(folder, params, library):
    from cocotb_tools.runner import get_runner

    runs = runs_for(params)
    plan = {"params": params, "library": str(library), "seed": SEED, "converge_channel": CONVERGE_CHANNEL,
            "lms_mu": LMS_MU, "converge_polls": CONVERGE_POLLS, "converge_settle_cycles": CONVERGE_SETTLE_CYCLES,
            "gain_reads": GAIN_READS, "gain_read_cycles": GAIN_READ_CYCLES, "runs": runs, "lock_polls": LOCK_POLLS,
            "hold_cycles": HOLD_CYCLES, "hold_limit_cycles": HOLD_LIMIT_CYCLES, "refused_channels": REFUSED_CHANNELS,
            "forced_beyond_hz": FORCED_BEYOND_HZ, "fail_polls": FAIL_POLLS, "short_polls": SHORT_POLLS,
            "trace_limit_cycles": TRACE_LIMIT_CYCLES, "reset_channels": RESET_CHANNELS, "reset_polls": RESET_POLLS,
            "reset_run_cycles": RESET_RUN_CYCLES, "reset_hold_cycles": RESET_HOLD_CYCLES,
            "reset_trace_limit_cycles": RESET_TRACE_LIMIT_CYCLES}
    plan_file = folder / "plan.pickle"
    plan_file.write_bytes(pickle.dumps(plan))
    results = folder / "results.jsonl"
    results.unlink(missing_ok=True)

    runner = get_runner(SIMULATOR)
    build = folder / f"build_{SIMULATOR}"
    try:
        runner.build(sources=sorted((ROOT / "rtl").glob("*.sv")), hdl_toplevel="pll_digital", build_dir=build,
                     timescale=("1ps", "1fs"), always=True, log_file=folder / "build.log")
        runner.test(test_module="test_bringup", hdl_toplevel="pll_digital", build_dir=build, test_dir=folder,
                    seed=SEED, timescale=("1ps", "1fs"), log_file=folder / "test.log",
                    results_xml=str(folder / "results.xml"),
                    extra_env={"BRINGUP_PLAN": str(plan_file), "BRINGUP_OUT": str(results)})
    except (SystemExit, Exception) as failure:
        raise BenchError(f"{SIMULATOR} run failed ({failure}); see {folder / 'test.log'}") from None
    if not results.exists():
        raise BenchError(f"the simulation wrote no results; see {folder / 'test.log'}")
    return runs, [json.loads(line) for line in results.read_text().splitlines()]


# report

def write_trace(path, entry, target_hz):
    """lock_trace.csv of the traced run, time from the channel write, for the datasheet's lock transient."""
    if entry["written_fs"] is None:
        raise BenchError(f"{entry['name']}: no write to CHANNEL in the traced run")
    lines = ["time_us,frequency_error_ppm,phase_error_ps,lock,state"]
    for time_fs, frequency, error, lock, state in entry["rows"]:
        error_text = "" if error is None else f"{error * 1e12:.3f}"
        lines.append(f"{(time_fs - entry['written_fs']) * FS * 1e6:.4f},{(frequency / target_hz - 1) * 1e6:.3f},"
                     f"{error_text},{lock},{state}")
    Path(path).write_text("\n".join(lines) + "\n")


def report(runs, records):
    """Print the notes and figures; returns the failures that make the bench exit non-zero."""
    failures = []
    converge = [entry for entry in records if entry["kind"] == "converge"]
    if len(converge) != 1 or converge[0]["code"] != 0:
        detail = converge[0]["error"] if converge else "no record"
        raise BenchError(f"the LMS convergence on 2N = {CONVERGE_CHANNEL} did not lock: {detail}")
    gain = converge[0]
    print(f"note: G converged by the LMS on 2N = {gain['channel']} from the reset preset: {gain['gain']} quarter codes "
          f"(reads {gain['gain_low']} to {gain['gain_high']}), first lock {gain['lock_us']:.2f} us after power-on")

    by_name = {entry["name"]: entry for entry in records if entry["kind"] == "run"}
    times = []
    for run in runs:
        entry = by_name.get(run["name"])
        if entry is None:
            failures.append(f"{run['name']}: did not run to its end")
            continue
        if entry["code"] != 0:
            failures.append(f"{run['name']}: {entry['error']}, {entry['states']}")
            continue
        try:
            value = lock_time_us(entry["written_fs"], entry["events"], entry["end_fs"],
                                 HOLD_CYCLES * REFERENCE_PERIOD_FS)
        except BenchError as failure:
            failures.append(f"{run['name']}: {failure}")
            continue
        times.append(value)
        print(f"note: 2N = {entry['channel']:.4f} ({entry['group']}), first fb edge "
              f"{entry['start_offset_s'] * 1e9:.2f} ns late: band {entry['status']['band']}, lock {value:.2f} us "
              f"after the channel write, fine word {entry['fine_word']}, G {entry['gain']}")
    for failure in failures:
        print(f"note: no lock: {failure}")

    paths = {entry["name"]: entry for entry in records if entry["kind"] == "error_path"}
    for name in ERROR_PATHS:
        entry = paths.get(name)
        verdict = f"{'right' if entry['passed'] else 'WRONG'} error, {entry['detail']}" if entry else "did not run"
        print(f"note: error path {name}: {verdict}")
    right = sum(1 for name in ERROR_PATHS if paths.get(name, {}).get("passed"))
    for entry in (entry for entry in records if entry["kind"] == "observation"):
        print(f"note: DCO held at {entry['forced_hz'] / 1e9:.4f} GHz against a target of "
              f"{entry['target_hz'] / 1e9:.4f} GHz: the C code returned {entry['error']}, sequencer in "
              f"{entry['state']}, lock {entry['lock']}, cal_fail {entry['cal_fail']}")
    if not failures:
        print(f"lock_time_us = {max(times):.2f}")
    print(f"lock_runs = {len(times)}")
    print(f"bringup_error_paths = {right}")
    if right != len(ERROR_PATHS):
        failures.append(f"{len(ERROR_PATHS) - right} of the C code's error paths gave the wrong error")
    return failures


def held_from_first_rise(locks):
    """True when the lock flag rose and never fell again."""
    locks = np.asarray(locks)
    risen = np.nonzero(locks)[0]
    return len(risen) > 0 and bool(np.all(locks[risen[0]:]))


def reset_gain_runs(params, records):
    """The bring-up runs from the reset GAIN_PRESET, each as G against the right G from the C code's enable on.

    Each comes back as the channel, the right G and G every reference cycle (both in quarter codes), the
    settled G (the mean of the last RESET_MEAN_CYCLES of a run that locked, else the last G), and whether the
    C code saw lock and the flag then held to the end.
    """
    runs = []
    by_channel = {entry["channel"]: entry for entry in records if entry["kind"] == "reset_gain"}
    for channel in RESET_CHANNELS:
        entry = by_channel.get(channel)
        if entry is None:
            raise BenchError(f"no bring-up from the reset gain on 2N = {channel} came back")
        if entry["enabled_fs"] is None or not entry["gains"]:
            raise BenchError(f"2N = {channel}: the C code never set enable, or G was never read ({entry['error']})")
        start = int(round((entry["enabled_fs"] - entry["trace_start_fs"]) / REFERENCE_PERIOD_FS))
        gains = np.asarray(entry["gains"][start:], dtype=float)
        if len(gains) == 0:
            raise BenchError(f"2N = {channel}: the trace of G ends before the enable")
        locked = entry["code"] == 0 and held_from_first_rise(entry["locks"][start:])
        settled = float(np.mean(gains[-RESET_MEAN_CYCLES:])) if locked else float(gains[-1])
        error = entry["error"] if entry["code"] != 0 else "the lock flag fell again" if not locked else ""
        runs.append({"channel": channel, "ideal": params.ideal_gain(channel) * 4, "gains": gains,
                     "settled": settled, "locked": locked, "error": error,
                     "states": " ".join(f"{state}@{cycle - start}" for cycle, state in entry["states"])})
    return runs


def run(folder, params):
    """Every bring-up case on these parameters, in one simulator process; returns the failures and the runs
    from the reset gain (reset_gain_runs)."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    print(f"note: bring-up on {params.source}: ideal G on 2N = {CONVERGE_CHANNEL} "
          f"{params.ideal_gain(CONVERGE_CHANNEL) * 4:.0f} quarter codes (model on these parameters)")
    library = build_library(folder)
    runs, records = simulate(folder, params, library)
    failures = report(runs, records)
    traces = [entry for entry in records if entry["kind"] == "trace"]
    if len(traces) != 1:
        failures.append(f"{len(traces)} lock traces came back, one was asked for")
    else:
        write_trace(folder / "lock_trace.csv", traces[0], traces[0]["channel"] * 50e6)
        print(f"note: lock_trace.csv holds the run {traces[0]['name']}, {len(traces[0]['rows'])} cycles")
    for failure in failures:
        print(f"note: bring-up failure: {failure}")
    return failures, reset_gain_runs(params, records)
