"""DTC transfer curve from the bit weights and a grid over the codes the loop uses, one code a cycle in random order."""

from dataclasses import dataclass, field

import numpy as np

from .. import ngspice
from .common import RunError, grounds, ip_buffer, logic_buffer, packaged_supply
from ..params import PEDESTAL_CODES

BITS = ngspice.CODE_BITS
FULL = 2**BITS - 1
BIT_CODES = tuple(1 << bit for bit in range(BITS))
PERIOD = 10e-9
FIRST_EDGE = 1e-9
HIGH_TIME = 4.85e-9
CODE_DELAY = 0.3e-9         # after the input's falling edge, as the logic writes the code
WARM_UP = 1
BITS_SEED = 83                # puts code 0 once after 1023 and once after 512
GRID_SEED = 2
EDGE_WINDOW = 3e-9
MAX_STEP = 20e-12

# codes in use
LONGEST_HALF_PERIOD = ngspice.REF_PERIOD / 57.0     # the lowest channel of the model's spur sweep
OFFSET_ROOM = 30
GRID_DELAY = 10e-12           # a code every 16 at ss_125C_1v71 and every 32 at ff_n40C_1v89
CARRY_DELAY = 20e-12          # both sides of a carry every 32 codes at ss_125C_1v71 and every 64 at ff_n40C_1v89
COARSE_STEP = 128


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
    repeat_error_s: float                         # spread of code 0, measured three times after different codes
    used_top_code: int                            # last code the loop uses, from the first run
    grid_step_codes: int
    cpu_s: float


def bits_sequence():
    """Codes of the first run: warm-up at 0, then code 0 twice, each single bit and full scale in a fixed-seed shuffle.

    The loop's code jumps by up to 900 from one edge to the next, and the slow corner keeps about 0.5 ps of the
    previous code on x, so each code is measured after an unrelated one rather than after its neighbour.
    """
    measured = [0, 0, *BIT_CODES, FULL]
    order = np.random.default_rng(BITS_SEED).permutation(len(measured))
    return [0] * WARM_UP + [measured[index] for index in order]


def grid_sequence(codes):
    """Codes of the second run: warm-up at 0, then the grid and code 0 once more in a fixed-seed shuffle."""
    measured = [0, *codes]
    order = np.random.default_rng(GRID_SEED).permutation(len(measured))
    return [0] * WARM_UP + [int(measured[index]) for index in order]


def bit_sum(zero, weights):
    """Every code's delay as code 0 plus the weights of its bits."""
    every = np.arange(FULL + 1)
    return zero + ((every[:, None] >> np.arange(BITS)) & 1) @ np.asarray(weights, dtype=float)


def used_top(curve):
    """Last code the loop uses: half a DCO period at the lowest channel above the pedestal, and the offsets' room."""
    reach = np.asarray(curve) - curve[PEDESTAL_CODES]
    beyond = np.nonzero(reach >= LONGEST_HALF_PERIOD)[0]
    top = int(beyond[0]) if len(beyond) else FULL
    return min(top + OFFSET_ROOM, FULL)


def grid_step(lsb, delay=GRID_DELAY):
    """Grid spacing in codes, the power of two nearest to a delay, from 8 to 256."""
    if not lsb > 0:
        raise RunError(f"dtc curve: a code of {lsb * 1e12:.4f} ps gives no grid")
    return int(np.clip(2 ** round(np.log2(delay / lsb)), 8, 256))


def planned_codes(curve):
    """Every code the fit measures, for a first curve of the corner (seconds, all 1024 codes).

    Up to the loop's last code the grid takes a code about every GRID_DELAY, and the larger carries, about one every
    CARRY_DELAY, on both sides. A coarse grid covers the rest of the range.
    """
    lsb = (curve[FULL] - curve[0]) / FULL
    step = grid_step(lsb)
    pair = max(grid_step(lsb, CARRY_DELAY), 2 * step)
    end = min(-(-used_top(curve) // step) * step, FULL)
    codes = set(range(step, end + 1, step)) | {code - 1 for code in range(pair, end + 1, pair)}
    codes |= set(range(COARSE_STEP * (end // COARSE_STEP + 1), FULL, COARSE_STEP))
    return sorted(codes | {0, FULL, *BIT_CODES})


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
    starts = ngspice.crossings(time, signal_in, vdd / 2, rising=True)
    if len(starts) < count:
        raise RunError(f"dtc curve: {len(starts)} input edges, expected {count}")
    difference = out_p - out_n
    ends = np.sort(np.concatenate([ngspice.crossings(time, difference, 0.0, True),
                                   ngspice.crossings(time, difference, 0.0, False)]))
    delays = []
    for start in starts[:count]:
        after = ends[(ends > start) & (ends < start + EDGE_WINDOW)]
        if len(after) == 0:
            raise RunError(f"dtc curve: no output edge within {EDGE_WINDOW * 1e9:g} ns of the input at "
                           f"{start * 1e9:.3f} ns")
        delays.append(after[0] - start)
    return np.array(delays)


def curve_from_measurements(codes, delays):
    """Whole transfer curve: bit-weight sum plus the residual of every measured code, interpolated over code.

    A code measured more than once counts with its mean. Every measured code, the single bits included, is a
    point of the residual, so the curve passes through each measurement.
    """
    table = {}
    for code, delay in zip(codes, delays):
        table.setdefault(int(code), []).append(float(delay))
    if missing := [code for code in (0, *BIT_CODES, FULL) if code not in table]:
        raise RunError(f"dtc curve: codes {missing} were not measured")
    if unknown := [code for code in table if not 0 <= code <= FULL]:
        raise RunError(f"dtc curve: codes {unknown} lie outside 0 to {FULL}")
    zero = float(np.mean(table[0]))
    weights = np.array([np.mean(table[code]) - zero for code in BIT_CODES])
    first = bit_sum(zero, weights)
    grid = np.array(sorted(table))
    residual = np.array([np.mean(table[code]) for code in grid]) - first[grid]
    delays_all = first + np.interp(np.arange(FULL + 1), grid, residual)
    repeat = max(table[0]) - min(table[0])
    return delays_all, weights, grid, residual, repeat


def measure(corner, name, codes):
    """Delay of every code after the warm-up, one code a reference cycle, and the run's CPU seconds.

    The input is driven from vddd through two kit buffers, as the selector drives fb in the loop and as the dtc
    bench drives it, and the detector loads the outputs. The detector's clock is held low, so it loads them as it
    does in the loop before it samples. A clock that fell with the input edge put its reset transient at a
    code-dependent distance from the crossing and moved the delays by up to 0.27 ps. chgtol is the dtc bench's, and at
    the default the delays at ff_n40C_1v89 moved by up to 0.27 ps as well.
    """
    vdd = corner.vdd
    deck = [ngspice.deck_head(corner, f"DTC transfer curve, {name}: one code a cycle in random order"),
            grounds(), packaged_supply("vddq"), packaged_supply("vddd"),
            ".options reltol=1e-4 trtol=1 chgtol=1e-15\n",
            f"vin in_src 0 pulse(0 {{vdd}} {FIRST_EDGE:.4e} 150p 150p {HIGH_TIME:.4e} {PERIOD:.4e})\n",
            ip_buffer("in_a", "in_src", "in_mid", "vddd"), ip_buffer("in_b", "in_mid", "in", "vddd")]
    for bit in range(BITS):
        deck.append(f"vk{bit} k{bit}_src 0 {bit_wave(codes, bit, vdd)}\n")
        deck.append(logic_buffer(f"k{bit}", f"k{bit}_src", f"k{bit}"))
    names = " ".join(f"k{bit}" for bit in range(BITS))
    deck.append(f"xdtc in {names} out_p out_n vddq vss dtc\n")
    deck.append("xbbpd clk out_p out_n early late vddq vss bbpd\nvclk clk_src 0 0\n")
    deck.append(ip_buffer("clk", "clk_src", "clk", "vddq"))

    # the last cycle ends once its output edge is in
    stop = FIRST_EDGE + (len(codes) - 1) * PERIOD + EDGE_WINDOW + 0.5e-9
    deck.append("\n".join([".control", f"tran 1p {stop:.4e} 0 {MAX_STEP:.3e}", f"wrdata {name}.data v(in) v(out_p) v(out_n)",
                           ".endc", ".end", ""]))
    _, cpu = ngspice.run_ngspice(corner, name, "".join(deck))
    time, (signal_in, out_p, out_n) = ngspice.read_waves(corner.folder / f"{name}.data", 3)
    return edge_delays(time, signal_in, out_p, out_n, vdd, len(codes))[WARM_UP:], cpu


def fit_dtc_curve(corner):
    first = bits_sequence()
    first_delays, first_cpu = measure(corner, "dtc_bits", first)
    codes, delays = first[WARM_UP:], list(first_delays)
    rough, _, _, _, _ = curve_from_measurements(codes, delays)
    rough_lsb = (rough[FULL] - rough[0]) / FULL
    if not 0.05e-12 < rough_lsb < 1e-12:
        raise RunError(f"dtc curve: {rough_lsb * 1e12:.4f} ps a code is outside any sensible DTC")

    # grid over the codes in use
    grid = [code for code in planned_codes(rough) if code not in codes]
    second = grid_sequence(grid)
    second_delays, second_cpu = measure(corner, "dtc_grid", second)
    codes, delays = codes + second[WARM_UP:], delays + list(second_delays)

    curve, weights, grid_codes, residual, repeat = curve_from_measurements(codes, delays)
    lsb = (curve[FULL] - curve[0]) / FULL
    return DtcCurve(delays_s=curve, code0_delay_s=float(curve[0]), lsb_s=float(lsb), range_s=float(curve[FULL] - curve[0]),
                    bit_weights_s=weights, grid_codes=grid_codes, grid_residual_s=residual,
                    worst_residual_s=float(np.max(np.abs(residual))), repeat_error_s=float(repeat),
                    used_top_code=used_top(rough), grid_step_codes=grid_step(rough_lsb),
                    cpu_s=first_cpu + second_cpu)
