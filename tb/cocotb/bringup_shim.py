"""ctypes shim between the C bring-up code and a register block, either LoopEnv's APB in cocotb or a fake."""

import ctypes
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIBRARY = ROOT / "build" / "sw" / "libbringup.so"

ADDR_CONTROL = 0x00
ADDR_CHANNEL = 0x04
ADDR_GAIN_PRESET = 0x18
ADDR_STATUS = 0x20
ADDR_GAIN = 0x24

# error codes of sw/bringup.h
OK = 0
ERROR_BUS = 1
ERROR_CHANNEL_RANGE = 2
ERROR_CHANNEL_REFUSED = 3
ERROR_GAIN_RANGE = 4
ERROR_BUSY = 5
ERROR_SEARCH_FAILED = 6
ERROR_SEARCH_TIMEOUT = 7
ERROR_LOCK_TIMEOUT = 8
ERROR_ARGUMENT = 9
ERROR_NAMES = {OK: "OK", ERROR_BUS: "BUS", ERROR_CHANNEL_RANGE: "CHANNEL_RANGE",
               ERROR_CHANNEL_REFUSED: "CHANNEL_REFUSED", ERROR_GAIN_RANGE: "GAIN_RANGE", ERROR_BUSY: "BUSY",
               ERROR_SEARCH_FAILED: "SEARCH_FAILED", ERROR_SEARCH_TIMEOUT: "SEARCH_TIMEOUT",
               ERROR_LOCK_TIMEOUT: "LOCK_TIMEOUT", ERROR_ARGUMENT: "ARGUMENT"}

READ32 = ctypes.CFUNCTYPE(ctypes.c_uint32, ctypes.c_void_p, ctypes.c_uint32)
WRITE32 = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_uint32, ctypes.c_uint32)
WAIT_US = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_uint32)


class Bus(ctypes.Structure):
    _fields_ = [("context", ctypes.c_void_p), ("read32", READ32), ("write32", WRITE32), ("wait_us", WAIT_US)]


class Device(ctypes.Structure):
    _fields_ = [("bus", Bus), ("control", ctypes.c_uint32), ("poll_interval_us", ctypes.c_uint32),
                ("hold_gain", ctypes.c_int), ("held_gain", ctypes.c_uint32)]


class Status(ctypes.Structure):
    _fields_ = [("lock", ctypes.c_int), ("cal_fail", ctypes.c_int), ("balance_ok", ctypes.c_int),
                ("corr_ok", ctypes.c_int), ("channel_error", ctypes.c_int), ("busy", ctypes.c_int),
                ("state", ctypes.c_uint), ("band", ctypes.c_uint)]

    def as_dict(self):
        return {name: int(getattr(self, name)) for name, _ in self._fields_}


class Config(ctypes.Structure):
    _fields_ = [("two_n", ctypes.c_double), ("lms_enable", ctypes.c_int), ("lms_mu", ctypes.c_uint),
                ("hold_gain", ctypes.c_int), ("gain", ctypes.c_uint32), ("polls", ctypes.c_uint32)]


class ShimError(RuntimeError):
    pass


def load(path=LIBRARY):
    """The compiled library with every function's argument and result types set."""
    path = Path(path)
    if not path.is_file():
        raise ShimError(f"no bring-up library at {path}; build it with make -f sw/Makefile")
    library = ctypes.CDLL(str(path))
    device = ctypes.POINTER(Device)
    status = ctypes.POINTER(Status)
    signatures = {
        "bringup_init": [device, ctypes.POINTER(Bus)],
        "bringup_channel_word": [ctypes.c_double, ctypes.POINTER(ctypes.c_uint32)],
        "bringup_read_status": [device, status],
        "bringup_read_gain": [device, ctypes.POINTER(ctypes.c_uint32)],
        "bringup_reset": [device],
        "bringup_set_lms": [device, ctypes.c_int, ctypes.c_uint],
        "bringup_hold_gain": [device, ctypes.c_uint32],
        "bringup_release_gain": [device],
        "bringup_set_channel": [device, ctypes.c_double],
        "bringup_set_channel_word": [device, ctypes.c_uint32],
        "bringup_enable": [device, ctypes.c_uint32],
        "bringup_wait_search": [device, ctypes.c_uint32, status],
        "bringup_wait_lock": [device, ctypes.c_uint32, status],
        "bringup_power_up": [device, ctypes.POINTER(Config), status],
    }
    for name, arguments in signatures.items():
        function = getattr(library, name)
        function.argtypes = arguments
        function.restype = ctypes.c_int
    library.bringup_error_string.argtypes = [ctypes.c_int]
    library.bringup_error_string.restype = ctypes.c_char_p
    return library


class Bringup:
    """One device of the C code, on a register block given as Python read(address), write(address, data) and
    an optional wait(microseconds).

    An exception in a callback can't cross the C code, so it is kept, the callback returns 0, and the call that
    led to it raises it once the C function has returned.
    """

    def __init__(self, library, read, write, wait=None):
        self.library = library
        self._failures = []
        self._callbacks = (READ32(self._guard(read, 0)), WRITE32(self._guard(write, None)),
                           WAIT_US(self._guard(wait, None)) if wait is not None else WAIT_US())
        self.bus = Bus(None, *self._callbacks)
        self.device = Device()
        self.call("bringup_init", ctypes.byref(self.bus))

    def _guard(self, function, failed_value):
        def guarded(_context, *arguments):
            if self._failures:
                return failed_value
            try:
                return function(*arguments)
            except BaseException as failure:  # noqa: BLE001, handed back to the caller below
                self._failures.append(failure)
                return failed_value
        return guarded

    def call(self, name, *arguments):
        """A function of the library on this device; returns its error code."""
        code = getattr(self.library, name)(ctypes.byref(self.device), *arguments)
        if self._failures:
            failure = self._failures[0]
            self._failures.clear()
            raise ShimError(f"{name}: a register access failed: {failure!r}") from failure
        return code

    def error_string(self, code):
        return self.library.bringup_error_string(code).decode()

    # the functions the benches use

    def power_up(self, two_n, lms_enable=True, lms_mu=3, hold_gain=False, gain=0, polls=1000):
        status = Status()
        config = Config(two_n, int(lms_enable), lms_mu, int(hold_gain), gain, polls)
        code = self.call("bringup_power_up", ctypes.byref(config), ctypes.byref(status))
        return code, status.as_dict()

    def set_channel(self, two_n):
        return self.call("bringup_set_channel", two_n)

    def wait_lock(self, polls):
        status = Status()
        code = self.call("bringup_wait_lock", polls, ctypes.byref(status))
        return code, status.as_dict()

    def wait_search(self, polls):
        status = Status()
        code = self.call("bringup_wait_search", polls, ctypes.byref(status))
        return code, status.as_dict()

    def read_gain(self):
        gain = ctypes.c_uint32()
        code = self.call("bringup_read_gain", ctypes.byref(gain))
        return code, gain.value


class ApbAccess:
    """read, write and wait for Bringup that run LoopEnv's APB transfers in the running simulation.

    They must be called from a thread that cocotb's bridge started. Every access is logged with the simulation
    time at which it completed, in femtoseconds.
    """

    def __init__(self, env):
        from cocotb.task import resume
        from cocotb.triggers import Timer

        async def read(address):
            value = await env.read(address)
            return value, env.now_fs()

        async def write(address, data):
            await env.write(address, data)
            return env.now_fs()

        async def wait(microseconds):
            await Timer(microseconds, unit="us")

        self._read = resume(read)
        self._write = resume(write)
        self._wait = resume(wait)
        self.log = []

    def read(self, address):
        value, time_fs = self._read(address)
        self.log.append((time_fs, "read", address, value))
        return value

    def write(self, address, data):
        time_fs = self._write(address, data)
        self.log.append((time_fs, "write", address, data))

    def wait(self, microseconds):
        self._wait(microseconds)


async def in_thread(function, *arguments, **keywords):
    """Run a blocking call of the C code from a cocotb coroutine."""
    from cocotb.task import bridge
    return await bridge(function)(*arguments, **keywords)
