"""Detector offset and metastable window, seen through the reference buffer and the DTC as in the loop."""

from dataclasses import dataclass, field

import numpy as np

from .common import RunError, benchlib, grounds, level_source, logic_buffer, packaged_supply

from loop_measure import detector_zero  # noqa: E402  (scripts/ is on the path once common is in)

PERIOD = benchlib.REF_PERIOD
REF_START = 1.5e-9
CODE = 517
HIGH_TIME = 4.85e-9
COARSE_ERRORS = np.array([20, -20, 6, -6]) * 1e-12
COARSE_TRIES = 3
FINE_POINTS = 4
FINE_RUNS = 2
SAMPLE_AFTER = 0.45 * PERIOD       # the logic samples early and late on the falling reference edge
WARM_UP = 1
SPLIT = 0.3
MAX_STEP = 10e-12


@dataclass
class DetectorFit:
    offset_s: float              # phase error at which the decision flips, positive when late edges read early
    metastable_window_s: float   # upper bound: the last bracket, or the span of unresolved cycles
    unresolved: int              # cycles whose sense amplifier had not split by the sampling time
    slowest_resolution_s: float
    errors_s: np.ndarray = field(repr=False)
    early: np.ndarray = field(repr=False)
    resolution_s: np.ndarray = field(repr=False)
    cpu_s: float


def reference_wave(stop, swing=1.8, edge=150e-12):
    """Square wave that starts at its mean, as the bias tee's operating point expects, and dips low once
    before the first rising edge, so that the first edge at REF_START is a whole one."""
    points = [(0.0, swing / 2), (REF_START / 2 - edge / 2, swing / 2), (REF_START / 2 + edge / 2, 0.0)]
    rise = REF_START
    while rise < stop:
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, swing),
                   (rise + PERIOD / 2 - edge / 2, swing), (rise + PERIOD / 2 + edge / 2, 0.0)]
        rise += PERIOD
    return "pwl(" + " ".join(f"{time:.6e} {value:g}" for time, value in points) + ")"


def fb_wave(edges, vdd):
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + 150e-12, vdd), (edge + HIGH_TIME, vdd), (edge + HIGH_TIME + 150e-12, 0.0)]
    return "pwl(" + " ".join(f"{time:.6e} {value:g}" for time, value in points) + ")"


def detector_deck(corner, fb_edges, stop, max_step, precise):
    vdd = corner.vdd
    deck = [benchlib.deck_head(corner, "detector: reference buffer, DTC and detector with the feedback edge placed"),
            grounds(), packaged_supply("vddq"),
            # The default tolerances move a repeated edge by up to 2.5 ps. trtol=3 stays within 0.2 ps of trtol=1
            # and runs a quarter faster.
            ".options reltol=1e-4 trtol=3\n" if precise else "",
            f"vref ref_src 0 {reference_wave(stop)}\nrref ref_src ref_in 50\n",
            "xref ref_in clk_ref vddq vss ref_buffer\n",
            f"vfb fb_src 0 {fb_wave(fb_edges, vdd)}\n",
            logic_buffer("fb_a", "fb_src", "fb_mid"), logic_buffer("fb_b", "fb_mid", "fb")]
    for bit in range(benchlib.CODE_BITS):
        deck.append(level_source(f"k{bit}", "{vdd}" if CODE >> bit & 1 else "0"))
    codes = " ".join(f"k{bit}" for bit in range(benchlib.CODE_BITS))
    deck.append(f"xdtc fb {codes} dly_p dly_n vddq vss dtc\nxbbpd clk_ref dly_p dly_n early late vddq vss bbpd\n")
    for net in ("clk_ref", "early", "late"):
        deck.append(logic_buffer(f"load_{net}", net, f"{net}_load"))
    deck.append("\n".join([".control", f"tran 1p {stop:.6e} 0 {max_step:.3e}",
                           "wrdata detector.data v(clk_ref) v(dly_p) v(dly_n) v(early) v(late) v(xbbpd.set_b) v(xbbpd.rst_b)", ".endc", ".end", ""]))
    return "".join(deck)


def measure_cycles(path, vdd, count, window=1e-9):
    """Phase error, decision and resolution time of each reference cycle."""
    time, (clock, dly_p, dly_n, early, late, set_b, rst_b) = benchlib.read_waves(path, 7)
    clock_edges = benchlib.crossings(time, clock, vdd / 2, True)
    clock_edges = clock_edges[clock_edges > REF_START - PERIOD / 4]
    dtc_edges = benchlib.crossings(time, dly_p - dly_n, 0.0, True)
    if len(clock_edges) < count or len(dtc_edges) == 0:
        raise RunError(f"detector: {len(clock_edges)} reference edges and {len(dtc_edges)} DTC edges")
    errors, decisions, resolution = [], [], []
    split = np.abs(set_b - rst_b)
    # A late decision can leave rst_b part way down (0.78 V at typical) while the latch still reads it,
    # so resolution is taken at 30 % of the supply rather than half.
    resolved = benchlib.crossings(time, split, SPLIT * vdd, True)
    for edge in clock_edges[:count]:
        nearest = dtc_edges[np.argmin(np.abs(dtc_edges - edge))]
        if abs(nearest - edge) > window:
            raise RunError(f"detector: no DTC edge within {window * 1e9:g} ns of the reference edge at "
                           f"{edge * 1e9:.3f} ns")
        errors.append(nearest - edge)
        sample = np.interp(edge + SAMPLE_AFTER, time, early - late)
        if abs(sample) < 0.5 * vdd:
            raise RunError(f"detector: undecided {SAMPLE_AFTER * 1e9:g} ns after the edge at {edge * 1e9:.3f} ns")
        decisions.append(sample > 0)
        inside = resolved[(resolved > edge) & (resolved < edge + SAMPLE_AFTER)]
        resolution.append(inside[0] - edge if len(inside) else np.nan)
    return np.array(errors), np.array(decisions), np.array(resolution)


def alternating(count):
    """Indices from both ends inwards (0, n-1, 1, n-2, ...), so neighbouring cycles sit on either side."""
    low, high = 0, count - 1
    order = []
    while low <= high:
        order.append(low)
        if high != low:
            order.append(high)
        low, high = low + 1, high - 1
    return order


def bracket(errors, early):
    """Closest pair of measured errors that the decision flips between, early below and late above."""
    order = np.argsort(errors)
    errors, early = np.asarray(errors)[order], np.asarray(early)[order]
    last_early = np.nonzero(early)[0]
    first_late = np.nonzero(~early)[0]
    if len(last_early) == 0 or len(first_late) == 0:
        raise RunError("detector: the sweep never crossed the decision")
    low, high = errors[last_early[-1]], errors[first_late[0]]
    if low > high:
        raise RunError(f"detector: early at {low * 1e12:.2f} ps lies above late at {high * 1e12:.2f} ps")
    return low, high


def unresolved_span(errors, resolution):
    """Span between the nearest resolved errors on either side of the unresolved ones, an upper bound."""
    errors, resolution = np.asarray(errors, float), np.asarray(resolution, float)
    stuck = errors[~np.isfinite(resolution)]
    resolved = errors[np.isfinite(resolution)]
    below = resolved[resolved < stuck.min()]
    above = resolved[resolved > stuck.max()]
    if len(below) == 0 or len(above) == 0:
        raise RunError("detector: unresolved cycles at the end of the sweep, the window is not bracketed")
    return float(above.min() - below.max())


def run_errors(corner, name, targets, skew, max_step=None, precise=True, window=1e-9):
    """One transient with the feedback edges placed for target errors; returns the measured cycles."""
    ref_edges = REF_START + PERIOD * np.arange(len(targets) + WARM_UP)
    placed = np.concatenate(([targets[0]] * WARM_UP, targets))
    fb_edges = ref_edges + placed - skew
    stop = ref_edges[-1] + PERIOD * 0.6
    max_step = MAX_STEP if max_step is None else max_step
    _, cpu = benchlib.run_ngspice(corner, name, detector_deck(corner, fb_edges, stop, max_step, precise))
    errors, early, resolution = measure_cycles(corner.folder / "detector.data", corner.vdd, len(placed), window)
    return errors[WARM_UP:], early[WARM_UP:], resolution[WARM_UP:], cpu


def fit_detector(corner):
    # Skew from the feedback source to the phase error, coarse steps are enough here. At the slow corner
    # the DTC alone takes over a nanosecond, so the window is wide.
    targets = np.array([50e-12])
    errors, _, _, cpu = run_errors(corner, "detector_skew", targets, skew=0.0, max_step=20e-12, precise=False,
                                   window=4e-9)
    skew = float(errors[0] - targets[0])
    total = cpu

    # coarse sweep, moved by its own span until the decision flips inside it
    centre = 0.0
    for attempt in range(COARSE_TRIES):
        targets = centre + COARSE_ERRORS
        errors_a, early_a, resolution_a, cpu = run_errors(corner, f"detector_coarse{attempt}", targets, skew)
        total += cpu
        if early_a.all():
            centre += 2 * np.max(COARSE_ERRORS)
        elif not early_a.any():
            centre -= 2 * np.max(COARSE_ERRORS)
        else:
            break
    else:
        raise RunError(f"detector: no flip within {COARSE_TRIES} coarse sweeps around {centre * 1e12:.0f} ps")
    errors, early, resolution = errors_a, early_a, resolution_a
    low, high = bracket(errors, early)

    # zoom into the bracket, placed against the errors each run measured
    measured_skew = skew + float(np.mean(errors_a - targets))
    for attempt in range(FINE_RUNS):
        fine = np.linspace(low, high, FINE_POINTS + 2)[1:-1]
        fine = fine[alternating(len(fine))]
        errors_b, early_b, resolution_b, cpu = run_errors(corner, f"detector_fine{attempt}", fine, measured_skew)
        total += cpu
        measured_skew += float(np.mean(errors_b - fine))
        errors = np.concatenate([errors, errors_b])
        early = np.concatenate([early, early_b])
        resolution = np.concatenate([resolution, resolution_b])
        low, high = bracket(errors, early)

    offset = detector_zero(errors, early)
    unresolved = int(np.count_nonzero(~np.isfinite(resolution)))
    window = unresolved_span(errors, resolution) if unresolved else high - low
    return DetectorFit(offset_s=float(offset), metastable_window_s=float(window), unresolved=unresolved,
                       slowest_resolution_s=float(np.nanmax(resolution)), errors_s=errors, early=early,
                       resolution_s=resolution, cpu_s=total)
