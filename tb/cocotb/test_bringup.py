"""The C bring-up code on pll_digital in the model's loop, through the ctypes shim."""

import json
import math
import os
import pickle
import random
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

from bringup_shim import (ADDR_CHANNEL, ADDR_CONTROL, ADDR_STATUS, ERROR_CHANNEL_RANGE, ERROR_LOCK_TIMEOUT, ERROR_NAMES,
                          ERROR_SEARCH_FAILED, OK, ApbAccess, Bringup, in_thread, load)
from loop_env import FS, REF_PERIOD_FS, STATE_NAMES, LoopEnv
from model.analog import dco_frequency

CONTROL_ENABLE = 0x1


class StartPhaseEnv(LoopEnv):
    """LoopEnv whose divider starts its first count a set time late, so the first feedback edge can be placed
    anywhere in the reference period. The delay is taken in whole half periods of the DCO."""

    start_offset_s = 0.0
    last_error_s = None

    def _start_divider(self):
        super()._start_divider()
        self.next_edge += round(2.0 * self.start_offset_s * self.dco.frequency)

    def _decide(self, ref_edge_fs):
        super()._decide(ref_edge_fs)
        delayed = self.delayed_rises[1]
        sample = ref_edge_fs * FS + self.params.detector_offset
        self.last_error_s = delayed - sample if math.isfinite(delayed) else None


class Trace:
    """One row a reference cycle: DCO frequency, the detector's last phase error, lock pin and state."""

    def __init__(self, env, limit):
        self.env = env
        self.rows = []
        self.running = True
        cocotb.start_soon(self._sample(limit))

    async def _sample(self, limit):
        env = self.env
        for _ in range(limit):
            if not self.running:
                return
            error = env.last_error_s
            env.last_error_s = None
            self.rows.append([env.now_fs(), env.dco.frequency, error, int(env.dut.lock.value),
                              STATE_NAMES[env.state()]])
            await Timer(REF_PERIOD_FS, unit="fs")


class GainTrace:
    """G and the lock pin once a reference cycle from the moment it is made, and the sequencer's states."""

    def __init__(self, env, limit):
        self.env = env
        self.start_fs = env.now_fs()
        self.gains = []
        self.locks = []
        self.states = []
        self.running = True
        cocotb.start_soon(self._sample(limit))

    async def _sample(self, limit):
        env = self.env
        for cycle in range(limit):
            if not self.running:
                return
            state = env.state()
            if not self.states or self.states[-1][1] != STATE_NAMES[state]:
                self.states.append((cycle, STATE_NAMES[state]))
            self.gains.append(int(env.dut.dtc_gain.value))
            self.locks.append(int(env.dut.lock.value))
            await Timer(REF_PERIOD_FS, unit="fs")


def plan():
    return pickle.loads(Path(os.environ["BRINGUP_PLAN"]).read_bytes())


def record(entry):
    with open(os.environ["BRINGUP_OUT"], "a") as out:
        out.write(json.dumps(entry) + "\n")


async def power_on(env, seed):
    """Both resets asserted and released, as at power-on, with the DCO phase and detector draws of this seed."""
    env.dut.rstn.value = 0
    env.dut.presetn.value = 0
    env.random = random.Random(seed)
    env.dco.phase = env.random.random() * 4.0
    await Timer(8 * REF_PERIOD_FS, unit="fs")
    await env.release_reset()


class LockWatch:
    """Every edge of the lock pin, in femtoseconds."""

    def __init__(self, env):
        self.env = env
        self.events = []
        cocotb.start_soon(self._watch())

    async def _watch(self):
        while True:
            await self.env.dut.lock.value_change
            self.events.append((self.env.now_fs(), int(self.env.dut.lock.value)))

    def since(self, time_fs):
        return [event for event in self.events if event[0] >= time_fs]

    def held_for(self, cycles):
        """A stop condition for env.run: the pin high for at least cycles reference cycles."""
        def held(env):
            if not int(env.dut.lock.value) or not self.events:
                return False
            return env.now_fs() - self.events[-1][0] >= cycles * REF_PERIOD_FS
        return held


def last_write(log, address, after_fs):
    times = [time_fs for time_fs, kind, where, _ in log if kind == "write" and where == address and time_fs >= after_fs]
    return times[-1] if times else None


async def setup(dut, seed):
    settings = plan()
    env = StartPhaseEnv(dut, seed, settings["params"])
    await env.start()
    watch = LockWatch(env)
    apb = ApbAccess(env)
    device = Bringup(load(settings["library"]), apb.read, apb.write, apb.wait)
    return settings, env, watch, apb, device


@cocotb.test()
async def held_gain_lock(dut):
    """G converged once by the LMS, then a power-on and bring-up with G held on every channel of the plan."""
    seed = plan()["seed"]
    settings, env, watch, apb, device = await setup(dut, seed)

    # convergence from the reset preset
    await power_on(env, seed)
    started_fs = env.now_fs()
    code, status = await in_thread(device.power_up, settings["converge_channel"], lms_enable=True,
                                   lms_mu=settings["lms_mu"], polls=settings["converge_polls"])
    if code != OK:
        record({"kind": "converge", "code": code, "error": device.error_string(code), "status": status,
                "states": env.state_trace()})
        return
    lock_us = (env.now_fs() - started_fs) * 1e-9
    await env.run(settings["converge_settle_cycles"])
    gains = []
    for _ in range(settings["gain_reads"]):
        _, gain = await in_thread(device.read_gain)
        gains.append(gain)
        await env.run(settings["gain_read_cycles"])
    held = int(round(sum(gains) / len(gains)))
    record({"kind": "converge", "code": code, "error": device.error_string(code),
            "channel": settings["converge_channel"], "gain": held, "gain_low": min(gains), "gain_high": max(gains),
            "lock_us": lock_us})

    # bring-up with G held, one power-on a run
    for run in settings["runs"]:
        env.start_offset_s = run["start_offset_s"]
        env.states = []
        await power_on(env, run["seed"])
        env.last_error_s = None
        trace = Trace(env, settings["trace_limit_cycles"]) if run.get("trace") else None
        called_fs = env.now_fs()
        code, status = await in_thread(device.power_up, run["channel"], lms_enable=True, lms_mu=settings["lms_mu"],
                                       hold_gain=True, gain=held, polls=settings["lock_polls"])
        written_fs = last_write(apb.log, ADDR_CHANNEL, called_fs)
        held_lock = False
        if code == OK:
            held_lock = await env.run(settings["hold_limit_cycles"], watch.held_for(settings["hold_cycles"]), every=16)
        _, gain = await in_thread(device.read_gain)
        if trace is not None:
            trace.running = False
            record({"kind": "trace", "name": run["name"], "channel": run["channel"], "written_fs": written_fs,
                    "rows": trace.rows})
        record({"kind": "run", "name": run["name"], "channel": run["channel"], "group": run["group"],
                "start_offset_s": run["start_offset_s"], "seed": run["seed"], "code": code,
                "error": device.error_string(code), "status": status, "written_fs": written_fs,
                "events": watch.since(called_fs), "end_fs": env.now_fs(), "held": bool(held_lock),
                "gain": gain, "fine_word": int(dut.u_pll_top.fine_word.value) >> 16, "states": env.state_trace()})


@cocotb.test()
async def gain_from_reset(dut):
    """Bring-up as the datasheet gives it, from the reset GAIN_PRESET with gain_hold clear, on channels whose
    residue moves slowly, with G read every reference cycle."""
    seed = plan()["seed"] + 2000
    settings, env, watch, apb, device = await setup(dut, seed)
    for index, channel in enumerate(settings["reset_channels"]):
        await power_on(env, seed + index)
        called_fs = env.now_fs()
        trace = GainTrace(env, settings["reset_trace_limit_cycles"])
        code, status = await in_thread(device.power_up, channel, lms_enable=True, lms_mu=settings["lms_mu"],
                                       polls=settings["reset_polls"])
        enables = [time_fs for time_fs, kind, address, data in apb.log
                   if kind == "write" and address == ADDR_CONTROL and data & CONTROL_ENABLE and time_fs >= called_fs]
        if code == OK and enables:
            # on to the end of the run, counted from the enable, and a while after the lock at least
            left = settings["reset_run_cycles"] - (env.now_fs() - enables[0]) // REF_PERIOD_FS
            await env.run(max(int(left), settings["reset_hold_cycles"]))
        trace.running = False
        record({"kind": "reset_gain", "channel": channel, "seed": seed + index, "code": code,
                "error": device.error_string(code), "status": status,
                "enabled_fs": enables[0] if enables else None, "trace_start_fs": trace.start_fs,
                "gains": trace.gains, "locks": trace.locks, "states": trace.states})


@cocotb.test()
async def error_paths(dut):
    """Each of the C code's three failures once: a channel out of range, a band search that fails and a lock
    poll too short, then a DCO held out of range."""
    seed = plan()["seed"] + 1000
    settings, env, watch, apb, device = await setup(dut, seed)
    await power_on(env, seed)

    # channels outside 57.0 to 60.0, refused before any access
    codes, accesses = [], []
    for two_n in settings["refused_channels"]:
        before = len(apb.log)
        code, _ = await in_thread(device.power_up, two_n, polls=settings["lock_polls"])
        codes.append(code)
        codes.append(await in_thread(device.set_channel, two_n))
        accesses.append(len(apb.log) - before)
    passed = all(code == ERROR_CHANNEL_RANGE for code in codes) and not any(accesses)
    record({"kind": "error_path", "name": "channel_range", "passed": passed,
            "detail": f"codes {[ERROR_NAMES.get(code, code) for code in codes]}, accesses {accesses}"})

    # a DCO that never starts, so acquisition times out four times and the sequencer gives up
    env.forced_hz = 0.0
    code, status = await in_thread(device.power_up, settings["converge_channel"], polls=settings["fail_polls"])
    env.forced_hz = None
    record({"kind": "error_path", "name": "search_failed", "passed": code == ERROR_SEARCH_FAILED,
            "detail": f"DCO stopped: code {ERROR_NAMES.get(code, code)}, state {STATE_NAMES[status['state']]}, "
                      f"cal_fail {status['cal_fail']}"})

    # a lock poll far too short for the acquisition
    await power_on(env, seed + 1)
    polls = settings["short_polls"]
    code, status = await in_thread(device.power_up, settings["converge_channel"], polls=polls)
    enabled = [index for index, (_, kind, address, data) in enumerate(apb.log)
               if kind == "write" and address == ADDR_CONTROL and data & CONTROL_ENABLE]
    reads = sum(1 for _, kind, address, _ in apb.log[enabled[-1]:] if kind == "read" and address == ADDR_STATUS) \
        if enabled else -1
    record({"kind": "error_path", "name": "lock_timeout", "passed": code == ERROR_LOCK_TIMEOUT and reads == polls,
            "detail": f"code {ERROR_NAMES.get(code, code)} after {reads} STATUS reads, {polls} allowed, "
                      f"state {STATE_NAMES[status['state']]}"})

    # A DCO held above every band is not an error path of the C code, but what the logic makes of it is kept.
    params = settings["params"]
    highest = max(dco_frequency(params, 0, code) for code in range(64))
    await power_on(env, seed + 2)
    env.forced_hz = highest + settings["forced_beyond_hz"]
    code, status = await in_thread(device.power_up, settings["converge_channel"], polls=settings["fail_polls"])
    env.forced_hz = None
    record({"kind": "observation", "name": "dco_out_of_range", "code": code, "error": device.error_string(code),
            "forced_hz": highest + settings["forced_beyond_hz"], "target_hz": settings["converge_channel"] * 50e6,
            "state": STATE_NAMES[status["state"]], "cal_fail": status["cal_fail"], "lock": status["lock"]})
