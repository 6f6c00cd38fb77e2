#!/usr/bin/env python3
"""Print the CPU seconds used so far by the process that called this one (ngspice's shell command)."""

import os
import sys


def cpu_seconds(pid):
    with open(f"/proc/{pid}/stat") as handle:
        fields = handle.read().rsplit(")", 1)[1].split()
    # utime and stime are fields 14 and 15 of stat, counted after the command name
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def caller(pid):
    """Name and parent of a process."""
    with open(f"/proc/{pid}/stat") as handle:
        text = handle.read()
    name = text[text.index("(") + 1:text.rindex(")")]
    return name, int(text.rsplit(")", 1)[1].split()[1])


def find_ngspice(pid, hops=3):
    """The nearest ngspice among the ancestors, because ngspice's shell puts sh in between."""
    for _ in range(hops):
        name, parent = caller(pid)
        if name == "ngspice":
            return pid
        pid = parent
    return None


def main():
    pid = find_ngspice(os.getppid())
    if pid is None:
        print("cpu_seconds: not called from ngspice", file=sys.stderr)
        return 1
    print(f"cpu_s = {cpu_seconds(pid):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
