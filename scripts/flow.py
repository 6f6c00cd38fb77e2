#!/usr/bin/env python3
"""The product logic through the stock OpenROAD flow on sky130hd, read back from the flow's own reports."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
POWER_SCRIPT = ROOT / "flow" / "power.tcl"
STAGE_FOLDER = Path("sky130hd") / "plumb_edge" / "base"
CORNERS = ("slow", "fast")
# Detailed routing takes most of the run and scales with threads. CI sets FLOW_THREADS to the cores it keeps
# free of other runs for the flow, since it counts every thread against the machine's cores.
DEFAULT_THREADS = 4
TYPICAL_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

VIOLATIONS_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", re.M)
NUMBER = r"(-?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class FlowError(Exception):
    pass


def route_violations(log):
    """Violations left after the last pass of detailed routing."""
    counts = VIOLATIONS_LINE.findall(log)
    if not counts:
        raise FlowError("detailed routing log holds no violation count")
    return int(counts[-1])


def corner_slacks(report):
    """Worst setup and hold slack at each corner, from the section that flow/corner_slack.tcl adds to the final
    report."""
    if "finish worst slack by corner" not in report:
        raise FlowError("final report has no slack by corner")
    section = report.split("finish worst slack by corner", 1)[1]
    slacks = {}
    corner = None
    for line in section.splitlines():
        line = line.strip()
        if not line or set(line) <= set("-="):
            continue
        heading = re.fullmatch(r"Corner: (\w+)", line)
        if heading:
            corner = heading.group(1)
            slacks.setdefault(corner, {})
            continue
        figure = re.fullmatch(r"worst slack (max|min) " + NUMBER, line)
        if figure is None or corner is None:
            raise FlowError(f"unparsed line in slack by corner: {line}")
        kind = "setup" if figure.group(1) == "max" else "hold"
        if kind in slacks[corner]:
            raise FlowError(f"two {kind} slacks for corner {corner}")
        slacks[corner][kind] = float(figure.group(2))
    for name in CORNERS:
        for kind in ("setup", "hold"):
            if kind not in slacks.get(name, {}):
                raise FlowError(f"no {kind} slack for corner {name}")
    return slacks


def worst_slacks(report):
    """Setup and hold slack, each the worst over the slow and fast corners."""
    slacks = corner_slacks(report)
    return (min(slacks[name]["setup"] for name in CORNERS), min(slacks[name]["hold"] for name in CORNERS))


def derate_pct(sdc):
    """The timing derate in percent, the smaller of its early and late sides, from set_timing_derate lines that
    apply to every cell and net."""
    factors = {}
    for line in sdc.replace("\\\n", " ").splitlines():
        words = line.split("#", 1)[0].split()
        if not words or words[0] != "set_timing_derate":
            continue
        options = [word for word in words[1:] if word.startswith("-") and not re.fullmatch(NUMBER, word)]
        values = [word for word in words[1:] if re.fullmatch(NUMBER, word)]
        sides = [option for option in options if option in ("-early", "-late")]
        if len(sides) != 1 or len(values) != 1 or len(words) != 3:
            raise FlowError(f"unparsed derate line: {line.strip()}")
        factors[sides[0][1:]] = float(values[0])
    if set(factors) != {"early", "late"}:
        raise FlowError(f"derate missing on the {' and '.join(sorted({'early', 'late'} - set(factors)))} side")
    return round(100 * min(1 - factors["early"], factors["late"] - 1), 3)


def total_power_mw(report):
    """Total power from an OpenSTA report_power, in mW."""
    totals = re.findall(r"^Total\s+" + r"\s+".join([NUMBER] * 4) + r"\s+100\.0%\s*$", report, re.M)
    if len(totals) != 1:
        raise FlowError(f"power report holds {len(totals)} total lines")
    return float(totals[0][3]) * 1e3


def flow_threads(environment):
    text = environment.get("FLOW_THREADS", str(DEFAULT_THREADS))
    if not text.isdigit() or int(text) < 1:
        raise FlowError(f"FLOW_THREADS is {text!r}, not a whole number of threads")
    return int(text)


def run_flow(work, log):
    threads = flow_threads(os.environ)
    print(f"note: the flow runs with {threads} threads")
    # OpenMP's threads spin for a while before they sleep, so idle threads wait passively, off the cores that
    # the other benches use. It changes no result (the same slack and power on 2 and on 4 threads).
    environment = dict(os.environ, NUM_CORES=str(threads), OMP_WAIT_POLICY="PASSIVE")
    command = ["make", "-C", environment["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={threads}"]
    with open(log, "w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=environment)
    if done.returncode:
        raise FlowError(f"flow failed (make exit {done.returncode}), see {log}")


def run_power(results, out):
    environment = dict(os.environ, RESULTS_DIR=str(results),
                       TYPICAL_LIBERTY=str(Path(os.environ["PDK_ROOT"]) / TYPICAL_LIBERTY))
    report = out / "typical_power.rpt"
    with open(report, "w") as handle:
        done = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(POWER_SCRIPT)],
                              stdout=handle, stderr=subprocess.STDOUT, env=environment)
    if done.returncode:
        raise FlowError(f"typical power run failed (exit {done.returncode}), see {report}")
    return report.read_text()


def read_file(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args()
    out = args.out or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    if out is None:
        print("flow: give --out or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            print(f"flow: {name} is not set", file=sys.stderr)
            return 1

    out = out.resolve()
    work = out / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    started = time.monotonic()
    try:
        run_flow(work, out / "flow.log")
        logs = work / "logs" / STAGE_FOLDER
        reports = work / "reports" / STAGE_FOLDER
        results = work / "results" / STAGE_FOLDER
        violations = route_violations(read_file(logs / "5_2_route.log"))
        setup, hold = worst_slacks(read_file(reports / "6_finish.rpt"))
        derate = derate_pct(read_file(results / "6_final.sdc"))
        power = total_power_mw(run_power(results, out))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    wall = time.monotonic() - started

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"derate_pct = {derate:g}")
    print(f"logic_power_mw = {power:.3f}")
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    print(f"flow: {wall:.0f} s of wall time in {work}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
