"""Detector offset and metastable window, seen through the reference buffer and the DTC as in the loop."""

from dataclasses import dataclass, field

import numpy as np

from .. import ngspice
from .common import RunError, grounds, level_source, logic_buffer, packaged_supply, top_wire_load

PERIOD = ngspice.REF_PERIOD
REF_START = 1.5e-9
CODE = 517
HIGH_TIME = 4.85e-9
# The flip has sat between -10 and -29 ps at every corner, on the schematic and on the extracted DTC, so the
# first sweep reaches from -30 to +10 ps and is only moved when it misses.
COARSE_CENTRE = -10e-12
COARSE_ERRORS = np.array([20, -20, 6, -6]) * 1e-12
COARSE_TRIES = 3
FINE_POINTS = 4
FINE_RUNS = 6
RESOLUTION = 0.2e-12              # measured errors at trtol=3 agree with trtol=1 to this
NARROWING = 0.5
CHECK_REACH = 1.2e-12
CHECK_PROBES = np.array([0.1, 0.3]) * 1e-12
CHECK_PASSES = 3
SAMPLE_AFTER = 0.45 * PERIOD       # the logic samples early and late on the falling reference edge
RUN_TAIL = 0.2e-9
WARM_UP = 1
SPLIT = 0.3
MAX_STEP = 10e-12


@dataclass
class DetectorFit:
    offset_s: float              # phase error at which the decision flips, positive when late edges read early
    metastable_window_s: float   # upper bound: the last bracket, or the span of unresolved cycles
    unresolved: int              # cycles whose sense amplifier had not split by the sampling time
    slowest_resolution_s: float
    fine_runs: int
    stop: str                    # resolution, stalled or runs, or widened or still_widening after the checks
    check_runs: int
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
    deck = [ngspice.deck_head(corner, "detector: reference buffer, DTC and detector with the feedback edge placed"),
            grounds(), packaged_supply("vddq"),
            # The default tolerances move a repeated edge by up to 2.5 ps. trtol=3 stays within 0.2 ps of trtol=1
            # and runs a quarter faster.
            ".options reltol=1e-4 trtol=3\n" if precise else "",
            f"vref ref_src 0 {reference_wave(stop)}\nrref ref_src ref_in 50\n",
            "xref ref_in clk_ref vddq vss ref_buffer\n",
            # The analog top's wire to the logic slows clk_ref's edge, and the flip moves with it (+1.05 ps at
            # ff_n40C_1v89 for its 10 fF).
            top_wire_load("clk_ref"),
            f"vfb fb_src 0 {fb_wave(fb_edges, vdd)}\n",
            logic_buffer("fb_a", "fb_src", "fb_mid"), logic_buffer("fb_b", "fb_mid", "fb")]
    for bit in range(ngspice.CODE_BITS):
        deck.append(level_source(f"k{bit}", "{vdd}" if CODE >> bit & 1 else "0"))
    codes = " ".join(f"k{bit}" for bit in range(ngspice.CODE_BITS))
    deck.append(f"xdtc fb {codes} dly_p dly_n vddq vss dtc\nxbbpd clk_ref dly_p dly_n early late vddq vss bbpd\n")
    for net in ("clk_ref", "early", "late"):
        deck.append(logic_buffer(f"load_{net}", net, f"{net}_load"))
    deck.append("\n".join([".control", f"tran 1p {stop:.6e} 0 {max_step:.3e}",
                           "wrdata detector.data v(clk_ref) v(dly_p) v(dly_n) v(early) v(late) v(xbbpd.set_b) v(xbbpd.rst_b)", ".endc", ".end", ""]))
    return "".join(deck)


def measure_cycles(path, vdd, count, window=1e-9):
    """Phase error, decision and resolution time of each reference cycle."""
    time, (clock, dly_p, dly_n, early, late, set_b, rst_b) = ngspice.read_waves(path, 7)
    clock_edges = ngspice.crossings(time, clock, vdd / 2, True)
    clock_edges = clock_edges[clock_edges > REF_START - PERIOD / 4]
    dtc_edges = ngspice.crossings(time, dly_p - dly_n, 0.0, True)
    if len(clock_edges) < count or len(dtc_edges) == 0:
        raise RunError(f"detector: {len(clock_edges)} reference edges and {len(dtc_edges)} DTC edges")
    errors, decisions, resolution = [], [], []
    split = np.abs(set_b - rst_b)
    # A late decision can leave rst_b part way down (0.78 V at typical) while the latch still reads it,
    # so resolution is taken at 30 % of the supply rather than half.
    resolved = ngspice.crossings(time, split, SPLIT * vdd, True)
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
    return np.array(errors), np.array(decisions), np.array(resolution), clock_edges[:count]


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


def check_errors(centre, reach, probe):
    """Errors for one check run (+reach, -probe, -reach, +probe), so that the probe on either side comes straight
    after the far point on the other side and is decided against the opposite history."""
    if not 0 < probe < reach:
        raise RunError("detector: a check probe must lie between zero and the reach")
    return centre + np.array([reach, -probe, -reach, probe])


def bracket(errors, early):
    """Closest pair of measured errors that encloses every change of decision, early below and late above.

    Where decisions disagree with any single threshold (a late below an early), the pair encloses all of them, so
    the span stays an upper bound. It fails when no early lies below every late or no late above every early.
    """
    errors, early = np.asarray(errors, float), np.asarray(early, bool)
    if errors.shape != early.shape or errors.size == 0 or not np.isfinite(errors).all():
        raise RunError("detector: the sweep needs finite errors, each with a decision")
    if early.all() or not early.any():
        raise RunError("detector: the sweep never crossed the decision")
    lowest_late, highest_early = errors[~early].min(), errors[early].max()
    below = errors[errors < lowest_late]
    above = errors[errors > highest_early]
    if len(below) == 0 or len(above) == 0:
        raise RunError(f"detector: late at {lowest_late * 1e12:.2f} ps lies below early at {highest_early * 1e12:.2f}"
                       " ps with no clean decision beyond them")
    return float(below.max()), float(above.min())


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
    """One transient with the feedback edges placed for target errors, each cycle against its own skew.

    skew holds one value or one for each cycle, the warm-up included. Returns the measured cycles and the skew that
    would have put each cycle, the warm-up included, on its target.
    """
    count = len(targets) + WARM_UP
    ref_edges = REF_START + PERIOD * np.arange(count)
    placed = np.concatenate(([targets[0]] * WARM_UP, targets))
    skew = cycle_skew(skew, count)
    fb_edges = ref_edges + placed - skew
    # The run ends just after the last sample, ahead of the falling reference edge and the precharge that
    # follows it, which nothing here reads.
    stop = ref_edges[-1] + SAMPLE_AFTER + RUN_TAIL
    max_step = MAX_STEP if max_step is None else max_step
    _, cpu = ngspice.run_ngspice(corner, name, detector_deck(corner, fb_edges, stop, max_step, precise))
    errors, early, resolution, clock_edges = measure_cycles(corner.folder / "detector.data", corner.vdd, count,
                                                            window)
    measured_skew = next_skew(skew, placed, errors, clock_edges - ref_edges)
    return errors[WARM_UP:], early[WARM_UP:], resolution[WARM_UP:], measured_skew, cpu


def cycle_skew(skew, count):
    """Skew of every cycle, from one value or from a run's own, with the last step carried on for extra cycles."""
    skew = np.atleast_1d(np.asarray(skew, float))
    if skew.size == 0 or not np.isfinite(skew).all():
        raise RunError("detector: no finite skew to place the feedback edges with")
    step = skew[-1] - skew[-2] if skew.size > 1 else 0.0
    extra = skew[-1] + step * np.arange(1, max(count - skew.size, 0) + 1)
    return np.concatenate([skew[:count], extra])


def next_skew(skew, placed, errors, buffer_delays):
    """Skew for each cycle of the next run: the DTC path's mean over this run, less the buffer's own delay.

    The reference buffer's bias tee is still settling in these short runs, and its delay falls by about 0.8 ps a
    cycle at ff_n40C_1v89. That drift is the same in every run, so it is kept cycle by cycle. The DTC path follows
    the previous edges a little, and only its mean is kept.
    """
    skew, placed, errors, buffer_delays = (np.asarray(item, float) for item in (skew, placed, errors, buffer_delays))
    if not (skew.shape == placed.shape == errors.shape == buffer_delays.shape):
        raise RunError("detector: skew, placements, errors and buffer delays differ in length")
    path = errors - placed + skew + buffer_delays
    return float(np.mean(path[WARM_UP:])) - buffer_delays


def fit_detector(corner):
    # Skew from the feedback source to the phase error, coarse steps are enough here. At the slow corner
    # the DTC alone takes over a nanosecond, so the window is wide.
    targets = np.array([50e-12])
    _, _, _, skew, cpu = run_errors(corner, "detector_skew", targets, skew=0.0, max_step=20e-12, precise=False,
                                    window=4e-9)
    skew = float(skew[-1])
    total = cpu

    # coarse sweep, moved by its own span until the decision flips inside it
    centre = COARSE_CENTRE
    for attempt in range(COARSE_TRIES):
        targets = centre + COARSE_ERRORS
        errors, early, resolution, measured_skew, cpu = run_errors(corner, f"detector_coarse{attempt}", targets,
                                                                   skew)
        total += cpu
        if early.all():
            centre += 2 * np.max(COARSE_ERRORS)
        elif not early.any():
            centre -= 2 * np.max(COARSE_ERRORS)
        else:
            break
    else:
        raise RunError(f"detector: no flip within {COARSE_TRIES} coarse sweeps around {centre * 1e12:.0f} ps")
    low, high = bracket(errors, early)

    # zoom until the bracket is within RESOLUTION or a run fails to halve it
    stop = "runs"
    fine_runs = 0
    for attempt in range(FINE_RUNS):
        if high - low <= RESOLUTION:
            stop = "resolution"
            break
        fine = np.linspace(low, high, FINE_POINTS + 2)[1:-1]
        fine = fine[alternating(len(fine))]
        errors_b, early_b, resolution_b, measured_skew, cpu = run_errors(corner, f"detector_fine{attempt}", fine,
                                                                         measured_skew)
        total += cpu
        fine_runs += 1
        errors = np.concatenate([errors, errors_b])
        early = np.concatenate([early, early_b])
        resolution = np.concatenate([resolution, resolution_b])
        width = high - low
        low, high = bracket(errors, early)
        if high - low > NARROWING * width:
            stop = "stalled"
            break
    else:
        if high - low <= RESOLUTION:
            stop = "resolution"

    # The zoom only looks inside its own bracket, so a detector whose decision follows its history could still
    # end on a narrow one. Check runs jump from side to side around the flip, as the locked loop does. A decision
    # there against the sign widens the bracket, and the next pass then reaches twice as far. Each run has as
    # many cycles as the zoom's, because the buffer's drift is only known for those.
    check_runs = 0
    for attempt in range(CHECK_PASSES):
        width = high - low
        centre = 0.5 * (low + high)
        for probe in CHECK_PROBES * 2**attempt:
            check = check_errors(centre, CHECK_REACH * 2**attempt, probe)
            errors_c, early_c, resolution_c, measured_skew, cpu = run_errors(
                corner, f"detector_check{check_runs}", check, measured_skew)
            total += cpu
            check_runs += 1
            errors = np.concatenate([errors, errors_c])
            early = np.concatenate([early, early_c])
            resolution = np.concatenate([resolution, resolution_c])
        low, high = bracket(errors, early)
        if high - low <= width:
            break
        stop = "widened"
    else:
        stop = "still_widening"

    unresolved = int(np.count_nonzero(~np.isfinite(resolution)))
    window = unresolved_span(errors, resolution) if unresolved else high - low
    return DetectorFit(offset_s=0.5 * (low + high), metastable_window_s=float(window), unresolved=unresolved,
                       slowest_resolution_s=float(np.nanmax(resolution)), fine_runs=fine_runs, stop=stop,
                       check_runs=check_runs, errors_s=errors, early=early, resolution_s=resolution, cpu_s=total)
