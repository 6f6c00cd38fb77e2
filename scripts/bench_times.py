#!/usr/bin/env python3
"""Print the CPU time of every bench run that signoff left under a folder, and each group against its budget."""

import argparse
import re
import sys
from pathlib import Path

COMMAND_CPU = re.compile(r"^cpu_s\s*=\s*([-+\d.eE]+)", re.M)
# ngspice's rusage gives the process's elapsed time, which is its CPU time on one thread of an idle core
DECK_ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = ([-+\d.eE]+)", re.M)

# The plan's CPU budget in minutes, three corners where they apply. A run falls in the first group whose
# benches hold it, with fault runs apart from the others where a group says so (True: fault runs only,
# False: none, None: both).
BUDGET = [
    ("ten-cycle loop bench, its fits included", 36, {"loop"}, None),
    ("settling runs", 30, {"settle"}, None),
    ("model bench, its fits and the bring-up cases included", 24, {"model"}, False),
    ("the model row's circuit fault (the model bench again)", 24, {"model"}, True),
    ("flow", 25, {"flow"}, None),
    ("DTC runs of both configurations and the layout fault", 30, {"dtc"}, None),
    ("refspur, dco and its fault, div2, logic and its fault", 25, {"refspur", "dco", "div2", "logic"}, None),
]
BUILDS = ("builds and tests", 5)


def seconds(run):
    """(seconds, what they are) for one run folder, or (None, reason)."""
    command = run / "command.log"
    if command.exists():
        found = COMMAND_CPU.findall(command.read_text(errors="replace"))
        return (float(found[-1]), "CPU, command") if found else (None, "no cpu_s in command.log")
    deck = run / "run.log"
    if deck.exists():
        text = deck.read_text(errors="replace")
        found = COMMAND_CPU.findall(text)
        if found:
            return float(found[-1]), "CPU, deck"
        found = DECK_ELAPSED.findall(text)
        return (float(found[-1]), "ngspice elapsed, one thread") if found else (None, "no cpu_s or rusage line in run.log")
    return None, "no log"


def describe(top, run):
    """(configuration, fault or None, bench) of a run folder, from its path under top."""
    parts = run.relative_to(top).parts
    configuration = parts[0] if len(parts) > 3 else ""
    fault = parts[parts.index("faults") + 1] if "faults" in parts[:-3] else None
    return configuration, fault, run.parent.name


def group_of(fault, bench):
    for name, _, benches, faulted in BUDGET:
        if bench in benches and (faulted is None or faulted == (fault is not None)):
            return name
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("top", nargs="?", default="build/signoff")
    parser.add_argument("--builds-minutes", type=float, help="CPU minutes of the builds and tests before sign-off")
    arguments = parser.parse_args(argv)
    top = Path(arguments.top)
    runs = sorted(path.parent for path in top.glob("**/spec/*/*/cells.spice"))
    if not runs:
        print(f"no bench run under {top}")
        return 1

    total, missing = 0.0, 0
    groups = {name: 0.0 for name, *_ in BUDGET}
    others = {}
    for run in runs:
        value, what = seconds(run)
        configuration, fault, bench = describe(top, run)
        where = f"{configuration} {'fault ' + fault + ' ' if fault else ''}{bench}"
        text = f"{value:8.1f} s  {what}" if value is not None else what
        print(f"{where:45s} {run.name:36s} {text}")
        if value is None:
            missing += 1
            continue
        total += value
        group = group_of(fault, bench)
        if group is None:
            others[bench] = others.get(bench, 0.0) + value
        else:
            groups[group] += value

    print()
    print(f"{'CPU minutes by group':60s} {'run':>7s} {'budget':>7s}")
    for name, budget, *_ in BUDGET:
        print(f"{name:60s} {groups[name] / 60:7.1f} {budget:7.0f}")
    for bench, value in others.items():
        print(f"{'bench ' + bench + ', in no group of the budget':60s} {value / 60:7.1f} {'':>7s}")
    budget_total = sum(budget for _, budget, *_ in BUDGET)
    run_total = total / 60
    if arguments.builds_minutes is not None:
        print(f"{BUILDS[0]:60s} {arguments.builds_minutes:7.1f} {BUILDS[1]:7.0f}")
        run_total += arguments.builds_minutes
        budget_total += BUILDS[1]
    print(f"{'total':60s} {run_total:7.1f} {budget_total:7.0f}")
    print(f"bench total: {total / 60:.1f} CPU minutes over {len(runs)} runs" +
          (f", {missing} runs without a time" if missing else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
