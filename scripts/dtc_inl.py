#!/usr/bin/env python3
"""DTC linearity from the delay tables that benches/dtc.sp writes (code, delay_ps, skew_ps), in code order and in random order."""
import os
import sys

import numpy as np

PEDESTAL_PS = 10.0
SPAN_PS = 174.0
BITS = 10
WEIGHT_TOLERANCE = 0.25


class TableError(Exception):
    pass


def load(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0][:2] != ["code", "delay_ps"]:
        raise TableError(f"{path} has no 'code delay_ps' header")
    try:
        rows = np.array([[float(word) for word in line[:2]] for line in lines[1:]])
    except ValueError:
        raise TableError(f"{path} holds a value that is not a number") from None
    if rows.ndim != 2 or len(rows) < 3 or not np.all(np.isfinite(rows)):
        raise TableError(f"{path} holds too few rows or a value that is not finite")
    codes = rows[:, 0]
    if np.any(codes != np.round(codes)) or codes.min() < 0 or codes.max() > 2 ** BITS - 1:
        raise TableError(f"{path} holds a code outside 0 to {2 ** BITS - 1}")
    return codes.astype(int), rows[:, 1]


def analyse(codes, delays, full_scale=True):
    """The rows' figures of one sweep. A mismatch sample's sweep stops short of full scale, so it has no range_ps."""
    order = np.argsort(codes)
    codes, delays = codes[order], delays[order]
    if len(np.unique(codes)) != len(codes):
        raise TableError("a code appears twice")
    table = dict(zip(codes.tolist(), delays.tolist()))
    needed = [0] + [2 ** bit for bit in range(BITS)] + ([2 ** BITS - 1] if full_scale else [])
    if missing := [code for code in needed if code not in table]:
        raise TableError(f"codes {missing} were not measured")

    delay0 = table[0]
    above = np.nonzero(delays - delay0 >= PEDESTAL_PS)[0]
    if len(above) == 0:
        raise TableError(f"the delay never rises {PEDESTAL_PS:g} ps above code 0")
    first = above[0]
    beyond = np.nonzero(delays - delays[first] >= SPAN_PS)[0]
    if len(beyond) == 0 and not full_scale:
        raise TableError(f"the sweep ends at code {codes[-1]} before the delay rises {SPAN_PS:g} ps above the pedestal")
    if len(beyond) == 0:
        raise TableError(f"the range above the pedestal is under {SPAN_PS:g} ps")
    last = beyond[0]

    # endpoint line over the window
    window_codes, window_delays = codes[first:last + 1], delays[first:last + 1]
    lsb = (delays[last] - delays[first]) / (codes[last] - codes[first])
    chord = delays[first] + lsb * (window_codes - codes[first])
    residual = window_delays - chord
    inl = float(np.max(np.abs(residual)))

    # bow: sagitta of a quadratic fitted to the residual
    centre = 0.5 * (codes[first] + codes[last])
    fit = np.polyfit(window_codes - centre, residual, 2)
    half = 0.5 * (codes[last] - codes[first])
    bow = float(np.polyval(fit, 0.0) - 0.5 * (np.polyval(fit, -half) + np.polyval(fit, half)))

    # code that reaches 174 ps above the pedestal code
    previous = last - 1
    target = delays[first] + SPAN_PS
    fraction = (target - delays[previous]) / (delays[last] - delays[previous])
    code_span = codes[previous] + fraction * (codes[last] - codes[previous])

    good_bits = 0
    for bit in range(BITS):
        step = table[2 ** bit] - delay0
        nominal = lsb * 2 ** bit
        if step > 0 and abs(step / nominal - 1) <= WEIGHT_TOLERANCE:
            good_bits += 1

    figures = {
        "inl_ps": inl,
        "range_ps": table[2 ** BITS - 1] - delay0 if full_scale else None,
        "bits": good_bits,
        "lsb_ps": lsb,
        "bow_ps": bow,
        "delay0_ps": delay0,
        "pedestal_code": int(codes[first]),
        "code_174": float(code_span),
    }
    return {name: value for name, value in figures.items() if value is not None}


SKIPPED = "skipped on a mismatch sample"


def load_random(path):
    """The random-order table, or None where the deck left it out on a mismatch sample."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    if text.strip() == SKIPPED:
        return None
    return load(path)


def order_gap(codes, delays, random_codes, random_delays):
    """Largest difference between the two sweeps at one code, either sign, and that code. Every ordered code must be in both."""
    ordered = dict(zip(codes.tolist(), delays.tolist()))
    shuffled = dict(zip(random_codes.tolist(), random_delays.tolist()))
    if len(shuffled) != len(random_codes):
        raise TableError("a code appears twice in the random-order sweep")
    if missing := sorted(set(ordered) - set(shuffled)):
        raise TableError(f"codes {missing} of the ordered sweep are not in the random-order sweep")
    gaps = {code: shuffled[code] - ordered[code] for code in ordered}
    worst = max(gaps, key=lambda code: abs(gaps[code]))
    return abs(gaps[worst]), worst


def load_supply(path):
    """Delays at codes 0 and 1023 with vddq at its value and 10 mV up: {(code, mv): delay_ps}, or None on a mismatch sample."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    if text.strip() == SKIPPED:
        return None
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != ["code", "vddq_mv", "delay_ps"]:
        raise TableError(f"{path} has no 'code vddq_mv delay_ps' header")
    points = {}
    try:
        for line in lines[1:]:
            code, step, delay = int(float(line[0])), float(line[1]), float(line[2])
            points[(code, step)] = delay
    except (ValueError, IndexError):
        raise TableError(f"{path} holds a row that is not three numbers") from None
    steps = sorted({step for _, step in points})
    if len(steps) != 2 or steps[0] != 0 or any((code, step) not in points for code in (0, 2 ** BITS - 1) for step in steps):
        raise TableError(f"{path} needs codes 0 and {2 ** BITS - 1}, each at 0 mV and one raised step")
    if not all(np.isfinite(list(points.values()))):
        raise TableError(f"{path} holds a delay that is not finite")
    return points


def supply_sensitivity(points, top_delay_ps):
    """Delay change in ps per mV of vddq at the top of the window, interpolated by delay between codes 0 and 1023."""
    step = max(step for _, step in points)
    full = 2 ** BITS - 1
    low, high = points[(0, 0.0)], points[(full, 0.0)]
    if high <= low:
        raise TableError("the delay at code 1023 is not above that at code 0")
    slope_low = (points[(0, step)] - low) / step
    slope_high = (points[(full, step)] - high) / step
    return slope_low + (slope_high - slope_low) * (top_delay_ps - low) / (high - low)


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(folder, "dtc_delays.txt")
    beside = os.path.dirname(path) or "."
    supply_path = argv[2] if len(argv) > 2 else os.path.join(beside, "dtc_supply.txt")
    random_path = argv[3] if len(argv) > 3 else os.path.join(beside, "dtc_random.txt")
    try:
        codes, delays = load(path)
        supply = load_supply(supply_path)
        shuffled = load_random(random_path)
        if (supply is None) != (shuffled is None):
            raise TableError("the supply-step and random-order tables must both be measured or both be skipped")
        sample = supply is None
        figures = analyse(codes, delays, full_scale=not sample)
        if not sample:
            top = float(np.interp(figures["code_174"], codes[np.argsort(codes)], delays[np.argsort(codes)]))
            figures["supply_ps_per_mv"] = supply_sensitivity(supply, top)
            random_figures = analyse(*shuffled)
            figures["inl_random_ps"] = random_figures["inl_ps"]
            figures["bow_random_ps"] = random_figures["bow_ps"]
            figures["bits_random"] = random_figures["bits"]
            figures["order_gap_ps"], figures["order_gap_code"] = order_gap(codes, delays, *shuffled)
    except TableError as error:
        print(f"dtc_inl: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    if sample:
        print(f"dtc_inl: supply step and random-order sweep {SKIPPED}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
