#!/usr/bin/env python3
"""Lock time from the lock flag's waveform: the last rising edge, if the flag then holds long enough."""

import re
import sys

import numpy as np


class LockError(ValueError):
    pass


EVENT_LINE = re.compile(r"^\s*([-+0-9.eE]+)\s+([01UX])[srzu]?\s*$")


def read_columns(path):
    """(time, value) from a file of two numeric columns, such as ngspice's wrdata of one vector."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise LockError(f"{path}: {error}") from None
    if table.shape[1] != 2 or table.shape[0] < 2:
        raise LockError(f"{path}: expected two columns and two rows or more, got shape {table.shape}")
    return check(table[:, 0], table[:, 1], path)


def read_eprint(path):
    """(time, value) from ngspice's eprint of one digital node.

    Each event becomes a vertical step (two points at its time), so interpolation gives edges at the
    event times exactly. An unknown state fails, because lock must never be read from it.
    """
    try:
        text = open(path).read()
    except OSError as error:
        raise LockError(f"{path}: {error}") from None
    times, values = [], []
    for line in text.splitlines():
        match = EVENT_LINE.match(line)
        if not match:
            continue
        if match.group(2) in "UX":
            raise LockError(f"{path}: unknown state at {match.group(1)} s")
        time, value = float(match.group(1)), float(match.group(2))
        if times:
            times.append(time)
            values.append(values[-1])
        times.append(time)
        values.append(value)
    if not times:
        raise LockError(f"{path}: no events of a digital node")
    return check(np.array(times), np.array(values), path)


def check(time, value, source):
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise LockError(f"{source}: holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise LockError(f"{source}: time runs backwards")
    return time, value


def lock_time(time, value, end_time, hold_time, threshold=0.5):
    """Time of the last rising edge of the flag.

    Fails when the flag never rises, is low at end_time, or was asserted less than hold_time before it.
    The waveform holds its last value up to end_time.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if len(time) == 0 or len(time) != len(value):
        raise LockError("empty or unequal waveform")
    if end_time < time[-1]:
        raise LockError(f"run ends at {end_time:g} s, before the waveform's last point at {time[-1]:g} s")
    high = value > threshold
    if not high[-1]:
        raise LockError(f"lock flag is low at the end of the run ({end_time:g} s)")
    rises = np.nonzero(~high[:-1] & high[1:])[0]
    if len(rises) == 0:
        raise LockError("lock flag never rises")

    # interpolate the last rise at the threshold
    index = rises[-1]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    edge = t0 if t1 == t0 else t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)

    if end_time - edge < hold_time:
        raise LockError(f"lock at {edge * 1e6:.3f} us holds only {(end_time - edge) * 1e6:.3f} us to the end, "
                        f"{hold_time * 1e6:.3f} us needed")
    return edge


def main(argv):
    if len(argv) != 4:
        print("usage: lock_time.py EPRINT_FILE END_S HOLD_S")
        return 2
    try:
        time, value = read_eprint(argv[1])
        edge = lock_time(time, value, float(argv[2]), float(argv[3]))
    except LockError as error:
        print(f"lock_time: {error}")
        return 1
    print(f"lock_us = {edge * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
