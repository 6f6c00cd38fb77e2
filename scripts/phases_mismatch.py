#!/usr/bin/env python3
"""Phase spacings over mismatch samples, from the runs that signoff sim left for the phases and converter benches.

A phase's error is how late its edge comes against an even grid of half periods, taken from phase 0. The
feedback error adds the delay from that phase through the selector to fb, which is what the LMS offsets trim.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)
SEED = re.compile(r"^\s*\.option\s+seed\s*=\s*(\d+)", re.M | re.I)
SAMPLE = re.compile(r"_sample_(\d+)$")
SPACINGS = [f"spacing{k}_ps" for k in range(4)]
DELAYS = [f"fb_delay_ph{k}_ps" for k in range(4)]
TWINS = [f"twin{k}_ps" for k in range(4)]
PAIRS = [(j, k) for j in range(4) for k in range(j + 1, 4)]


class SampleError(Exception):
    pass


def read_figures(log, names):
    """The last value printed under each name in one run's log, as floats."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as error:
        raise SampleError(f"cannot read {log}: {error.strerror}") from None
    found = {}
    for name, value in FIGURE.findall(text):
        found[name] = value
    figures = {}
    for name in names:
        if name not in found:
            raise SampleError(f"{log} prints no {name}")
        try:
            figures[name] = float(found[name])
        except ValueError:
            raise SampleError(f"{log}: {name} = {found[name]} is not a number") from None
        if not math.isfinite(figures[name]):
            raise SampleError(f"{log}: {name} is not finite")
    return figures


def sample_runs(top, bench, corner):
    """(seed, folder) of every mismatch sample of a bench at a corner, in seed order."""
    folder = Path(top) / "spec" / bench
    runs = []
    for run in sorted(folder.glob(f"{corner}*_sample_*")):
        deck = run / "run.sp"
        try:
            seed = SEED.search(deck.read_text(errors="replace"))
        except OSError:
            raise SampleError(f"{run} has no run.sp") from None
        if not SAMPLE.search(run.name) or not seed or "MC_MM_SWITCH=1" not in deck.read_text().replace(" ", ""):
            raise SampleError(f"{run} is not a mismatch sample with a seed")
        runs.append((int(seed.group(1)), run))
    if not runs:
        raise SampleError(f"no {bench} samples at {corner} under {top}")
    return sorted(runs)


def phase_errors(spacings):
    """Lateness of phases 0 to 3 against an even grid, from the four spacings, phase 0 at zero."""
    spacings = np.asarray(spacings, dtype=float)
    if spacings.shape != (4,) or np.any(spacings <= 0):
        raise SampleError(f"four positive spacings are needed, got {spacings}")
    half = spacings.mean()
    return np.concatenate([[0.0], np.cumsum(spacings - half)[:3]])


def largest_difference(errors):
    return float(np.max(errors) - np.min(errors))


def pair_sigma(errors):
    """Sigma of the difference of two phases over the samples, pooled over the six pairs, and the worst pair."""
    errors = np.asarray(errors)
    if errors.ndim != 2 or errors.shape[0] < 3:
        raise SampleError("at least three samples are needed for a sigma")
    variances = [np.var(errors[:, k] - errors[:, j], ddof=1) for j, k in PAIRS]
    return float(np.sqrt(np.mean(variances))), float(np.sqrt(np.max(variances)))


def pedestal(errors, sigmas=3.0):
    """Delay the pedestal must hold so every phase later than phase 0 by mean plus so many sigma still has code."""
    errors = np.asarray(errors)
    late = [errors[:, k].mean() + sigmas * errors[:, k].std(ddof=1) for k in range(1, 4)]
    return max(0.0, float(max(late)))


def phases_samples(top, corner, failed=None):
    """Figures of every phases sample. A sample that printed nothing goes into failed when a list is given."""
    rows = []
    for seed, run in sample_runs(top, "phases", corner):
        try:
            figures = read_figures(run / "run.log", SPACINGS + DELAYS + ["count_errors", "cpu_s"])
        except SampleError as error:
            if failed is None:
                raise
            failed.append((seed, str(error)))
            continue
        if figures["count_errors"] != 0:
            raise SampleError(f"phases sample {seed} miscounted, so its spacings mean nothing")
        phases = phase_errors([figures[name] for name in SPACINGS])
        delays = np.array([figures[name] for name in DELAYS])
        rows.append({"seed": seed, "spacings": [figures[name] for name in SPACINGS], "phases": phases,
                     "feedback": phases + delays - delays[0], "cpu_s": figures["cpu_s"]})
    return rows


def converter_samples(top, corner):
    rows = []
    for seed, run in sample_runs(top, "converter", corner):
        figures = read_figures(run / "run.log", SPACINGS + TWINS)
        rows.append({"seed": seed, "phases": phase_errors([figures[name] for name in SPACINGS]),
                     "twins": np.array([figures[name] for name in TWINS])})
    return rows


def converter_sigma(twins):
    """Edge offset sigma of one converter: twin differences about each position's mean, over the square root of two."""
    twins = np.asarray(twins)
    if twins.ndim != 2 or twins.shape[0] < 3:
        raise SampleError("at least three converter samples are needed")
    return float(np.sqrt(np.mean(np.var(twins, axis=0, ddof=1)) / 2))


def seeds_text(seeds):
    seeds = list(seeds)
    if seeds == list(range(seeds[0], seeds[0] + len(seeds))) and len(seeds) > 2:
        return f"{seeds[0]} to {seeds[-1]}"
    return ", ".join(str(seed) for seed in seeds)


def report(phases, converter, corner, failed=()):
    if len(phases) < 3:
        raise SampleError(f"only {len(phases)} phases samples ran, too few for a sigma")
    lines = ["# Phase spacing under mismatch", "",
             "Written by `make phases-mismatch` (scripts/phases_mismatch.py) from the schematic with estimated wire loads. "
             "Do not edit it by hand.", ""]
    phase_diff = [largest_difference(row["phases"]) for row in phases]
    feedback_diff = [largest_difference(row["feedback"]) for row in phases]
    lines += [f"## Phases bench, {corner}, seeds {seeds_text(row['seed'] for row in phases)}", "",
              "Spacings are between the rising edges of ph0 to ph3 and back to ph0. The largest phase difference is "
              "the spread of the four phases' errors against an even grid, and the feedback one adds each phase's "
              "delay through the selector to fb.", "",
              "| Seed | spacing0 (ps) | spacing1 (ps) | spacing2 (ps) | spacing3 (ps) | Largest phase difference (ps) "
              "| Largest feedback difference (ps) | CPU (s) |",
              "|---|---|---|---|---|---|---|---|"]
    for row, phase, feedback in zip(phases, phase_diff, feedback_diff):
        spacings = " | ".join(f"{value:.2f}" for value in row["spacings"])
        lines.append(f"| {row['seed']} | {spacings} | {phase:.2f} | {feedback:.2f} | {row['cpu_s']:.0f} |")
    for seed, reason in failed:
        lines.append(f"| {seed} | did not run | | | | | | |")
    columns = np.column_stack([np.array([row["spacings"] for row in phases]), phase_diff, feedback_diff])
    for label, values in (("mean", columns.mean(axis=0)), ("sigma", columns.std(axis=0, ddof=1)),
                          ("least", columns.min(axis=0)), ("greatest", columns.max(axis=0))):
        lines.append(f"| {label} | " + " | ".join(f"{value:.2f}" for value in values) + " | |")
    phase_pooled, phase_worst = pair_sigma([row["phases"] for row in phases])
    feedback_pooled, feedback_worst = pair_sigma([row["feedback"] for row in phases])
    lines += ["", "| Over the samples | Phases | Feedback edges |", "|---|---|---|",
              f"| Difference of two phases, sigma, pooled over the six pairs (ps) | {phase_pooled:.2f} | {feedback_pooled:.2f} |",
              f"| Same, worst pair (ps) | {phase_worst:.2f} | {feedback_worst:.2f} |",
              f"| Latest phase against phase 0, mean plus 3 sigma (ps) | {pedestal([row['phases'] for row in phases]):.2f} "
              f"| {pedestal([row['feedback'] for row in phases]):.2f} |",
              f"| CPU per sample, mean (s) | {np.mean([row['cpu_s'] for row in phases]):.0f} | |"]
    if failed:
        lines += ["", "These samples printed no figures, so the statistics above leave them out and the target fails:", ""]
        lines += [f"- seed {seed}: {reason}" for seed, reason in failed]
    if converter is not None:
        pooled, worst = pair_sigma([row["phases"] for row in converter])
        lines += ["", f"## Converter bench, {corner}, seeds {seeds_text(row['seed'] for row in converter)}", "",
                  "The converter bench holds the divider, lane buffers and converters without the counter and selector, "
                  "and a twin of every converter on the same inputs.", "",
                  "| Figure | Value |", "|---|---|",
                  f"| Edge offset of one converter, sigma (ps) | {converter_sigma([row['twins'] for row in converter]):.2f} |",
                  f"| Difference of two phases, sigma, pooled over the six pairs (ps) | {pooled:.2f} |",
                  f"| Same, worst pair (ps) | {worst:.2f} |",
                  f"| Latest phase against phase 0, mean plus 3 sigma (ps) | {pedestal([row['phases'] for row in converter]):.2f} |"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--phases", required=True, help="signoff sim folder of the phases samples")
    parser.add_argument("--converter", help="signoff sim folder of the converter samples")
    parser.add_argument("--corner", default="tt_27C_1v80")
    parser.add_argument("--samples", type=int, default=8, help="phases samples expected")
    parser.add_argument("--converter-samples", type=int, default=30, help="converter samples expected")
    parser.add_argument("--out", help="markdown file to write, or standard output")
    args = parser.parse_args(argv)
    try:
        failed = []
        phases = phases_samples(args.phases, args.corner, failed)
        if len(phases) + len(failed) != args.samples:
            raise SampleError(f"{len(phases) + len(failed)} phases samples found, {args.samples} expected")
        converter = converter_samples(args.converter, args.corner) if args.converter else None
        if converter is not None and len(converter) != args.converter_samples:
            raise SampleError(f"{len(converter)} converter samples found, {args.converter_samples} expected")
        text = report(phases, converter, args.corner, failed)
    except SampleError as error:
        print(f"phases_mismatch: {error}", file=sys.stderr)
        return 1
    if args.out:
        Path(args.out).write_text(text)
    else:
        sys.stdout.write(text)
    # The table is still written, so a failed sample stands in it, but the run must not read as a pass.
    for seed, reason in failed:
        print(f"phases_mismatch: sample {seed} failed: {reason}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
