#!/usr/bin/env python3
"""Print the CPU time of every bench run that signoff left under a folder."""

import re
import sys
from pathlib import Path

COMMAND_CPU = re.compile(r"^cpu_s\s*=\s*([-+\d.eE]+)", re.M)
# ngspice's rusage gives the process's elapsed time, which is its CPU time on one thread of an idle core
DECK_ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = ([-+\d.eE]+)", re.M)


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


def main(top):
    top = Path(top)
    runs = sorted(path.parent for path in Path(top).glob("**/spec/*/*/cells.spice"))
    if not runs:
        print(f"no bench run under {top}")
        return 1
    total, missing = 0.0, 0
    for run in runs:
        value, what = seconds(run)
        text = f"{value:8.1f} s  {what}" if value is not None else what
        print(f"{str(run.relative_to(top).parent):40s} {run.name:30s} {text}")
        if value is None:
            missing += 1
        else:
            total += value
    print(f"bench total: {total / 60:.1f} CPU minutes over {len(runs)} runs" +
          (f", {missing} runs without a time" if missing else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff"))
