"""Edge-by-edge loop: DCO phase integrator, sub-integer divider, DTC and detector around the RTL."""

import math
import random
from dataclasses import dataclass

import numpy as np

from model.analog import (DcoPhase, detector_level, divider_count, dco_frequency, dtc_output, feedback_time,
                          selector_fall, tail_hz)
from model.logic import Setup

INFINITY = math.inf


@dataclass
class Record:
    """One entry a reference cycle. Errors are the delayed feedback edge against the detector's zero."""
    ref_time: np.ndarray
    error: np.ndarray
    fb_time: np.ndarray
    early: np.ndarray
    modulus: np.ndarray
    ptr: np.ndarray
    dtc_code: np.ndarray
    bank_word: np.ndarray
    fine_word: np.ndarray
    lock: np.ndarray
    gain: np.ndarray
    dco_phase: np.ndarray             # DCO excess phase at the ideal reference instant, s at the channel's frequency
    channel: float

    def __len__(self):
        return len(self.ref_time)


class Loop:
    """The loop in time order. Every edge the logic sees is placed at its own time, in femtoseconds."""

    def __init__(self, params, logic, seed=1):
        self.params = params
        self.logic = logic
        self.random = random.Random(seed)
        self.phase_errors = params.phase_errors()
        self.delays = params.dtc_delays
        self.period = params.ref_period

        # noise sequences, one sample a cycle, seconds
        self.dco_noise = None
        self.ref_noise = None
        self.dtc_noise = None
        self.frequency_offset = 0.0
        self.drift_hz_per_s = 0.0

    # DCO

    def _frequency(self, word, start, stop):
        """DCO frequency over [start, stop), with the tail's start-up taken at the middle of the span."""
        value = dco_frequency(self.params, word, self.coarse, self.frequency_offset)
        middle = 0.5 * (start + stop)
        if self.enable_time is not None:
            value += tail_hz(self.params, middle - self.enable_time)
        return value + self.drift_hz_per_s * (middle - self.drift_start)

    def _schedule_fb(self):
        """Time of the next feedback edge from the count in force and the phase so far."""
        if self.count is None:
            self.fb_rise = INFINITY
            return
        ideal = self.dco.time_of(self.count)
        self.ideal_edge = ideal
        noise = self.dco_noise[self.edges] if self.dco_noise is not None and self.edges < len(self.dco_noise) else 0.0
        self.fb_rise = feedback_time(self.params, self.phase_errors, ideal, self.pointer_next) + noise

    # start

    async def start(self, setup, start_error=0.0, since_enable=None, frequency=None):
        """Reset the logic into the setup's state and place the first delayed edge start_error after its zero."""
        logic = self.logic
        self.channel = setup.exact_channel()
        self.coarse = setup.coarse
        await logic.reset(setup)
        now = logic.time

        self.ref_start = now + 2e-9
        self.cycle = 0
        self.edges = 0
        self.counted = 0.0
        self.enable_time = None if since_enable is None else self.ref_start - since_enable
        self.drift_start = self.ref_start
        if frequency is not None:
            self.frequency_offset = frequency - self.params.frequency(setup.fine_word, setup.coarse)

        # words for count 1 and the code of its edge
        modulus, pointer = logic.divider()
        self.pointer = setup.ptr_preset
        self.pointer_next = pointer
        self.count = divider_count(modulus, pointer, self.pointer)
        self.code = logic.dtc_code()
        self.word = logic.bank_word()
        self.dco = DcoPhase(time=now, frequency=self._frequency(self.word, now, self.ref_start + self.period / 2))

        # the first edge placed from the detector's zero backwards
        delayed = self.ref_start + self.params.detector_offset + start_error
        fb_rise = delayed - self.delays[self.code]
        ideal = fb_rise - self.params.divider_delay - self.phase_errors[self.pointer_next]
        if ideal <= now:
            raise ValueError(f"start error {start_error * 1e12:.1f} ps puts the first edge before the reset")
        self.dco.phase = self.count - 2.0 * self.dco.frequency * (ideal - now)
        self._schedule_fb()

        self.fb_fall = INFINITY
        self.ref_rise = self.ref_start
        self.ref_fall = INFINITY
        self.stale_divider = False
        self.stale_code = False
        self.delayed_rises = [-INFINITY, -INFINITY]
        self.delayed_falls = [-INFINITY, -INFINITY]
        self.early = False
        self.freeze_until = 0

        self.rows = {name: [] for name in ("ref_time", "early", "modulus", "ptr", "dtc_code", "bank_word",
                                           "fine_word", "lock", "gain", "dco_phase")}
        self.delayed_edges = []
        self.last_modulus = modulus
        self.pending_loads = {}

    # reference cycles

    async def cycles(self, count, freeze=0):
        """Run count reference cycles, the first freeze of them with the loop filter frozen."""
        self.freeze_until = self.cycle + freeze
        stop = self.cycle + count
        while self.cycle < stop:
            await self._next_event()

    async def _next_event(self):
        logic = self.logic
        when = min(self.ref_rise, self.ref_fall, self.fb_rise, self.fb_fall)
        if when == INFINITY:
            raise RuntimeError("no edge is pending, the divider has stopped")
        await logic.wait_until(when)

        # words that the last fb edges registered
        if self.stale_divider:
            if self.pending_loads:
                self._release("rise")
            modulus, pointer = logic.divider()
            self.count = divider_count(modulus, pointer, self.pointer)
            self.pointer_next = pointer
            self.last_modulus = modulus
            self.stale_divider = False
            self._schedule_fb()
            when = min(self.ref_rise, self.ref_fall, self.fb_rise, self.fb_fall)
            if self.fb_rise < logic.time:
                raise RuntimeError(f"feedback edge at {self.fb_rise * 1e9:.4f} ns was due before its count was read")
        if self.stale_code:
            self.code = logic.dtc_code()
            self.stale_code = False

        if when == self.fb_rise:
            self._feedback_rise()
        elif when == self.fb_fall:
            logic.fb(0)
            self.fb_fall = INFINITY
            self.stale_code = True
        elif when == self.ref_rise:
            self._reference_rise()
        else:
            await self._reference_fall()

    def _feedback_rise(self):
        logic = self.logic
        time = self.fb_rise
        logic.fb(1)
        noise = self.dtc_noise[self.edges] if self.dtc_noise is not None and self.edges < len(self.dtc_noise) else 0.0
        delayed = dtc_output(self.params, time, self.code) + noise
        fall = selector_fall(time, self.count, self.dco.frequency)
        self.delayed_rises = [self.delayed_rises[1], delayed]
        self.delayed_falls = [self.delayed_falls[1], dtc_output(self.params, fall, 0)]
        self.delayed_edges.append((time, delayed))

        # count done: phase since the ideal edge carries on
        self.dco.advance(self.ideal_edge)
        self.dco.phase -= self.count
        self.counted += self.count
        self.pointer = self.pointer_next
        self.count = None
        self.edges += 1
        self.fb_rise = INFINITY
        self.fb_fall = fall
        self.stale_divider = True

    def _level(self, sample):
        """Detector input level at sample, with a random decision inside the metastable window."""
        return detector_level(self.delayed_rises, self.delayed_falls, sample, self.params.detector_window,
                              self.random)

    def _reference_rise(self):
        logic = self.logic
        time = self.ref_rise
        logic.clk_ref(1)
        self.early = self._level(time + self.params.detector_offset)
        logic.decision(self.early)
        logic.freeze(self.cycle < self.freeze_until)

        # The output's phase is read at the ideal reference instant. Read at the noisy edge, it would hold the
        # reference noise and give the loop's tracking error in place of what the output carries.
        dco = self.dco
        ideal = self.ref_start + self.cycle * self.period
        excess = self.counted + dco.phase + 2.0 * dco.frequency * (ideal - dco.time) - self.channel * self.cycle
        # DCO noise delays the feedback edges, so it is a lagging phase here, that of the edge just taken
        taken = self.edges - 1
        if self.dco_noise is not None and 0 <= taken < len(self.dco_noise):
            excess -= self.dco_noise[taken] * self.channel / self.period
        self.rows["ref_time"].append(time)
        self.rows["early"].append(self.early)
        self.rows["dco_phase"].append(excess)
        self.rows["modulus"].append(self.last_modulus)
        self.rows["ptr"].append(self.pointer)
        self.rows["dtc_code"].append(self.code)

        self.ref_rise = INFINITY
        self.ref_fall = time + self.period / 2

    async def _reference_fall(self):
        logic = self.logic
        time = self.ref_fall
        logic.clk_ref(0)
        await logic.step()
        if self.pending_loads:
            self._release("fall")
        word = logic.bank_word()

        # new tuning from this edge on
        following = self.ref_start + (self.cycle + 1.5) * self.period
        self.dco.advance(time)
        self.word = word
        self.dco.frequency = self._frequency(word, time, following)
        if self.count is not None and self.ideal_edge > time:
            self._schedule_fb()

        self.rows["bank_word"].append(word)
        self.rows["fine_word"].append(logic.fine_word())
        self.rows["lock"].append(logic.lock())
        self.rows["gain"].append(logic.gain())

        self.cycle += 1
        self.ref_fall = INFINITY
        noise = self.ref_noise[self.cycle] if self.ref_noise is not None and self.cycle < len(self.ref_noise) else 0.0
        self.ref_rise = self.ref_start + self.cycle * self.period + noise

    # channel write

    async def write_channel(self, setup, gain=None):
        """A new channel with its band and fine word, as band search would leave them, G held unless given.

        The fine word loads on the next falling edge of clk_ref and the accumulator on the next fb edge, which
        is taken as an edge of its own phase with a zero residue. The DCO and the divider keep running.
        """
        while self.count is None:
            await self._next_event()
        logic = self.logic
        setup.ptr_preset = self.pointer_next
        setup.acc_preset = 0
        logic.apply(setup, logic.gain() if gain is None else gain)
        logic.lms(setup.lms_enable)
        self.pending_loads = {"preset_load": "fall", "fb_preset_load": "rise"}
        if gain is not None:
            self.pending_loads["gain_load"] = "fall"
        for name in self.pending_loads:
            logic.drive(name, 1)

        self.dco.advance(logic.time)
        self.coarse = setup.coarse
        stop = self.ref_fall if self.ref_fall < INFINITY else logic.time + self.period / 2
        self.dco.frequency = self._frequency(self.word, logic.time, stop)
        self._schedule_fb()
        # the excess phase carries on across the write
        channel = setup.exact_channel()
        self.counted += (channel - self.channel) * self.cycle
        self.channel = channel

    def _release(self, edge):
        for name in [name for name, when in self.pending_loads.items() if when == edge]:
            self.logic.drive(name, 0)
            del self.pending_loads[name]

    # result

    def record(self, first=0):
        # a cycle is complete once its falling reference edge has been taken
        count = len(self.rows["bank_word"])
        rows = {name: np.asarray(values[first:count]) for name, values in self.rows.items()}
        delayed = np.array([edge for _, edge in self.delayed_edges]) if self.delayed_edges else np.array([INFINITY])
        fb = np.array([edge for edge, _ in self.delayed_edges]) if self.delayed_edges else np.array([INFINITY])
        nearest = _nearest(delayed, rows["ref_time"])
        error = delayed[nearest] - rows["ref_time"] - self.params.detector_offset
        half_period = self.period / self.channel
        return Record(ref_time=rows["ref_time"], error=error, fb_time=fb[nearest], early=rows["early"].astype(bool),
                      modulus=rows["modulus"], ptr=rows["ptr"], dtc_code=rows["dtc_code"], bank_word=rows["bank_word"],
                      fine_word=rows["fine_word"], lock=rows["lock"], gain=rows["gain"],
                      dco_phase=rows["dco_phase"] * half_period, channel=self.channel)


def _nearest(edges, times):
    index = np.clip(np.searchsorted(edges, times), 1, len(edges) - 1) if len(edges) > 1 else np.zeros(len(times), int)
    if len(edges) > 1:
        before = np.abs(times - edges[index - 1]) < np.abs(edges[index] - times)
        index = index - before
    return index


async def run(params, logic, cycles, channel, setup=None, start_error=0.0, freeze=0, seed=1, dco_noise=None,
              ref_noise=None, dtc_noise=None, since_enable=None, frequency=None):
    """Start the loop in lock on channel (2N) and run cycles reference cycles; returns their Record."""
    loop = Loop(params, logic, seed)
    loop.dco_noise, loop.ref_noise, loop.dtc_noise = dco_noise, ref_noise, dtc_noise
    await loop.start(setup or setup_for(params, channel), start_error, since_enable, frequency)
    await loop.cycles(cycles, freeze)
    return loop.record()


def setup_for(params, channel, gain=None, **changes):
    """Setup of a start in lock: band and fine word from the fitted curve, G ideal unless given."""
    target = channel / 2 / params.ref_period
    coarse = params.coarse_for(target)
    word = params.word_for(target, coarse)
    values = dict(channel=channel, coarse=coarse, fine_word=word,
                  gain=params.ideal_gain(channel) if gain is None else gain, pedestal=params.pedestal_code())
    values.update(changes)
    return Setup(**values)


async def run_case(logic, params, cycles, channel, gain=None, changes=None, **options):
    """run() as a simulator case: the setup from setup_for with gain and changes, the rest as run's options."""
    setup = setup_for(params, channel, gain, **(changes or {}))
    return await run(params, logic, cycles, channel, setup=setup, **options)
