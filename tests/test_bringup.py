import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tb" / "cocotb"))
import bringup_shim as shim  # noqa: E402
from bringup_cases import HOLD_CYCLES, REFERENCE_PERIOD_FS, BenchError, lock_time_us, report  # noqa: E402

CONTROL, CHANNEL, GAIN_PRESET, STATUS, GAIN = 0x00, 0x04, 0x18, 0x20, 0x24
OFF, BIAS, DCO, RESTART, BAND, FREQ, PHASE, NORMAL, LOCKED, FAILED = range(10)
WORD_58P7 = 0x03AB3333
US = 1_000_000_000   # femtoseconds


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sw")
    subprocess.run(["make", "-s", "-f", str(ROOT / "sw" / "Makefile"), f"BUILD={folder}"], check=True)
    return shim.load(folder / "libbringup.so")


def test_compiles_as_c(tmp_path):
    subprocess.run(["gcc", "-std=c99", "-O2", "-Wall", "-Wextra", "-Werror", "-pedantic", "-c",
                    str(ROOT / "sw" / "bringup.c"), "-o", str(tmp_path / "bringup.o")], check=True)


class FakeBlock:
    """The register block as the C code sees it. After enable, each STATUS read steps the sequencer one
    state along `states`, which then stays on its last entry."""

    def __init__(self, states=(BIAS, DCO, RESTART, BAND, FREQ, PHASE, NORMAL, LOCKED), cal_fail_state=None,
                 refuse=False):
        self.states = list(states)
        self.cal_fail_state = cal_fail_state
        self.refuse = refuse
        self.control = 0x18
        self.step = 0
        self.busy_reads = 0
        self.channel_error = 0
        self.accesses = []

    def state(self):
        if not self.control & 1:
            return OFF
        return self.states[min(self.step, len(self.states) - 1)]

    def read(self, address):
        value = 0
        if address == STATUS:
            state = self.state()
            busy = self.busy_reads > 0
            self.busy_reads = max(0, self.busy_reads - 1)
            value = (state << 8) | (self.channel_error << 4) | (busy << 5) | (5 << 16)
            value |= 1 if state == LOCKED else 0
            value |= 2 if state == FAILED or state == self.cal_fail_state else 0
            if self.control & 1:
                self.step += 1
        elif address == GAIN:
            value = 101000
        self.accesses.append(("read", address, value, self.state()))
        return value

    def write(self, address, data):
        self.accesses.append(("write", address, data, self.state()))
        if address == CONTROL:
            if data & 1 and not self.control & 1:
                self.step = 0
            self.control = data
            self.busy_reads = 2
        elif address == CHANNEL:
            self.channel_error = int(self.refuse)
            self.busy_reads = 0 if self.refuse else 3

    def writes(self):
        return [(address, data) for kind, address, data, _ in self.accesses if kind == "write"]

    def status_reads(self):
        return sum(1 for kind, address, _, _ in self.accesses if kind == "read" and address == STATUS)


def device(library, block, waits=None):
    wait = None if waits is None else waits.append
    return shim.Bringup(library, block.read, block.write, wait)


def test_power_up_writes_in_order(library):
    block = FakeBlock()
    code, status = device(library, block).power_up(58.7, lms_enable=True, lms_mu=3, hold_gain=True, gain=101000,
                                                   polls=100)
    assert code == shim.OK
    assert status["lock"] == 1 and status["state"] == LOCKED and status["band"] == 5
    assert block.writes() == [(CONTROL, 0x1A), (GAIN_PRESET, 101000), (CHANNEL, WORD_58P7), (CONTROL, 0x1B),
                              (CONTROL, 0x1F)]
    # gain_hold is set only once the sequencer is past RESTART, where G is loaded from GAIN_PRESET
    hold = [entry for entry in block.accesses if entry[:3] == ("write", CONTROL, 0x1F)][0]
    assert hold[3] >= BAND


def test_power_up_without_hold_leaves_the_preset(library):
    block = FakeBlock()
    code, _ = device(library, block).power_up(58.7, lms_enable=False, lms_mu=5, polls=100)
    assert code == shim.OK
    assert block.writes() == [(CONTROL, 0x28), (CHANNEL, WORD_58P7), (CONTROL, 0x29)]


@pytest.mark.parametrize("two_n, word", [(58.7, WORD_58P7), (57.0, 57 << 20), (60.0, 60 << 20),
                                         (59.5, (59 << 20) | (1 << 19)), (58.0 + 2.0**-20, (58 << 20) | 1),
                                         (58.99999999, 59 << 20)])
def test_channel_word(library, two_n, word):
    import ctypes
    value = ctypes.c_uint32()
    assert library.bringup_channel_word(two_n, ctypes.byref(value)) == shim.OK
    assert value.value == word


@pytest.mark.parametrize("two_n", [56.99, 60.01, 56.5, 60.5, 60.0 + 2.0**-20, float("nan")])
def test_channel_outside_range_writes_nothing(library, two_n):
    block = FakeBlock()
    bringup = device(library, block)
    assert bringup.power_up(two_n, polls=100)[0] == shim.ERROR_CHANNEL_RANGE
    assert bringup.set_channel(two_n) == shim.ERROR_CHANNEL_RANGE
    assert block.accesses == []


def test_channel_refused_by_the_block(library):
    block = FakeBlock(refuse=True)
    assert device(library, block).set_channel(58.7) == shim.ERROR_CHANNEL_REFUSED
    assert block.writes() == [(CHANNEL, WORD_58P7)]


def test_gain_outside_its_word_writes_nothing(library):
    block = FakeBlock()
    code, _ = device(library, block).power_up(58.7, hold_gain=True, gain=1 << 18, polls=100)
    assert code == shim.ERROR_GAIN_RANGE
    assert block.accesses == []


@pytest.mark.parametrize("states, cal_fail_state", [((BIAS, DCO, RESTART, BAND, FAILED), None),
                                                    ((BIAS, DCO, RESTART, BAND, FREQ, PHASE), PHASE)])
def test_failed_search_is_reported(library, states, cal_fail_state):
    block = FakeBlock(states=states, cal_fail_state=cal_fail_state)
    code, _ = device(library, block).power_up(58.7, polls=100)
    assert code == shim.ERROR_SEARCH_FAILED
    block = FakeBlock(states=states, cal_fail_state=cal_fail_state)
    block.control = 1
    assert device(library, block).wait_search(100)[0] == shim.ERROR_SEARCH_FAILED


@pytest.mark.parametrize("polls", [1, 7, 37])
def test_lock_poll_ends_after_its_count(library, polls):
    block = FakeBlock(states=(NORMAL,))
    block.control = 1
    waits = []
    code, status = device(library, block, waits).wait_lock(polls)
    assert code == shim.ERROR_LOCK_TIMEOUT
    assert status["state"] == NORMAL
    assert block.status_reads() == polls
    assert waits == [1] * (polls - 1)


def test_power_up_poll_count_runs_from_enable(library):
    block = FakeBlock(states=(BIAS, DCO, RESTART, BAND, FREQ, PHASE, NORMAL))
    code, _ = device(library, block).power_up(58.7, polls=12)
    assert code == shim.ERROR_LOCK_TIMEOUT
    enable = max(index for index, entry in enumerate(block.accesses) if entry[:2] == ("write", CONTROL))
    assert sum(1 for kind, address, _, _ in block.accesses[enable:] if kind == "read" and address == STATUS) == 12


def test_lock_comes_within_the_count(library):
    block = FakeBlock(states=(NORMAL, NORMAL, LOCKED))
    block.control = 1
    assert device(library, block).wait_lock(3)[0] == shim.OK
    assert block.status_reads() == 3


def test_error_strings_are_distinct(library):
    strings = [library.bringup_error_string(code).decode() for code in shim.ERROR_NAMES]
    assert len(set(strings)) == len(strings)
    assert "unknown" in library.bringup_error_string(99).decode()


def test_callback_failure_is_raised(library):
    def broken(address):
        raise OSError("bus fault")
    bringup = shim.Bringup(library, broken, FakeBlock().write)
    with pytest.raises(shim.ShimError, match="bus fault"):
        bringup.wait_lock(3)


def test_missing_library_fails(tmp_path):
    with pytest.raises(shim.ShimError):
        shim.load(tmp_path / "libbringup.so")


# lock time from the flag's edges

def test_lock_time_of_a_rise_that_holds():
    events = [(47 * US, 1)]
    assert lock_time_us(2 * US, events, 60 * US, 10 * US) == pytest.approx(45.0)


def test_lock_time_takes_the_rise_that_holds():
    events = [(20 * US, 1), (25 * US, 0), (31 * US, 1)]
    assert lock_time_us(1 * US, events, 50 * US, 10 * US) == pytest.approx(30.0)


def test_rise_that_drops_fails():
    with pytest.raises(BenchError, match="low at the end"):
        lock_time_us(0, [(20 * US, 1), (25 * US, 0)], 60 * US, 10 * US)


def test_rise_held_too_short_fails():
    with pytest.raises(BenchError, match="holds only"):
        lock_time_us(0, [(55 * US, 1)], 60 * US, 10 * US)


def test_no_rise_fails():
    with pytest.raises(BenchError, match="low at the end"):
        lock_time_us(0, [], 60 * US, 10 * US)


@pytest.mark.parametrize("written, events, end", [(None, [(5 * US, 1)], 60 * US),
                                                  (10 * US, [(5 * US, 1)], 60 * US),
                                                  (0, [(5 * US, 1)], 4 * US),
                                                  (0, [(5 * US, "x")], 60 * US),
                                                  (0, [(30 * US, 1), (20 * US, 0)], 60 * US)])
def test_garbled_trace_fails(written, events, end):
    with pytest.raises(BenchError):
        lock_time_us(written, events, end, 1 * US)


# worst over the runs

def run_record(name, lock_us, code=0):
    return {"kind": "run", "name": name, "channel": 58.7, "group": "ordinary", "start_offset_s": 0.0, "code": code,
            "error": "no error" if code == 0 else "no lock within the poll count", "status": {"band": 27},
            "written_fs": 1 * US, "events": [(int((1 + lock_us) * US), 1)],
            "end_fs": int((1 + lock_us) * US) + HOLD_CYCLES * REFERENCE_PERIOD_FS + US, "fine_word": 200,
            "gain": 101000, "states": ""}


CONVERGED = {"kind": "converge", "code": 0, "error": "no error", "channel": 58.7, "gain": 101000, "gain_low": 100900,
             "gain_high": 101100, "lock_us": 120.0}
PATHS = [{"kind": "error_path", "name": name, "passed": True, "detail": ""}
         for name in ("channel_range", "search_failed", "lock_timeout")]


@pytest.mark.parametrize("order", [(45.0, 50.0), (50.0, 45.0)])
def test_report_prints_the_worst(capsys, order):
    runs = [{"name": "a"}, {"name": "b"}]
    records = [CONVERGED, run_record("a", order[0]), run_record("b", order[1])] + PATHS
    assert report(runs, records) == []
    out = capsys.readouterr().out
    assert "lock_time_us = 50.00" in out
    assert "lock_runs = 2" in out
    assert "bringup_error_paths = 3" in out


def test_report_without_lock_fails_and_prints_no_lock_time(capsys):
    runs = [{"name": "a"}, {"name": "b"}, {"name": "c"}]
    records = [CONVERGED, run_record("a", 45.0), run_record("b", 0.0, code=8)] + PATHS
    failures = report(runs, records)
    out = capsys.readouterr().out
    assert len(failures) == 2
    assert "lock_time_us" not in out
    assert "lock_runs = 1" in out


def test_report_counts_a_wrong_error_path(capsys):
    paths = [dict(PATHS[0]), dict(PATHS[1], passed=False)]
    failures = report([{"name": "a"}], [CONVERGED, run_record("a", 45.0)] + paths)
    assert "bringup_error_paths = 1" in capsys.readouterr().out
    assert failures


def test_report_needs_the_convergence():
    with pytest.raises(BenchError, match="convergence"):
        report([{"name": "a"}], [run_record("a", 45.0)] + PATHS)


def test_midway_channels_sit_between_band_centres():
    from bringup_cases import midway_channels
    from model.analog import dco_frequency
    from model.params import LoopParams
    params = LoopParams.nominal()
    centres = sorted(dco_frequency(params, 256, code) / 50e6 for code in range(65))
    channels = midway_channels(params, 6)
    assert len(channels) == 6
    assert max(channels) - min(channels) > 2.0
    for channel in channels:
        above = min(centre for centre in centres if centre > channel)
        below = max(centre for centre in centres if centre < channel)
        assert channel == pytest.approx((above + below) / 2)


def test_trace_times_from_the_write_and_errors_in_ps(tmp_path):
    from bringup_cases import write_trace
    entry = {"name": "ordinary", "written_fs": 2_000_000_000,
             "rows": [[1_000_000_000, 2.94e9, None, 0, "BAND"], [3_500_000_000, 2.9400294e9, -1.25e-12, 1, "LOCKED"]]}
    write_trace(tmp_path / "lock_trace.csv", entry, 2.94e9)
    lines = (tmp_path / "lock_trace.csv").read_text().splitlines()
    assert lines[0] == "time_us,frequency_error_ppm,phase_error_ps,lock,state"
    assert lines[1] == "-1.0000,0.000,,0,BAND"
    assert lines[2] == "1.5000,10.000,-1.250,1,LOCKED"


def test_trace_without_a_write_fails(tmp_path):
    from bringup_cases import write_trace
    with pytest.raises(BenchError):
        write_trace(tmp_path / "lock_trace.csv", {"name": "ordinary", "written_fs": None, "rows": []}, 2.94e9)


# bring-up from the reset gain

def reset_record(channel, gains, locks, code=0, enable_cycle=3):
    return {"kind": "reset_gain", "channel": channel, "seed": 1, "code": code,
            "error": "no error" if code == 0 else "band search or acquisition failed", "status": {},
            "enabled_fs": (10 + enable_cycle) * REFERENCE_PERIOD_FS, "trace_start_fs": 10 * REFERENCE_PERIOD_FS,
            "gains": list(gains), "locks": list(locks), "states": [[0, "OFF"], [enable_cycle + 1, "BIAS"]]}


def reset_records(gains, locks, **changes):
    from bringup_cases import RESET_CHANNELS
    return [reset_record(channel, gains, locks, **changes) for channel in RESET_CHANNELS]


def test_held_from_first_rise():
    from bringup_cases import held_from_first_rise
    assert held_from_first_rise([0, 0, 1, 1, 1])
    assert not held_from_first_rise([0, 1, 1, 0, 1])
    assert not held_from_first_rise([0, 0, 0])
    assert not held_from_first_rise([])


def test_reset_runs_start_at_the_enable_and_settle_on_the_last_cycles():
    from bringup_cases import RESET_MEAN_CYCLES, reset_gain_runs
    from model.params import LoopParams
    params = LoopParams.nominal()
    # three cycles before the enable at 1000, then RESET_MEAN_CYCLES at 500 after a first stretch at 2000
    gains = [1000] * 3 + [2000] * 100 + [500] * RESET_MEAN_CYCLES
    locks = [0] * 50 + [1] * (len(gains) - 50)
    runs = reset_gain_runs(params, reset_records(gains, locks))
    assert len(runs) == 3
    for run in runs:
        assert len(run["gains"]) == len(gains) - 3
        assert run["gains"][0] == 2000
        assert run["settled"] == pytest.approx(500)
        assert run["locked"]
        assert run["ideal"] == pytest.approx(params.ideal_gain(run["channel"]) * 4)


def test_reset_run_whose_flag_falls_is_not_locked():
    from bringup_cases import reset_gain_runs
    from model.params import LoopParams
    gains = [1000] * 200
    locks = [0] * 50 + [1] * 50 + [0] * 10 + [1] * 90
    runs = reset_gain_runs(LoopParams.nominal(), reset_records(gains, locks))
    assert not any(run["locked"] for run in runs)
    assert all(run["error"] == "the lock flag fell again" for run in runs)


def test_reset_run_without_lock_takes_the_last_gain():
    from bringup_cases import reset_gain_runs
    from model.params import LoopParams
    gains = list(range(100, 300))
    runs = reset_gain_runs(LoopParams.nominal(), reset_records(gains, [0] * 200, code=6))
    assert all(not run["locked"] and run["settled"] == 299 for run in runs)


def test_reset_runs_missing_or_garbled_fail():
    from bringup_cases import RESET_CHANNELS, reset_gain_runs
    from model.params import LoopParams
    params = LoopParams.nominal()
    records = reset_records([1000] * 10, [1] * 10)
    with pytest.raises(BenchError, match="no bring-up"):
        reset_gain_runs(params, records[:2])
    with pytest.raises(BenchError, match="never set enable"):
        reset_gain_runs(params, [dict(records[0], enabled_fs=None)] + records[1:])
    with pytest.raises(BenchError, match="ends before the enable"):
        reset_gain_runs(params, [reset_record(RESET_CHANNELS[0], [1000] * 2, [0] * 2)] + records[1:])
