#!/usr/bin/env python3
"""Print the CPU time of every bench run that signoff left under a folder."""

import re
import sys
from pathlib import Path

PATTERNS = [re.compile(r"^cpu_s\s*=\s*([-+\d.eE]+)", re.M),
            re.compile(r"^Total analysis time \(seconds\) = ([-+\d.eE]+)", re.M)]


def seconds(folder):
    total, found = 0.0, False
    for log in list(folder.glob("*.log")):
        text = log.read_text(errors="replace")
        for pattern in PATTERNS:
            values = pattern.findall(text)
            if values:
                total, found = total + sum(map(float, values)), True
                break
    return total if found else None


def main(top):
    runs = sorted(path.parent for path in Path(top).glob("**/spec/*/*/cells.spice"))
    if not runs:
        print(f"no bench run under {top}")
        return 1
    for run in runs:
        cpu = seconds(run)
        bench, point = run.parent.name, run.name
        print(f"{bench:10s} {point:40s} " + (f"{cpu:8.1f} s" if cpu is not None else "no CPU time in its log"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff"))
