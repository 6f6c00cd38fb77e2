"""The loop's RTL (pll_top) under Verilator, driven through cocotb."""

import importlib
import importlib.util
import os
import pickle
import sys
import traceback
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = "pll_top"
FEMTO = 1e15

CASES_VARIABLE = "PLUMB_MODEL_CASES"
RESULTS_VARIABLE = "PLUMB_MODEL_RESULTS"

# units of the logic's words
GAIN_SCALE = 4                  # dtc_gain in quarter codes per reference period
FINE_SCALE = 2**16              # fine word and loop gains in 2^-16 LSB
FRAC_SCALE = 2**20
RECIP_SCALE = 2**23
SDM_OFFSET_UNITS = 1            # the fine modulator sends -1 to +2 as 0 to 3 units


class LogicError(RuntimeError):
    pass


@dataclass
class Setup:
    """What the register block and sequencer would give pll_top."""
    channel: float
    coarse: int
    fine_word: float                  # bank word on channel, LSB; the preset takes off the modulator's unit
    gain: float                       # codes per reference period
    pedestal: int
    kp_high: float = 9.0              # LSB a decision
    ki_high: float = 1 / 16
    kp_normal: float = 0.25
    ki_normal: float = 1 / 256
    gear_mode: int = 0
    acc_preset: int = 0
    ptr_preset: int = 0
    lms_enable: bool = False
    lms_mu: int = 0

    def channel_words(self):
        integer = int(self.channel)
        fraction = int(round((self.channel - integer) * FRAC_SCALE))
        if fraction == FRAC_SCALE:
            integer, fraction = integer + 1, 0
        recip = int(round(RECIP_SCALE / (integer + fraction / FRAC_SCALE)))
        return integer, fraction, recip

    def exact_channel(self):
        integer, fraction, _ = self.channel_words()
        return integer + fraction / FRAC_SCALE


def ones(value):
    return bin(value).count("1")


def gain_word(gain):
    word = int(round(gain * GAIN_SCALE))
    if not 0 <= word < 2**18:
        raise LogicError(f"DTC gain {gain:.1f} codes a period does not fit the logic's 18-bit word")
    return word


def _write_value(handle, value):
    handle.value = value


class RtlLogic:
    """pll_top behind a cocotb handle. Times are seconds, held as whole femtoseconds of simulator time."""

    def __init__(self, dut):
        from cocotb.triggers import Timer
        self._timer = Timer
        self.dut = dut
        self.now = 0
        missing = [name for name in ("preset_load", "fb_preset_load", "gain_preset", "gain_load", "lms_enable")
                   if not hasattr(dut, name)]
        if missing:
            raise LogicError(f"{TOP} lacks the ports {', '.join(missing)}")
        self._clk_ref = dut.clk_ref
        self._fb = dut.fb
        self._early = dut.early
        self._late = dut.late
        self._freeze = dut.freeze
        self._therm = dut.fine_therm
        self._bin = dut.fine_bin
        self._dither = dut.fine_dither
        self._modulus = dut.modulus
        self._ptr = dut.ptr
        self._code = dut.dtc_code
        self._lock = dut.lock
        self._gain = dut.dtc_gain
        self._fine_word = dut.fine_word
        self._frozen = None

        # The outputs are read several times a cycle. cocotb's value property builds a LogicArray from a
        # string each time, so we go to the simulator object directly when it offers the integer read.
        # Writes go straight to it as well, which is what cocotb itself does with COCOTB_TRUST_INERTIAL_WRITES.
        raw = getattr(self._therm, "_handle", None)
        if hasattr(raw, "get_signal_val_long") and hasattr(raw, "set_signal_val_int"):
            self._read = lambda handle: handle._handle.get_signal_val_long()
            self._write = lambda handle, value: handle._handle.set_signal_val_int(0, value)
        else:
            self._read = lambda handle: int(handle.value)
            self._write = _write_value
        self._decision = None

    # time

    async def wait_until(self, time_s):
        target = int(round(time_s * FEMTO))
        if target > self.now:
            await self._timer(target - self.now, "step")
            self.now = target

    async def step(self):
        await self._timer(1, "step")
        self.now += 1

    @property
    def time(self):
        return self.now / FEMTO

    # edges and inputs

    def clk_ref(self, level):
        self._write(self._clk_ref, level)

    def fb(self, level):
        self._write(self._fb, level)

    def decision(self, early):
        if early != self._decision:
            self._write(self._early, int(early))
            self._write(self._late, int(not early))
            self._decision = early

    def freeze(self, level):
        level = int(level)
        if level != self._frozen:
            self._write(self._freeze, level)
            self._frozen = level

    # outputs

    def bank_word(self):
        read = self._read
        return 16 * ones(read(self._therm)) + read(self._bin) + ones(read(self._dither))

    def divider(self):
        return self._read(self._modulus), self._read(self._ptr)

    def dtc_code(self):
        return self._read(self._code)

    def lock(self):
        return self._read(self._lock)

    def gain(self):
        """G in codes per reference period, as the DTC code is formed from it."""
        return self._read(self._gain) / GAIN_SCALE

    def fine_word(self):
        return self._read(self._fine_word) / FINE_SCALE

    def offsets(self):
        return tuple(getattr(self.dut, f"dtc_offset{k}").value.to_signed() for k in (1, 2, 3))

    # configuration

    def drive(self, name, value):
        getattr(self.dut, name).value = value

    def apply(self, setup, gain=None):
        """Every configuration input; presets take effect on their load strobes."""
        integer, fraction, recip = setup.channel_words()
        self.drive("channel_int", integer)
        self.drive("channel_frac", fraction)
        self.drive("channel_recip", recip)
        self.drive("dtc_pedestal", setup.pedestal)
        self.drive("coarse_code", setup.coarse)
        for name in ("kp_high", "ki_high", "kp_normal", "ki_normal"):
            self.drive(name, int(round(getattr(setup, name) * FINE_SCALE)))
        preset = int(round((setup.fine_word - SDM_OFFSET_UNITS) * FINE_SCALE))
        if not 0 <= preset < 2**25:
            raise LogicError(f"fine word {setup.fine_word:.2f} is outside the bank")
        self.drive("fine_preset", preset)
        self.drive("acc_preset", setup.acc_preset)
        self.drive("ptr_preset", setup.ptr_preset)
        self.drive("gear_mode", setup.gear_mode)
        self.drive("gain_preset", gain_word(setup.gain if gain is None else gain))
        self.drive("lms_mu", setup.lms_mu)
        # no sequencer here, so G never adapts outside the balance
        self.drive("lms_calibrating", 0)

    def force_gain(self, gain):
        """Hold G by loading it on every reference edge; the offsets keep adapting."""
        self.drive("gain_preset", gain_word(gain))
        self.drive("gain_load", 1)

    def lms(self, enable):
        self.drive("lms_enable", int(enable))

    async def reset(self, setup, gain=None):
        """Reset, then load every preset, for a start in lock from the setup's state."""
        self.clk_ref(0)
        self.fb(0)
        self._write(self._early, 0)
        self._write(self._late, 0)
        self._decision = None
        self._frozen = None
        self.freeze(0)
        for name in ("gain_load", "lms_enable", "preset_load", "fb_preset_load"):
            self.drive(name, 0)
        self.apply(setup, gain)

        # rstn is pulsed from high, because the simulator starts it at 0 and the reset acts on its edge
        self.drive("rstn", 1)
        await self.step()
        self.drive("rstn", 0)
        await self.step()
        self.drive("rstn", 1)
        await self.step()

        # Two falling edges of clk_ref: the first loads the fine word and G, the second registers G / (I + F).
        # The fb edge then takes the presets as the edge it stands for, and its falling edge passes the code on.
        self.drive("preset_load", 1)
        self.drive("gain_load", 1)
        for _ in range(2):
            self.clk_ref(1)
            await self.step()
            self.clk_ref(0)
            await self.step()
        self.drive("preset_load", 0)
        self.drive("gain_load", 0)
        self.drive("fb_preset_load", 1)
        self.fb(1)
        await self.step()
        self.drive("fb_preset_load", 0)
        self.fb(0)
        await self.step()
        self.drive("lms_enable", int(setup.lms_enable))


# build and run

def sources():
    found = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(path.stem == TOP for path in found):
        raise LogicError(f"no {TOP}.sv in {ROOT / 'rtl'}")
    return found


def build(folder):
    """Compile pll_top with Verilator into folder/verilator, once per run folder."""
    import cocotb_tools.runner
    from cocotb_tools.runner import get_runner

    # cocotb compiles Verilator's C++ with up to four make jobs, and CI counts every process against its cores
    cocotb_tools.runner.MAX_PARALLEL_BUILD_JOBS = 1
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    runner = get_runner("verilator")
    log = folder / "verilator_build.log"
    try:
        runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=folder / "verilator", timescale=("1fs", "1fs"),
                     build_args=["-Wno-fatal", "--x-assign", "0", "--x-initial", "0"], log_file=log)
    except (SystemExit, Exception) as failure:
        raise LogicError(f"Verilator build failed ({failure}); see {log}") from None
    return runner


def _case_folders(cases):
    """Folders the simulator must search to import each case's module as the caller found it."""
    folders = []
    for module, _, _ in cases:
        spec = importlib.util.find_spec(module)
        if spec is None or spec.origin is None:
            raise LogicError(f"no module {module} for a case")
        folder = str(Path(spec.origin).parents[module.count(".")])
        if folder not in folders:
            folders.append(folder)
    return folders


def simulate(folder, cases, runner=None):
    """Run each case, given as (module, coroutine name, keyword arguments), in one simulator process.

    Every coroutine is awaited as function(logic, **arguments) and its return value comes back in a list.
    A case that raises fails the whole call.
    """
    folder = Path(folder).resolve()
    runner = runner or build(folder)
    case_file = folder / "cases.pickle"
    result_file = folder / "results.pickle"
    case_file.write_bytes(pickle.dumps(list(cases)))
    if result_file.exists():
        result_file.unlink()
    path = os.pathsep.join([str(ROOT), *_case_folders(cases), os.environ.get("PYTHONPATH", "")])
    log = folder / "cocotb.log"
    try:
        runner.test(test_module="model.logic", testcase="run_cases", hdl_toplevel=TOP, build_dir=folder / "verilator",
                    test_dir=folder, timescale=("1fs", "1fs"), seed=1, log_file=log,
                    extra_env={CASES_VARIABLE: str(case_file), RESULTS_VARIABLE: str(result_file), "PYTHONPATH": path,
                               "COCOTB_TRUST_INERTIAL_WRITES": "1"})
    except (SystemExit, Exception) as failure:
        raise LogicError(f"cocotb run failed ({failure}); see {log}") from None
    if not result_file.exists():
        raise LogicError(f"the simulator wrote no results; see {log}")
    outcome = pickle.loads(result_file.read_bytes())
    if outcome["error"]:
        raise LogicError(f"case {outcome['failed']} failed in the simulator:\n{outcome['error']}")
    if len(outcome["results"]) != len(cases):
        raise LogicError(f"{len(outcome['results'])} results for {len(cases)} cases; see {log}")
    return outcome["results"]


try:
    import cocotb
except ImportError:            # pragma: no cover, only the simulator side needs it
    cocotb = None

if cocotb is not None and os.environ.get(CASES_VARIABLE):

    @cocotb.test()
    async def run_cases(dut):
        cases = pickle.loads(Path(os.environ[CASES_VARIABLE]).read_bytes())
        result_file = Path(os.environ[RESULTS_VARIABLE])
        logic = RtlLogic(dut)
        outcome = {"results": [], "error": "", "failed": None}
        for index, (module, name, arguments) in enumerate(cases):
            try:
                function = getattr(importlib.import_module(module), name)
                outcome["results"].append(await function(logic, **arguments))
            except Exception:
                outcome["error"] = traceback.format_exc()
                outcome["failed"] = f"{index} ({module}.{name})"
                break
        result_file.write_bytes(pickle.dumps(outcome))
        if outcome["error"]:
            print(outcome["error"], file=sys.stderr)
            raise LogicError(f"case {outcome['failed']} failed")
