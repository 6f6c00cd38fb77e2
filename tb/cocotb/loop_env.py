"""pll_digital in the model's edge-by-edge loop, with the window counter and APB access the product adds."""

import math
import random

from model.analog import (DcoPhase, detector_level, divider_count, dco_frequency, dtc_output, feedback_time,
                          selector_fall, tail_hz)
from model.params import LoopParams

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Edge, First, Timer
from cocotb.utils import get_sim_time

REF_PERIOD_FS = 10_000_000
PCLK_PERIOD_FS = 7_500_000
FS = 1e-15

ADDR_CONTROL = 0x00
ADDR_CHANNEL = 0x04
ADDR_GAIN_PRESET = 0x18
ADDR_STATUS = 0x20
ADDR_GAIN = 0x24

STATE_NAMES = ["OFF", "BIAS", "DCO", "RESTART", "BAND", "FREQ", "PHASE", "NORMAL", "LOCKED", "FAILED"]


def channel_word(two_n):
    """Register word of a channel 2N, I in bits 25:20 and F in units of 2^-20 below."""
    whole = int(math.floor(two_n))
    fraction = int(round((two_n - whole) * (1 << 20)))
    if fraction == 1 << 20:
        whole, fraction = whole + 1, 0
    return (whole << 20) | fraction


def popcount(value):
    return bin(value).count("1")


class LoopEnv:
    """The analog side of the loop as the logic sees it, with time kept in femtoseconds."""

    def __init__(self, dut, seed, params=None):
        self.dut = dut
        self.random = random.Random(seed)
        self.params = params or LoopParams.nominal()
        self.phase_errors = self.params.phase_errors()
        self.forced_hz = None
        self.dtc_broken = False
        self.enable_fs = None
        self.enabled_fs = 0

        # DCO, divider and the detector's last two pulses, times in seconds
        self.dco = DcoPhase(phase=self.random.random() * 4.0)
        self.divider_running = False
        self.next_edge = None
        self.next_ideal_fs = None
        self.next_rise_fs = None
        self.fall_fs = None
        self.pointer = 0
        self.delayed_rises = [-math.inf, -math.inf]
        self.delayed_falls = [-math.inf, -math.inf]
        self.window_open = None
        self.counts = []

        # records
        self.states = []
        self.divider_cycles = []
        self.decisions = 0

    # clocks, reset and APB

    async def start(self):
        dut = self.dut
        dut.rstn.value = 0
        dut.presetn.value = 0
        dut.fb.value = 0
        dut.early.value = 0
        dut.late.value = 1
        dut.window_count.value = 0
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        Clock(dut.clk_ref, REF_PERIOD_FS, unit="fs").start(start_high=True)
        Clock(dut.pclk, PCLK_PERIOD_FS, unit="fs").start(start_high=False)
        await Timer(20 * REF_PERIOD_FS + 1_000_000, unit="fs")

        # the analog side runs on its own, so register accesses never stall an edge
        cocotb.start_soon(self._forever())

    async def release_reset(self):
        self.dut.rstn.value = 1
        self.dut.presetn.value = 1
        await Timer(4 * REF_PERIOD_FS, unit="fs")

    async def _pclk_rise(self):
        now = self.now_fs()
        wait = PCLK_PERIOD_FS - (now % PCLK_PERIOD_FS)
        await Timer(wait + 100_000, unit="fs")

    async def write(self, address, data):
        dut = self.dut
        await self._pclk_rise()
        dut.psel.value = 1
        dut.pwrite.value = 1
        dut.paddr.value = address
        dut.pwdata.value = data
        await self._pclk_rise()
        dut.penable.value = 1
        await self._pclk_rise()
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0

    async def read(self, address):
        dut = self.dut
        await self._pclk_rise()
        dut.psel.value = 1
        dut.pwrite.value = 0
        dut.paddr.value = address
        await self._pclk_rise()
        dut.penable.value = 1
        await Timer(1_000, unit="fs")
        value = int(dut.prdata.value)
        await self._pclk_rise()
        dut.psel.value = 0
        dut.penable.value = 0
        return value

    async def status(self):
        value = await self.read(ADDR_STATUS)
        return {
            "lock": value & 1,
            "cal_fail": (value >> 1) & 1,
            "balance_ok": (value >> 2) & 1,
            "corr_ok": (value >> 3) & 1,
            "channel_error": (value >> 4) & 1,
            "busy": (value >> 5) & 1,
            "state": (value >> 8) & 0xF,
            "band": (value >> 16) & 0x3F,
        }

    # DCO

    def now_fs(self):
        return int(get_sim_time(unit="fs"))

    def state(self):
        return int(self.dut.u_sequencer.state.value)

    def state_trace(self):
        return " ".join(f"{STATE_NAMES[state]}@{time_us:.1f}" for time_us, state in self.states)

    def fine_units(self):
        dut = self.dut
        return 16 * popcount(int(dut.fine_therm.value)) + int(dut.fine_bin.value) + popcount(int(dut.fine_dither.value))

    def target_hz(self, two_n):
        return two_n * 50e6

    def frequency(self, coarse, word):
        """Fitted tuning curve, the bank word in LSB."""
        return dco_frequency(self.params, word, coarse)

    @property
    def half_periods(self):
        return self.dco.phase

    @half_periods.setter
    def half_periods(self, value):
        self.dco.phase = value

    def code_frequency(self):
        """DCO frequency from the codes, with the tail's start-up counted from the DCO enable."""
        now = self.now_fs()
        if not int(self.dut.dco_en.value):
            self.enable_fs = None
            return 0.0
        if self.enable_fs is None:
            self.enable_fs = now
        if self.forced_hz is not None:
            return self.forced_hz
        # the modulator's -1 to +2 goes out as 0 to 3 dither units
        value = self.frequency(int(self.dut.coarse.value), self.fine_units() - 1)
        return value + tail_hz(self.params, (now - self.enable_fs) * FS)

    def advance(self, time_fs):
        self.dco.advance(time_fs * FS)

    # window counter: rising edges of phase 0, one every four half periods, wrapping at 2048

    def window_edge(self, time_fs):
        window_en = int(self.dut.window_en.value)
        if window_en and self.window_open is None:
            self.advance(time_fs)
            self.window_open = self.half_periods
        elif not window_en and self.window_open is not None:
            self.advance(time_fs)
            count = int(math.floor(self.half_periods / 4.0) - math.floor(self.window_open / 4.0))
            self.counts.append(count)
            self.dut.window_count.value = count % 2048
            self.window_open = None

    # run until a condition or a number of reference cycles

    async def run(self, cycles, stop=None, every=1):
        """Wait up to `cycles` reference cycles; `stop(env)` is tested every `every` cycles and ends the wait."""
        for _ in range(0, cycles, every):
            state = self.state()
            if not self.states or self.states[-1][1] != state:
                self.states.append((self.now_fs() * 1e-9, state))
            if stop is not None and stop(self):
                return True
            await Timer(every * REF_PERIOD_FS, unit="fs")
        return stop is not None and stop(self)

    async def _forever(self):
        while True:
            if int(self.dut.div_rstn.value) or self.divider_running:
                await self._event()
            else:
                await self._search_wait()

    async def _search_wait(self):
        """Divider stopped: wake on window and divider edges, and every 8 cycles to follow the tail's start-up."""
        dut = self.dut
        dut.fb.value = 0
        dut.early.value = 0
        dut.late.value = 1
        await First(Edge(dut.window_en), Edge(dut.div_rstn), Timer(8 * REF_PERIOD_FS, unit="fs"))
        now = self.now_fs()
        self.advance(now)
        self.window_edge(now)
        self.dco.frequency = self.code_frequency()

    async def _event(self):
        """Next of: codes after the falling edge of clk_ref, the decision after its rising edge, and fb's edges."""
        dut = self.dut
        now = self.now_fs()
        half = REF_PERIOD_FS // 2
        sample_fs = ((now - half - 1_000) // REF_PERIOD_FS + 1) * REF_PERIOD_FS + half + 1_000
        decide_fs = ((now - 1_000) // REF_PERIOD_FS + 1) * REF_PERIOD_FS + 1_000
        events = [(sample_fs, "sample"), (decide_fs, "decide")]
        if self.divider_running and self.next_rise_fs is not None:
            events.append((max(self.next_rise_fs, now + 1), "rise"))
        if self.fall_fs is not None:
            events.append((max(self.fall_fs, now + 1), "fall"))
        when, kind = min(events)
        await Timer(when - now, unit="fs")
        now = self.now_fs()
        self.advance(now)

        if kind == "sample":
            self.dco.frequency = self.code_frequency()
            self.window_edge(now)
            if not int(dut.div_rstn.value):
                self._stop_divider()
            else:
                if not self.divider_running:
                    self._start_divider()
                self._schedule_fb(now)
        elif kind == "decide":
            self._decide(now - 1_000)
        elif kind == "rise":
            await self._fb_rise()
        else:
            dut.fb.value = 0
            self.fall_fs = None

    def _start_divider(self):
        """The counter starts on the next rising edge of phase 0, with the pointer at 0."""
        self.divider_running = True
        start = math.floor(self.half_periods / 4.0) * 4.0 + 4.0
        pointer = int(self.dut.ptr.value)
        self.next_edge = start + divider_count(int(self.dut.modulus.value), pointer, 0)
        self.next_ideal_fs = None
        self.pointer = pointer

    def _stop_divider(self):
        self.divider_running = False
        self.next_ideal_fs = None
        self.next_rise_fs = None
        self.fall_fs = None
        self.delayed_rises = [-math.inf, -math.inf]
        self.delayed_falls = [-math.inf, -math.inf]
        self.dut.fb.value = 0

    def _schedule_fb(self, now):
        """Place the pending fb edge from the phase so far, unless its phase edge has already passed."""
        if self.next_ideal_fs is not None and self.next_ideal_fs <= now:
            return
        ideal = self.dco.time_of(self.next_edge)
        if ideal is None:
            self.next_ideal_fs = self.next_rise_fs = None
            return
        self.next_ideal_fs = int(round(ideal / FS))
        self.next_rise_fs = int(round(feedback_time(self.params, self.phase_errors, ideal, self.pointer) / FS))

    async def _fb_rise(self):
        dut = self.dut
        rise_fs = self.now_fs()
        rise = rise_fs * FS
        code = 0 if self.dtc_broken else int(dut.dtc_code.value)
        delayed = dtc_output(self.params, rise, code)
        dut.fb.value = 1
        await Timer(1_000, unit="fs")
        self.advance(self.now_fs())

        # the count that ends at the next edge, as the counter and selector take it
        pointer = int(dut.ptr.value)
        step = divider_count(int(dut.modulus.value), pointer, self.pointer)
        self.divider_cycles.append(step)
        self.pointer = pointer
        self.next_edge += step
        self.next_ideal_fs = None
        self._schedule_fb(self.now_fs())

        frequency = self.dco.frequency
        fall = selector_fall(rise, step, frequency) if frequency > 0.0 else rise + 0.5 * REF_PERIOD_FS * FS
        self.fall_fs = int(round(fall / FS))
        self.delayed_rises = [self.delayed_rises[1], delayed]
        self.delayed_falls = [self.delayed_falls[1], dtc_output(self.params, fall, 0)]

    def _decide(self, ref_edge_fs):
        """The detector samples the delayed feedback at the reference edge plus its offset."""
        sample = ref_edge_fs * FS + self.params.detector_offset
        early = detector_level(self.delayed_rises, self.delayed_falls, sample, self.params.detector_window,
                               self.random)
        self.dut.early.value = int(early)
        self.dut.late.value = int(not early)
        self.decisions += 1
