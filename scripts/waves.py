"""Edge times and averages from waveforms written by ngspice's wrdata."""

import numpy as np


class WaveError(ValueError):
    pass


def read_wrdata(path, names):
    """Columns of a wrdata file as {name: (time, value)}. wrdata writes a time column before every vector."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveError(f"{path}: {error}") from None
    if table.shape[1] != 2 * len(names) or table.shape[0] < 2:
        raise WaveError(f"{path}: {table.shape[1]} columns and {table.shape[0]} rows, expected {2 * len(names)} columns")
    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path}: holds a value that is not finite")
    waves = {}
    for index, name in enumerate(names):
        time, value = table[:, 2 * index], table[:, 2 * index + 1]
        if np.any(np.diff(time) < 0):
            raise WaveError(f"{path}: time of {name} runs backwards")
        waves[name] = (time, value)
    return waves


def crossings(time, value, level, rising=True):
    """Times where the waveform crosses level in one direction, by linear interpolation."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise WaveError("a waveform needs matching time and value arrays of two points or more")
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def level_at(time, value, when):
    """The waveform's value at the given times."""
    return np.interp(when, time, value)


def mean_over(time, value, start, stop):
    """Time average over [start, stop] by the trapezoidal rule on the simulator's own points."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveError(f"the window {start:g} to {stop:g} s is outside the run {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, value)
    return np.trapezoid(values, points) / (stop - start)
