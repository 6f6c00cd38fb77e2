"""Block fits for the loop model, each from short ngspice runs through the corner's header and netlist."""

from .common import figures
from .dco import DcoCurve, DcoPushing, fit_dco_curve, fit_pushing
from .drift import DcoDrift, fit_drift
from .detector import DetectorFit, fit_detector
from .dtc import DtcCurve, fit_dtc_curve
from .noise import (DcoIsf, DcoNoise, TailNoise, TimingNoise, TimingNoiseFit, fit_dco_isf, fit_dco_noise,
                    fit_tail_noise, fit_timing_noise)
from .phases import PhaseFit, fit_phases, mismatch_corner, worst_phases

STEPS = ("dco", "pushing", "dtc", "detector", "phases", "isf", "dco_noise", "tail_noise", "timing_noise")


def fit_all(corner, steps=STEPS, report=None):
    """Every fit at one corner, in an order that hands the DCO's coarse code and ISF on.

    report(name, result) is called after each fit, for example to print its figures.
    """
    results = {}

    def run(name, function, *arguments):
        if name in steps:
            results[name] = function(corner, *arguments)
            if report:
                report(name, results[name])
        return results.get(name)

    curve = run("dco", fit_dco_curve)
    coarse = curve.coarse if curve else None
    needs_coarse = {"pushing", "isf", "dco_noise", "tail_noise"} & set(steps)
    if needs_coarse and coarse is None:
        raise ValueError(f"{', '.join(sorted(needs_coarse))} need the dco fit's coarse code")
    pushing = run("pushing", fit_pushing, coarse)
    run("dtc", fit_dtc_curve)
    run("detector", fit_detector)
    run("phases", fit_phases)
    isf = run("isf", fit_dco_isf, coarse)
    if isf is not None:
        run("dco_noise", fit_dco_noise, isf, coarse)
        if pushing is not None:
            run("tail_noise", fit_tail_noise, pushing, isf, coarse)
    run("timing_noise", fit_timing_noise)
    return results


__all__ = ["DcoCurve", "DcoPushing", "DcoIsf", "DcoNoise", "DetectorFit", "DtcCurve", "PhaseFit", "TailNoise",
           "TimingNoise", "TimingNoiseFit", "STEPS", "figures", "fit_all", "fit_dco_curve", "fit_pushing",
           "fit_dtc_curve", "fit_detector", "fit_phases", "mismatch_corner", "worst_phases",
           "fit_dco_isf", "fit_dco_noise", "fit_tail_noise", "fit_timing_noise"]
