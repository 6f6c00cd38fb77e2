#!/usr/bin/env python3
"""Closed-loop logic cases: pll_digital around the loop environment, under Icarus and Verilator through cocotb."""

import json
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ["reset_outputs_known", "band_search_channels", "divider_dco_half_percent_off",
         "divider_dco_two_percent_off", "first_lock", "lock_time_gain_held", "channel_59p9_then_60p0",
         "refused_channel", "calibration_failure", "gain_from_a_third"]
SIMULATORS = ["icarus", "verilator"]


def run_simulator(simulator, folder):
    """Build and run every case under one simulator and return its records by case name."""
    import cocotb_tools.runner
    from cocotb_tools.runner import get_runner

    # cocotb compiles Verilator's C++ with up to four make jobs, and CI counts every process against its cores
    cocotb_tools.runner.MAX_PARALLEL_BUILD_JOBS = 1

    results = folder / f"cases_{simulator}.jsonl"
    results.unlink(missing_ok=True)
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    # the runner hands sys.path to the simulator's Python as its PYTHONPATH
    for folder_path in (ROOT, ROOT / "tb" / "cocotb"):
        if str(folder_path) not in sys.path:
            sys.path.insert(0, str(folder_path))
    runner = get_runner(simulator)
    runner.build(sources=sources, hdl_toplevel="pll_digital", build_dir=folder / f"build_{simulator}",
                 timescale=("1ps", "1fs"), always=True,
                 log_file=folder / f"build_{simulator}.log")
    runner.test(test_module="test_logic_cases", hdl_toplevel="pll_digital", build_dir=folder / f"build_{simulator}",
                test_dir=folder, seed=20261220, timescale=("1ps", "1fs"),
                extra_env={"LOGIC_CASES_OUT": str(results)},
                results_xml=str(folder / f"results_{simulator}.xml"), log_file=folder / f"test_{simulator}.log")
    records = {}
    if results.exists():
        for line in results.read_text().splitlines():
            entry = json.loads(line)
            records[entry["case"]] = entry
    return records


def summarise(by_simulator):
    """Failures over both simulators, where a simulator or case that did not run counts as failed, and the
    figures that the rows use."""
    failures = 0
    lines = []
    for simulator in SIMULATORS:
        records = by_simulator.get(simulator, {})
        for case in CASES:
            entry = records.get(case)
            if entry is None:
                failures += 1
                lines.append(f"MISS {simulator} {case}: did not run to its end")
            elif not entry["passed"]:
                failures += 1
                lines.append(f"MISS {simulator} {case}: {entry['detail']}")
            else:
                lines.append(f"ok   {simulator} {case}: {entry['detail']}")
    flagged = all(by_simulator.get(simulator, {}).get("calibration_failure", {}).get("figures", {})
                  .get("cal_fail_flagged") == 1 for simulator in SIMULATORS)
    lock_times = [by_simulator[simulator]["lock_time_gain_held"]["figures"]["lock_time_us"]
                  for simulator in SIMULATORS
                  if by_simulator.get(simulator, {}).get("lock_time_gain_held", {}).get("passed")]
    return failures, int(flagged), (max(lock_times) if lock_times else None), lines


def main(folder):
    folder.mkdir(parents=True, exist_ok=True)
    by_simulator = {}
    broken = []
    for simulator in SIMULATORS:
        try:
            by_simulator[simulator] = run_simulator(simulator, folder)
        except Exception as error:
            print(f"{simulator}: {error}")
            broken.append(simulator)
    failures, flagged, lock_time, lines = summarise(by_simulator)
    for line in lines:
        print(line)
    print(f"failures = {failures}")
    print(f"cal_fail_flagged = {flagged}")
    if lock_time is not None:
        print(f"lock_time_us = {lock_time}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main(Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_cases"))))
