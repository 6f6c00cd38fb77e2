"""Closed-loop cases of pll_digital, each recorded by name with its result and figures."""

import json
import os

import cocotb
from cocotb.triggers import Timer

from loop_env import (ADDR_CHANNEL, ADDR_CONTROL, ADDR_GAIN, ADDR_GAIN_PRESET, REF_PERIOD_FS, STATE_NAMES, LoopEnv,
                      channel_word)

SEED = int(os.environ.get("LOGIC_CASES_SEED", "20261220"))
CONTROL_ENABLE = 0x1
CONTROL_LMS = 0x2
CONTROL_HOLD = 0x4
LMS_MU = 3 << 3

STATE = {name: index for index, name in enumerate(STATE_NAMES)}


def record(name, passed, detail="", **figures):
    """Append one case result to the results file that scripts/logic_cases.py reads."""
    line = {"case": name, "passed": bool(passed), "detail": detail, "figures": figures}
    with open(os.environ["LOGIC_CASES_OUT"], "a") as out:
        out.write(json.dumps(line) + "\n")
    cocotb.log.info("%s %s %s", name, "passed" if passed else "FAILED", detail)


def fine_word_of(dut):
    return int(dut.u_pll_top.fine_word.value) >> 16


def in_state(*names):
    wanted = {STATE[name] for name in names}
    return lambda env: env.state() in wanted


async def bring_up(env, two_n, control=CONTROL_ENABLE | CONTROL_LMS | LMS_MU, cycles=12000):
    await env.start()
    await env.release_reset()
    env.enabled_fs = env.now_fs()
    await env.write(ADDR_CHANNEL, channel_word(two_n))
    await env.write(ADDR_CONTROL, control)
    return await env.run(cycles, in_state("LOCKED", "FAILED"))


@cocotb.test()
async def reset_outputs_known(dut):
    """Every output of pll_digital is known once reset is asserted, and stays so after it."""
    env = LoopEnv(dut, SEED)
    outputs = ["prdata", "pready", "bias_en", "dco_en", "bypass", "div_rstn", "window_en", "modulus", "ptr",
               "dtc_code", "coarse", "fine_therm", "fine_bin", "fine_dither", "lock"]
    dut.rstn.value = 0
    dut.presetn.value = 0
    await env.start()
    unknown = {name for name in outputs if not getattr(dut, name).value.is_resolvable}
    await env.release_reset()
    await env.write(ADDR_CONTROL, CONTROL_ENABLE | LMS_MU)
    for _ in range(200):
        await Timer(REF_PERIOD_FS, unit="fs")
        unknown |= {name for name in outputs if not getattr(dut, name).value.is_resolvable}
    record("reset_outputs_known", not unknown, "unknown: " + ", ".join(sorted(unknown)) if unknown else "")


@cocotb.test()
async def band_search_channels(dut):
    """R1: 200 channels from 2.88 to 3.00 GHz; nearest band and a fine word in the middle 80 % of its range."""
    env = LoopEnv(dut, SEED + 1)
    await env.start()
    await env.release_reset()
    await env.write(ADDR_CONTROL, CONTROL_ENABLE | LMS_MU)
    await env.run(400, in_state("BAND"))

    misses = []
    fine_words = []
    band_errors = []
    for index in range(200):
        two_n = 57.6 + 2.4 * index / 199
        target = env.target_hz(two_n)
        await env.write(ADDR_CHANNEL, channel_word(two_n))
        await env.run(300, lambda e: e.state() in (STATE["RESTART"], STATE["BAND"]))
        if not await env.run(3000, in_state("PHASE"), every=8):
            misses.append(f"2N = {two_n:.4f}: search did not end")
            continue
        coarse = int(dut.coarse.value)
        word = int(dut.u_band_search.fine.value)
        chosen = abs(env.frequency(coarse, 256) - target)
        best = min(abs(env.frequency(code, 256) - target) for code in range(64))
        band_errors.append(chosen - best)
        fine_words.append(word)
        if chosen - best > 3.2e6:
            misses.append(f"2N = {two_n:.4f}: band {coarse} {(chosen - best) / 1e6:.2f} MHz off the nearest")
        if not 51 <= word <= 460:
            misses.append(f"2N = {two_n:.4f}: fine word {word} outside the middle 80 %")
        # start the next channel from a random DCO phase
        env.half_periods = env.random.random() * 4.0
    summary = (f"{len(fine_words)} channels, band at most {max(band_errors, default=0.0) / 1e6:.2f} MHz worse than "
               f"the nearest, fine words {min(fine_words, default=-1)} to {max(fine_words, default=-1)}")
    record("band_search_channels", not misses, "; ".join(misses[:5]) or summary,
           channels=len(fine_words), fine_low=min(fine_words, default=-1), fine_high=max(fine_words, default=-1),
           worst_band_mhz=round(max(band_errors, default=0.0) / 1e6, 3))


async def divider_case(dut, name, offset):
    """R2: with the DCO held off its target, fb slides over the reference and every count must match its M."""
    env = LoopEnv(dut, SEED + 2)
    two_n = 58.7
    await env.start()
    await env.release_reset()
    await env.write(ADDR_CHANNEL, channel_word(two_n))
    await env.write(ADDR_CONTROL, CONTROL_ENABLE | LMS_MU)
    await env.run(3000, in_state("PHASE"))
    env.forced_hz = env.target_hz(two_n) * (1.0 + offset)
    env.divider_cycles = []
    await env.run(3000)

    whole, fraction = 58, channel_word(two_n) & 0xFFFFF
    steps = env.divider_cycles[1:]
    wrong = [step for step in steps if step not in (whole, whole + 1)]
    # a first-order accumulator keeps its accumulated error within one half period
    drift = [0.0]
    for step in steps:
        drift.append(drift[-1] + step - (whole + fraction / 2**20))
    spread = max(drift) - min(drift)
    passed = len(steps) > 2000 and not wrong and spread < 1.0 + 1e-6
    record(name, passed, f"{len(steps)} counts, {len(wrong)} not I or I + 1, accumulated error spread "
           f"{spread:.3f} half periods", counts=len(steps), wrong=len(wrong))


@cocotb.test()
async def divider_dco_half_percent_off(dut):
    await divider_case(dut, "divider_dco_half_percent_off", 0.005)


@cocotb.test()
async def divider_dco_two_percent_off(dut):
    await divider_case(dut, "divider_dco_two_percent_off", -0.02)


def midway_channels(env, count):
    """Channels midway between the centres of adjacent bands, spread over 2.88 to 3.00 GHz."""
    channels = []
    for coarse in range(64):
        middle = 0.5 * (env.frequency(coarse, 256) + env.frequency(coarse + 1, 256))
        if 2.88e9 <= middle <= 3.00e9:
            channels.append(middle / 50e6)
    step = max(1, len(channels) // count)
    return channels[::step][:count]


@cocotb.test()
async def lock_and_gain_held_relock(dut):
    """Lock with the LMS from the reset gain, then channel writes with G held: lock time and settled fine word
    in the middle 80 % of its range, on channels midway between band centres."""
    env = LoopEnv(dut, SEED + 3)
    locked = await bring_up(env, 58.7, cycles=60000)
    first_lock_us = (env.now_fs() - env.enabled_fs) * 1e-9
    settled = fine_word_of(dut)
    gain = await env.read(ADDR_GAIN)
    if not locked or env.state() != STATE["LOCKED"]:
        record("first_lock", False, f"state {STATE_NAMES[env.state()]} after 600 us")
        record("lock_time_gain_held", False, "no first lock")
        return
    record("first_lock", 51 <= settled <= 460, f"fine word {settled}, G {gain}, {env.state_trace()}",
           first_lock_us=round(first_lock_us, 2), fine_word=settled)

    # hold G and move over the channels
    await env.write(ADDR_CONTROL, CONTROL_ENABLE | CONTROL_LMS | CONTROL_HOLD | LMS_MU)
    await env.run(50)
    misses = []
    times = []
    words = []
    for two_n in [59.3] + midway_channels(env, 6):
        written_fs = env.now_fs()
        await env.write(ADDR_CHANNEL, channel_word(two_n))
        await env.run(100, lambda e: e.state() != STATE["LOCKED"])
        locked = await env.run(12000, in_state("LOCKED", "FAILED"))
        lock_us = (env.now_fs() - written_fs) * 1e-9
        settled = fine_word_of(dut)
        if not locked or env.state() != STATE["LOCKED"]:
            misses.append(f"2N = {two_n:.4f}: {STATE_NAMES[env.state()]} after {lock_us:.1f} us")
            continue
        times.append(lock_us)
        words.append(settled)
        if not 51 <= settled <= 460:
            misses.append(f"2N = {two_n:.4f}: settled fine word {settled}")
    held = await env.read(ADDR_GAIN)
    detail = (f"{len(times)} channels, lock {min(times, default=0):.1f} to {max(times, default=0):.1f} us, "
              f"fine words {min(words, default=-1)} to {max(words, default=-1)}, G {gain} then {held}")
    record("lock_time_gain_held", not misses, "; ".join(misses) or detail,
           lock_time_us=round(max(times, default=0.0), 2), channels=len(times))


@cocotb.test()
async def gain_from_a_third(dut):
    """U1: G preset to a third of its right value must converge within 40,000 cycles of the normal gear and lock."""
    env = LoopEnv(dut, SEED + 7)
    right = env.params.ideal_gain(58.7) * 4
    await env.start()
    await env.release_reset()
    await env.write(ADDR_GAIN_PRESET, int(round(right / 3)))
    await env.write(ADDR_CHANNEL, channel_word(58.7))
    await env.write(ADDR_CONTROL, CONTROL_ENABLE | CONTROL_LMS | LMS_MU)
    await env.run(20000, in_state("NORMAL", "FAILED"), every=8)
    normal_fs = env.now_fs()
    locked = await env.run(45000, in_state("LOCKED", "FAILED"), every=8)
    cycles = (env.now_fs() - normal_fs) // REF_PERIOD_FS
    gain = await env.read(ADDR_GAIN)
    error = 100.0 * (gain - right) / right
    passed = locked and env.state() == STATE["LOCKED"] and cycles <= 40000 and abs(error) < 3.0
    record("gain_from_a_third", passed, f"lock {cycles} cycles into the normal gear, G error {error:.2f} %, "
           f"{env.state_trace()}", cycles=int(cycles), gain_error_pct=round(error, 2))


@cocotb.test()
async def channel_59p9_then_60p0(dut):
    """u3: two writes back to back; the loop core never sees a word above 60.0, and every count is I or I + 1."""
    env = LoopEnv(dut, SEED + 4)
    await bring_up(env, 59.9, cycles=12000)
    seen = set()

    def watch(e):
        seen.add((int(dut.u_pll_top.channel_int.value), int(dut.u_pll_top.channel_frac.value)))
        return False

    env.divider_cycles = []
    await env.write(ADDR_CHANNEL, channel_word(59.9))
    await env.write(ADDR_CHANNEL, channel_word(60.0))
    await env.run(200, watch)
    locked = await env.run(12000, lambda e: watch(e) or e.state() in (STATE["LOCKED"], STATE["FAILED"]))
    over = [word for word in seen if word[0] + word[1] / 2**20 > 60.0]
    counts = [step for step in env.divider_cycles if step > 60]
    passed = not over and not counts and locked and env.state() == STATE["LOCKED"]
    record("channel_59p9_then_60p0", passed,
           f"words seen {sorted(seen)}, counts above 60: {len(counts)}, state {STATE_NAMES[env.state()]}")


@cocotb.test()
async def refused_channel(dut):
    """m1: 2N = 60 + 2^-20 is refused with the error flag, and the locked loop carries on untouched."""
    env = LoopEnv(dut, SEED + 5)
    await bring_up(env, 58.7, cycles=12000)
    before = (int(dut.u_pll_top.channel_int.value), int(dut.u_pll_top.channel_frac.value))
    restarts = []

    def watch(e):
        if e.state() in (STATE["RESTART"], STATE["BAND"], STATE["FREQ"], STATE["PHASE"]):
            restarts.append(e.state())
        return False

    await env.write(ADDR_CHANNEL, (60 << 20) | 1)
    await env.run(500, watch)
    status = await env.status()
    after = (int(dut.u_pll_top.channel_int.value), int(dut.u_pll_top.channel_frac.value))
    register = await env.read(ADDR_CHANNEL)
    passed = status["channel_error"] == 1 and before == after and register == channel_word(58.7) and not restarts
    record("refused_channel", passed,
           f"error flag {status['channel_error']}, core channel {after}, register {register:#x}, "
           f"events in a relock {len(restarts)}, {env.state_trace()}")


@cocotb.test()
async def calibration_failure(dut):
    """A DTC that delays nothing: the LMS can't converge, so the sequencer must end with cal_fail and no lock."""
    env = LoopEnv(dut, SEED + 6)
    env.dtc_broken = True
    lock_seen = []

    def watch(e):
        if int(dut.lock.value):
            lock_seen.append(e.now_fs())
        return e.state() == STATE["FAILED"]

    await env.start()
    await env.release_reset()
    await env.write(ADDR_CHANNEL, channel_word(58.7))
    await env.write(ADDR_CONTROL, CONTROL_ENABLE | CONTROL_LMS | LMS_MU)
    await env.run(60000, watch)
    await env.run(20)
    status = await env.status()
    passed = status["cal_fail"] == 1 and status["lock"] == 0 and not lock_seen
    record("calibration_failure", passed,
           f"cal_fail {status['cal_fail']}, lock seen {len(lock_seen)} times, {env.state_trace()}",
           cal_fail_flagged=int(passed))
