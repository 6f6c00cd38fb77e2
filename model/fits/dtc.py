"""DTC transfer curve from bit weights and a coarse grid, codes in random order, driven and loaded as in the loop."""

from dataclasses import dataclass, field

import numpy as np

from .common import RunError, benchlib, grounds, ip_buffer, logic_buffer, packaged_supply

BITS = benchlib.CODE_BITS
FULL = 2**BITS - 1
PERIOD = 10e-9
FIRST_EDGE = 1e-9
HIGH_TIME = 4.85e-9
CODE_DELAY = 0.3e-9         # after the input's falling edge, as the logic writes the code
WARM_UP = 1
GRID_CODES = (192, 384, 576, 768, 960)
ORDER_SEED = 1                # puts code 0 once after 1023 and once after 64
EDGE_WINDOW = 3e-9
MAX_STEP = 20e-12


@dataclass
class DtcCurve:
    delays_s: np.ndarray = field(repr=False)      # input to output crossing for every code
    code0_delay_s: float
    lsb_s: float                                  # endpoint slope
    range_s: float
    bit_weights_s: np.ndarray = field(repr=False)
    grid_codes: np.ndarray = field(repr=False)
    grid_residual_s: np.ndarray = field(repr=False)
    worst_residual_s: float                       # largest gap between the grid and the bit-weight sum
    repeat_error_s: float                         # code 0 measured twice, after different codes
    cpu_s: float


def code_sequence():
    """Codes in the order the run applies them: warm-up at 0, then every measured code in a fixed-seed shuffle.

    The loop's code jumps by up to 900 from one edge to the next, and the slow corner keeps about 0.5 ps of the
    previous code on x, so each code is measured after an unrelated one rather than after its neighbour.
    """
    measured = [0, 0] + [1 << bit for bit in range(BITS)] + [FULL] + list(GRID_CODES)
    order = np.random.default_rng(ORDER_SEED).permutation(len(measured))
    return [0] * WARM_UP + [measured[index] for index in order]


def bit_wave(codes, bit, vdd):
    """PWL of one code bit: each cycle's code lands CODE_DELAY after the previous input fall."""
    points = [(0.0, vdd * (codes[0] >> bit & 1))]
    for cycle in range(1, len(codes)):
        before, after = codes[cycle - 1] >> bit & 1, codes[cycle] >> bit & 1
        if before == after:
            continue
        change = FIRST_EDGE + (cycle - 1) * PERIOD + HIGH_TIME + CODE_DELAY
        points += [(change, vdd * before), (change + 50e-12, vdd * after)]
    return "pwl(" + " ".join(f"{time:.4e} {value:g}" for time, value in points) + ")"


def edge_delays(time, signal_in, out_p, out_n, vdd, count):
    """Delay of the first output crossing, either way, after each rising input edge."""
    starts = benchlib.crossings(time, signal_in, vdd / 2, rising=True)
    if len(starts) < count:
        raise RunError(f"dtc curve: {len(starts)} input edges, expected {count}")
    difference = out_p - out_n
    ends = np.sort(np.concatenate([benchlib.crossings(time, difference, 0.0, True),
                                   benchlib.crossings(time, difference, 0.0, False)]))
    delays = []
    for start in starts[:count]:
        after = ends[(ends > start) & (ends < start + EDGE_WINDOW)]
        if len(after) == 0:
            raise RunError(f"dtc curve: no output edge within {EDGE_WINDOW * 1e9:g} ns of the input at "
                           f"{start * 1e9:.3f} ns")
        delays.append(after[0] - start)
    return np.array(delays)


def curve_from_measurements(codes, delays):
    """Whole transfer curve: bit-weight sum plus the grid residual interpolated over code."""
    table = {}
    for code, delay in zip(codes, delays):
        table.setdefault(int(code), []).append(float(delay))
    needed = [0, FULL] + [1 << bit for bit in range(BITS)]
    if missing := [code for code in needed if code not in table]:
        raise RunError(f"dtc curve: codes {missing} were not measured")
    zero = float(np.mean(table[0]))
    weights = np.array([table[1 << bit][0] - zero for bit in range(BITS)])
    every = np.arange(FULL + 1)
    bit_sum = zero + ((every[:, None] >> np.arange(BITS)) & 1) @ weights
    grid = np.array(sorted(code for code in table if code not in needed or code == FULL))
    grid = np.concatenate(([0], grid[grid != 0]))
    measured = np.array([np.mean(table[code]) for code in grid])
    residual = measured - bit_sum[grid]
    residual[0] = 0.0
    delays_all = bit_sum + np.interp(every, grid, residual)
    repeat = max(table[0]) - min(table[0])
    return delays_all, weights, grid, residual, repeat


def fit_dtc_curve(corner):
    vdd = corner.vdd
    codes = code_sequence()
    deck = [benchlib.deck_head(corner, "DTC transfer curve: bit weights and a grid, one code a cycle in random order"),
            grounds(), packaged_supply("vddq"),
            ".options reltol=1e-4 trtol=1\n",
            f"vin in_src 0 pulse(0 {{vdd}} {FIRST_EDGE:.4e} 150p 150p {HIGH_TIME:.4e} {PERIOD:.4e})\n",
            logic_buffer("in_a", "in_src", "in_mid"), logic_buffer("in_b", "in_mid", "in")]
    for bit in range(BITS):
        deck.append(f"vk{bit} k{bit}_src 0 {bit_wave(codes, bit, vdd)}\n")
        deck.append(logic_buffer(f"k{bit}", f"k{bit}_src", f"k{bit}"))
    names = " ".join(f"k{bit}" for bit in range(BITS))
    deck.append(f"xdtc in {names} out_p out_n vddq vss dtc\n")
    deck.append("xbbpd clk out_p out_n early late vddq vss bbpd\n")
    deck.append(f"vclk clk_src 0 pulse(0 {{vdd}} {FIRST_EDGE + PERIOD / 2:.4e} 150p 150p {HIGH_TIME:.4e} {PERIOD:.4e})\n")
    deck.append(ip_buffer("clk", "clk_src", "clk", "vddq"))
    stop = FIRST_EDGE + len(codes) * PERIOD
    deck.append("\n".join([".control", f"tran 1p {stop:.4e} 0 {MAX_STEP:.3e}", "wrdata dtc_curve.data v(in) v(out_p) v(out_n)",
                           ".endc", ".end", ""]))
    _, cpu = benchlib.run_ngspice(corner, "dtc_curve", "".join(deck))
    time, (signal_in, out_p, out_n) = benchlib.read_waves(corner.folder / "dtc_curve.data", 3)
    delays = edge_delays(time, signal_in, out_p, out_n, vdd, len(codes))
    curve, weights, grid, residual, repeat = curve_from_measurements(codes[WARM_UP:], delays[WARM_UP:])
    lsb = (curve[FULL] - curve[0]) / FULL
    if not 0.05e-12 < lsb < 1e-12:
        raise RunError(f"dtc curve: {lsb * 1e12:.4f} ps a code is outside any sensible DTC")
    return DtcCurve(delays_s=curve, code0_delay_s=float(curve[0]), lsb_s=float(lsb), range_s=float(curve[FULL] - curve[0]),
                    bit_weights_s=weights, grid_codes=grid, grid_residual_s=residual,
                    worst_residual_s=float(np.max(np.abs(residual))), repeat_error_s=float(repeat), cpu_s=cpu)
