"""Cycle-by-cycle judgement of the ten-cycle loop run, and its supply power."""

from dataclasses import dataclass

import numpy as np

from waves import WaveError, crossings, mean_over

# Below this the measured sign of the phase error is not trusted: the detector's window is 0.2 ps
# and edge interpolation on 50 points a DCO cycle is good to about 0.05 ps.
SIGN_DEAD_ZONE_S = 0.2e-12


@dataclass
class Cycle:
    error_s: float       # DTC output edge minus reference edge; negative when feedback is early
    early: bool          # the detector's decision for this edge
    correction: float    # integer fine word after this cycle's update minus the word held in warm-up
    m_asked: int         # half periods the logic asked for in the count that ends here
    m_counted: float     # feedback edge spacing over the DCO half period


def judge(cycle):
    """(good, reason) for one cycle."""
    if not np.isfinite([cycle.error_s, cycle.correction, cycle.m_counted]).all():
        return False, "a measurement is missing"
    if abs(cycle.m_counted - cycle.m_asked) > 0.25:
        return False, f"counted {cycle.m_counted:.2f} half periods, asked {cycle.m_asked}"
    if abs(cycle.error_s) < SIGN_DEAD_ZONE_S:
        return True, "count right, error inside the sign dead zone"
    fb_early = cycle.error_s < 0
    if cycle.early != fb_early:
        return False, f"detector said {'early' if cycle.early else 'late'} for {cycle.error_s * 1e12:.2f} ps"
    # A larger fine word adds capacitance and slows the DCO, which is the cure for an early edge.
    if cycle.correction == 0 or (cycle.correction > 0) != fb_early:
        return False, f"fine word at {cycle.correction:+g} from warm-up for {cycle.error_s * 1e12:.2f} ps"
    return True, "count right, correction opposes the error"


def good_cycles(cycles):
    if not cycles:
        raise WaveError("no cycle was measured")
    verdicts = [judge(cycle) for cycle in cycles]
    return sum(good for good, _ in verdicts), verdicts


def supply_power(supplies, start, stop):
    """Mean power drawn from supply pins given as [(time, volts, amps into the circuit)]."""
    if not supplies:
        raise WaveError("no supply was recorded")
    total = 0.0
    for time, volts, amps in supplies:
        total += mean_over(time, np.asarray(volts) * np.asarray(amps), start, stop)
    return total


def detector_zero(errors, early):
    """Error at which the detector's decision flips from early (below) to late (above).

    The threshold that misclassifies the fewest cycles is taken, midway between its two neighbours. The sweep must
    reach both sides, and more than one misclassified cycle means the decisions are not a clean step.
    """
    errors, early = np.asarray(errors, float), np.asarray(early, bool)
    if errors.size < 4 or errors.shape != early.shape or not np.isfinite(errors).all():
        raise WaveError("the detector sweep needs four or more finite errors, each with a decision")
    if early.all() or not early.any():
        raise WaveError("the detector sweep never crossed the detector's zero")
    order = np.argsort(errors)
    errors, early = errors[order], early[order]
    wrong = [int(np.sum(~early[:cut]) + np.sum(early[cut:])) for cut in range(1, errors.size)]
    cut = int(np.argmin(wrong)) + 1
    if wrong[cut - 1] > 1:
        raise WaveError(f"{wrong[cut - 1]} decisions disagree with any single threshold")
    return 0.5 * (errors[cut - 1] + errors[cut])


def timed_edges(dtc_rises, fb_rises, window=3e-9):
    """The DTC output edge that each feedback edge makes: the first rise after it, within window.

    A code change after fb falls can put a short pulse on the DTC output, far from the detector's clock edge, and
    its rise must not be taken for a timed edge.
    """
    dtc_rises = np.asarray(dtc_rises, float)
    found = []
    for fb in np.asarray(fb_rises, float):
        after = dtc_rises[(dtc_rises > fb) & (dtc_rises < fb + window)]
        if after.size == 0:
            if fb + window < (dtc_rises[-1] if dtc_rises.size else -np.inf):
                raise WaveError(f"no DTC edge within {window * 1e9:g} ns of the feedback edge at {fb * 1e9:.3f} ns")
            continue
        found.append(after[0])
    return np.array(found)


def detector_residual(clock_edges, dtc_edges, cycles):
    """(rms, mean) of the DTC edge minus the nearest clock edge over the last cycles clock edges.

    The rms is taken about the mean, because the loop settles on the detector's own zero, which sits a few ps
    from the crossings timed here.
    """
    clock_edges, dtc_edges = np.asarray(clock_edges, float), np.asarray(dtc_edges, float)
    if not (np.isfinite(clock_edges).all() and np.isfinite(dtc_edges).all()):
        raise WaveError("an edge time is not finite")
    if clock_edges.size < cycles or dtc_edges.size == 0:
        raise WaveError(f"{clock_edges.size} clock edges and {dtc_edges.size} DTC edges, {cycles} cycles needed")
    window = clock_edges[-cycles:]
    if dtc_edges[-1] < window[0] or dtc_edges[0] > window[-1]:
        raise WaveError("the DTC edges do not reach the last cycles of the run")
    index = np.clip(np.searchsorted(dtc_edges, window), 1, dtc_edges.size - 1)
    before, after = dtc_edges[index - 1], dtc_edges[index]
    nearest = np.where(np.abs(before - window) <= np.abs(after - window), before, after)
    errors = nearest - window
    return float(np.std(errors)), float(np.mean(errors))


def divider_timing(phase_rises, fb_rises, pointers):
    """(ph0 to fb delay, the four phase spacings) as the divider shows them in a run.

    pointers[i] is the phase that gave fb_rises[i]. Each phase's own delay through the selector is added to its
    place in the divide-by-2 period, so the spacings are those that the feedback edges see.
    """
    phase_rises = [np.asarray(rises, float) for rises in phase_rises]
    fb_rises, pointers = np.asarray(fb_rises, float), np.asarray(pointers, int)
    if len(phase_rises) != 4 or any(rises.size < 3 for rises in phase_rises):
        raise WaveError("four phases with three rising edges or more are needed")
    if fb_rises.shape != pointers.shape or fb_rises.size == 0:
        raise WaveError("every feedback edge needs its pointer")
    if not (np.isfinite(fb_rises).all() and all(np.isfinite(rises).all() for rises in phase_rises)):
        raise WaveError("an edge time is not finite")

    delays = [[] for _ in range(4)]
    for fb, pointer in zip(fb_rises, pointers):
        before = phase_rises[pointer][phase_rises[pointer] < fb]
        if before.size:
            delays[pointer].append(fb - before[-1])
    missing = [phase for phase in range(4) if not delays[phase]]
    if missing:
        raise WaveError(f"no feedback edge came from phase {', '.join(map(str, missing))}")
    delay = np.array([np.median(values) for values in delays])

    # place of each phase's edge after a rise of ph0
    period = float(np.median(np.diff(phase_rises[0])))
    places = np.zeros(4)
    for phase in range(1, 4):
        offsets = []
        for rise in phase_rises[0][:-1]:
            after = phase_rises[phase][(phase_rises[phase] > rise) & (phase_rises[phase] <= rise + period)]
            if after.size:
                offsets.append(after[0] - rise)
        if not offsets:
            raise WaveError(f"phase {phase} has no edge within a period after ph0")
        places[phase] = np.median(offsets)
    places += delay - delay[0]
    spacings = np.diff(np.append(places, places[0] + period))
    if not np.all(spacings > 0):
        raise WaveError(f"phase spacings {np.round(spacings * 1e12, 1)} ps are not all positive")
    return float(delay[0]), spacings


def oscillation_frequency(time, differential, start, stop, least=10):
    """Mean frequency from the rising zero crossings of a differential waveform between start and stop."""
    rises = crossings(time, differential, 0.0, rising=True)
    rises = rises[(rises > start) & (rises < stop)]
    if rises.size < least:
        raise WaveError(f"only {rises.size} cycles between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return (rises.size - 1) / (rises[-1] - rises[0])


def reference_delay(clock_edges, first_source, period, stop, least=2):
    """Mean delay from the reference source's rises, first_source and every period after it, to clk_ref.

    Each source rise is paired with the first clock edge within 1 ns after it. The buffer gives edges of its own at
    start-up and its first real edges come early while its bias tee settles, so first_source should leave those out.
    It fails with fewer than least paired edges.
    """
    clock_edges = np.asarray(clock_edges, float)
    sources = first_source + period * np.arange(int(np.floor((stop - first_source) / period)) + 1)
    delays = []
    for source in sources:
        after = clock_edges[(clock_edges > source) & (clock_edges < source + 1e-9)]
        if after.size == 0:
            if source + 1e-9 < stop:
                raise WaveError(f"no clk_ref edge within 1 ns of the reference edge at {source * 1e9:.2f} ns")
            continue
        delays.append(after[0] - source)
    if len(delays) < max(least, 1):
        raise WaveError(f"{len(delays)} reference edges to measure the buffer delay, {least} needed")
    return float(np.mean(delays))
