#!/usr/bin/env python3
"""Logic bench: the reset test of pll_top, then the closed-loop cases of pll_digital under Icarus and Verilator."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SIMULATORS = ("icarus", "verilator")
CASE_LINE = re.compile(r"^(ok  |MISS) (\w+) (\w+): .*$")
FIGURE_LINE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?)$")
FIGURES = ("failures", "cal_fail_flagged", "lock_time_us")


class BenchError(Exception):
    pass


def reset_unknowns(text):
    """The one count that tb_pll_top prints of output bits unknown after reset."""
    found = re.findall(r"^reset_unknowns = (\d+)$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"tb_pll_top: {len(found)} reset_unknowns lines")
    return int(found[0])


def case_figures(text):
    """Figures from the output of scripts/logic_cases.py. Every line must be a case line or a figure, and every
    figure must be there."""
    figures = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        case = CASE_LINE.match(line)
        if case:
            if case.group(2) not in SIMULATORS:
                raise BenchError(f"case line from an unknown simulator: {line}")
            continue
        figure = FIGURE_LINE.match(line)
        if figure is None:
            raise BenchError(f"unparsed line: {line}")
        figures[figure.group(1)] = float(figure.group(2))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError(f"no {', '.join(missing)} line")
    return figures


def run_reset_test(folder):
    sources = [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))] + [str(ROOT / "tb" / "tb_pll_top.sv")]
    image = folder / "tb_pll_top.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "tb_pll_top", "-o", str(image), *sources], check=True)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    (folder / "tb_pll_top.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BenchError(f"tb_pll_top: exit {done.returncode}")
    return reset_unknowns(done.stdout)


def run_cases(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder / "cases"))
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "logic_cases.py")], capture_output=True,
                          text=True, env=environment, cwd=ROOT, timeout=1200)
    (folder / "logic_cases.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BenchError(f"logic_cases.py: exit {done.returncode}, a simulator did not run\n{done.stdout}")
    return case_figures(done.stdout)


def main(folder):
    folder.mkdir(parents=True, exist_ok=True)
    try:
        print(f"reset_unknowns = {run_reset_test(folder)}")
        figures = run_cases(folder)
    except (BenchError, subprocess.SubprocessError) as error:
        print(f"logic bench: {error}")
        return 1
    print(f"failures = {int(figures['failures'])}")
    print(f"cal_fail_flagged = {int(figures['cal_fail_flagged'])}")
    print(f"lock_time_us = {figures['lock_time_us']}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))))
