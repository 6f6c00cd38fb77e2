#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of the supply, temperature and passive ranges.

`run` starts the benches through signoff sim, a few at a time, and keeps each run's output and CPU
time beside its folder. `report` reads those runs and writes the results document, taking the row
verdicts from the table that signoff sim leaves.
"""

import argparse
import json
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "benches/crossings.toml"
TOP = Path("build/sim/crossings")

CROSSINGS = [
    ("ss_n40C_1v71", "slow and cold"),
    ("ff_125C_1v71", "fast and hot at low supply"),
    ("tt_27C_1v80_rc_high", "typical transistors, resistors and capacitors high"),
    ("tt_27C_1v80_rc_low", "typical transistors, resistors and capacitors low"),
]

# most expensive first, so the last runs to finish are short ones
BENCHES = ["dco", "dtc", "dco_start", "div2", "converter", "dtc_fb", "bbpd", "window_counter",
           "refbuf", "decap", "bias"]

# benches whose rows carry an `at` grid of temperatures and supplies; signoff sim would run the
# whole grid at the crossing's process and passives, so they run at the crossing's own point alone
AT_BENCHES = {"div2"}


# running

def crossing_point(corner, config=CONFIG):
    """(temperature, supply) of one crossing, as its configuration defines it."""
    path = Path(config) if Path(config).is_absolute() else Path(__file__).resolve().parents[1] / config
    for entry in tomllib.loads(path.read_text()).get("corner", []):
        if entry["name"] == corner:
            return entry["temp"], entry["vdd"]
    raise KeyError(f"{config} defines no crossing {corner}")


def run_one(corner, bench, top=None, config=CONFIG):
    """One bench at one crossing. Writes BENCH.log and BENCH.json beside the run folder."""
    folder = Path(TOP if top is None else top) / corner
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / f"{bench}.log"
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(folder / bench)]
    if bench in AT_BENCHES:
        temp, vdd = crossing_point(corner, config)
        command += ["--at", f"temp={temp}", "--at", f"vdd={vdd}"]
    start = time.time()
    with open(log, "w") as handle:
        process = subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL)
        # wait4 gives the CPU time of signoff and of the simulators it waited for
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    record = {"corner": corner, "bench": bench, "command": " ".join(command),
              "exit": process.returncode, "cpu_s": round(usage.ru_utime + usage.ru_stime, 1),
              "wall_s": round(time.time() - start, 1)}
    (folder / f"{bench}.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def run_all(corners, benches, jobs):
    pairs = [(corner, bench) for bench in benches for corner in corners]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for record in pool.map(lambda pair: run_one(*pair), pairs):
            print(f"{record['corner']:22s} {record['bench']:16s} exit {record['exit']}  "
                  f"{record['cpu_s']:.0f} CPU s", flush=True)


# reading a run

FIGURE_LINE = re.compile(r"^(?P<bench>\w+) (?P<corner>[\w.-]+)(?P<point>(?: \w+=[-+\w.]+)*): (?P<figures>.*)$")
ROW_LINE = re.compile(r"^row (?P<row>[\w.-]+), (?P<status>[^:]+): (?P<text>.*)$")
ROW_TEXT = re.compile(r"^(?P<value>\S+) ?(?P<unit>[^(]*?) ?\((?P<limit>[^)]*)\)")
MORE = re.compile(r" and \d+ more$")
DECK_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)
ERROR_WORDS = re.compile(r"error|timed? ?out|time-out|failed|abort|not converge|singular|no such", re.I)


def parse_figures(text):
    """name -> printed value (a number, none, or a range lo..hi kept as text) from one figure line.

    A line that is not a list of name=value is a run's fault, and raises ValueError.
    """
    text = MORE.sub("", text.strip())
    figures = {}
    for item in text.split(", "):
        name, equals, value = item.partition("=")
        if not equals or not re.fullmatch(r"\w+", name.strip()) or not value.strip():
            raise ValueError(f"garbled figure {item!r}")
        figures[name.strip()] = value.strip()
    return figures


def deck_figures(text):
    """name -> value from the 'name = number' lines of a deck's own log, a range where repeated."""
    found = {}
    for name, value in DECK_FIGURE.findall(text):
        found.setdefault(name, []).append(float(value))
    return {name: f"{min(values):.5g}" if min(values) == max(values) else f"{min(values):.5g}..{max(values):.5g}"
            for name, values in found.items()}


def value_range(text):
    """(least, greatest) of a printed value, which may be a range lo..hi."""
    parts = text.split("..")
    if len(parts) > 2:
        raise ValueError(f"garbled value {text!r}")
    numbers = [float(part) for part in parts]
    if any(number != number for number in numbers):
        raise ValueError(f"not a number {text!r}")
    return min(numbers), max(numbers)


def parse_log(text, bench, corner):
    """(figures, fault, rows) that signoff sim printed for one bench at one corner.

    figures is None when no line for the bench came out, and fault holds that line's text when it
    carried a fault in place of figures.
    """
    figures, fault, rows, points = None, "", [], []
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match["bench"] == bench and match["corner"] == corner:
            points.append(match["point"].strip())
            try:
                figures = parse_figures(match["figures"])
            except ValueError:
                fault = match["figures"].strip()
            continue
        match = ROW_LINE.match(line)
        if match:
            row = {"row": match["row"], "status": match["status"].strip(), "value": "", "unit": "",
                   "limit": ""}
            detail = ROW_TEXT.match(match["text"])
            if detail:
                row.update(value=detail["value"], unit=detail["unit"].strip(), limit=detail["limit"])
            else:
                row["value"] = match["text"].strip()
            rows.append(row)
    if len(points) > 1:
        # a grid of points at one crossing gives no single figure for it
        return None, f"{len(points)} runs at this crossing ({', '.join(points)}), where one was asked", rows
    return figures, fault, rows


def failure_reason(fault, text, folder):
    """Why a run failed: signoff's fault, the error lines of the deck's or command's own log, and
    failing those, signoff's error lines or its last line."""
    found = []
    for log in sorted(Path(folder).glob("spec/*/*/*.log")):
        found += [line.strip() for line in log.read_text(errors="replace").splitlines()
                  if ERROR_WORDS.search(line)]
    if not fault and not found:
        found = [line.strip() for line in text.splitlines() if ERROR_WORDS.search(line)]
        lines = [line.strip() for line in text.splitlines() if line.strip()]
        found = found or lines[-1:] or ["the run left no output"]
    found = list(dict.fromkeys(found))[:3]
    return "; ".join(([fault] if fault else []) + found)


# bench flags that show a block working, where no row of the limits file covers the bench

OWN_CHECKS = {
    "bias": [("start_ok", "min", 1)],
    "dco_start": [("grow_ns", "present", None)],
    "div2": [("div_ok_2g94", "min", 1), ("div_ok_2g5", "min", 1), ("div_ok_3g3", "min", 1)],
    "window_counter": [("count_error", "max", 0)],
    "dtc_fb": [("edges_passed", "min", 1)],
    # the package decoupling is damped so that a step settles within one reference period
    "decap": [("settle_ns", "max", 10)],
}

SHOWN = {
    "bias": ["i_unit_ua", "i_off_ua", "power_mw"],
    "refbuf": ["delay_ps", "duty_pct", "slope_v_per_ps", "power_mw"],
    "dco_start": ["gate_settle_ns", "grow_ns", "swing_start_v"],
    "dco": ["f_low_ghz", "f_high_ghz", "band_overlap_pct", "f_mid_ghz", "kfine_khz", "swing_v",
            "swing_low_bias_v", "power_mw"],
    "div2": ["phase_spacing_min_ps", "phase_spacing_max_ps", "cml_swing_mv", "div_swing_mv", "power_div_mw"],
    "converter": ["spacing_error_ps", "delay_ps", "power_each_mw"],
    "window_counter": ["count1", "expected1", "count2", "expected2", "window_margin_ps"],
    "bbpd": ["offset_ps", "window_ps", "sign_errors", "power_mw"],
    "dtc_fb": ["fb_edges", "out_edges", "min_width_ps"],
    "dtc": ["inl_ps", "range_ps", "bits", "bow_ps", "lsb_ps", "power_mw"],
    "decap": ["load_ma", "droop_mv", "droop_bare_mv", "settle_bare_ns"],
}


def judge(figures, name, kind, limit):
    """(value shown, limit shown, met) of one bench flag. A missing or garbled figure is missed."""
    if name not in figures:
        return "not printed", limit_text(kind, limit), False
    text = figures[name]
    if kind == "present":
        try:
            value_range(text)
        except ValueError:
            return text, limit_text(kind, limit), False
        return text, limit_text(kind, limit), True
    try:
        least, greatest = value_range(text)
    except ValueError:
        return text, limit_text(kind, limit), False
    if kind == "min":
        return text, limit_text(kind, limit), least >= limit
    if kind == "max":
        return text, limit_text(kind, limit), greatest <= limit
    raise ValueError(f"unknown check {kind}")


def limit_text(kind, limit):
    if kind == "present":
        return "measured"
    return f"at least {limit:g}" if kind == "min" else f"at most {limit:g}"


def read_run(folder, corner, bench):
    """Everything the document needs from one run: status, figures, rows, flags, CPU and reason."""
    folder = Path(folder)
    log, record = folder / f"{bench}.log", folder / f"{bench}.json"
    result = {"corner": corner, "bench": bench, "figures": {}, "lines": [], "cpu_s": None,
              "state": "not run", "reason": "no run of this bench at this crossing"}
    if not log.exists() or not record.exists():
        return result
    info = json.loads(record.read_text())
    text = log.read_text(errors="replace")
    result["cpu_s"] = info.get("cpu_s")
    figures, fault, rows = parse_log(text, bench, corner)
    failed = bool(fault) or figures is None

    # signoff shortens a long figure line and prints none for a run that failed, so the deck's own
    # log fills in what it left out
    for deck_log in sorted((folder / bench).glob("spec/*/*/run.log")):
        figures = deck_figures(deck_log.read_text(errors="replace")) | (figures or {})
    result["figures"] = figures or {}
    if failed:
        result["lines"].append({"what": "run", "limit": "finishes", "met": False, "status": "failed",
                                "value": failure_reason(fault, text, folder / bench)})
    for row in rows:
        met = row["status"].startswith("met")
        value = f"{row['value']} {row['unit']}".strip()
        result["lines"].append({"what": f"row {row['row']}", "limit": row["limit"], "value": value,
                                "met": met, "status": row["status"]})
    for name, kind, limit in OWN_CHECKS.get(bench, []):
        value, limit_shown, met = judge(result["figures"], name, kind, limit)
        result["lines"].append({"what": f"bench flag {name}", "limit": limit_shown, "value": value,
                                "met": met, "status": "met" if met else "missed"})
    missed = [line for line in result["lines"] if not line["met"]]
    result["reason"] = "; ".join(line["value"] if line["what"] == "run" else
                                 f"{line['what']} {line['value']} ({line['limit']})" for line in missed)
    if failed:
        result["state"] = "failed"
    else:
        result["state"] = "missed" if missed else ("met" if result["lines"] else "ran")
    return result


# the results document

CORNER_WORDS = {
    "ss_n40C_1v71": ("ss", "1.71 V", "-40 C", "high", "the slow corner made cold"),
    "ff_125C_1v71": ("ff", "1.71 V", "125 C", "low", "the fast corner made hot, at low supply"),
    "tt_27C_1v80_rc_high": ("tt", "1.80 V", "27 C", "high", "typical transistors, slow passives"),
    "tt_27C_1v80_rc_low": ("tt", "1.80 V", "27 C", "low", "typical transistors, fast passives"),
}

INTRO = """\
# Blocks at the crossings of the specification's ranges

This file is written by `make crossings` (scripts/crossings.py) from its runs, so edit the generator rather than the file.

The three sign-off corners pair each process extreme with one end of the supply and temperature ranges, and they move the resistors and capacitors with the transistors. The specification's ranges allow other pairings, and a block can work at all three corners and still fail at one of them. The bias current moves most, because res_high_po and the transistors drift apart, and it spans about a factor of two over these crossings. We run each block's shortest bench once at four crossings, outside CI, through `signoff sim` with the configuration benches/crossings.toml, which adds these corners to the sign-off configuration.

| Crossing | Process | Supply | Temperature | Resistors and capacitors | What it is |
|---|---|---|---|---|---|
{corners}

Every figure comes from the schematics with estimated wire loads (schematic), with the DTC from its extraction (make extracted), one run for each bench and crossing, on the nominal sample with seed 1. The div2 bench, whose rows carry a grid of temperatures and supplies, runs at the crossing's own temperature and supply alone. A row is one of the limits file that the bench feeds, judged by `signoff sim` itself. Most block benches feed no row, and for those we give the bench's own sign that the block works (for example start_ok of the bias bench, the division checks of div2, or a rail step that settles within one reference period of 10 ns in the decap bench), marked as a bench flag. The detector bench has no such flag, because its sign_errors counts the sweep's steps that fall between zero and the offset, so it is nonzero wherever the offset is. A run that failed still shows what its deck printed before it stopped, and a figure that rests on a failed measure is meaningless there (for example 1e+12). CPU time is that of `signoff sim` and its simulator together.
"""


def cell(text):
    return str(text).replace("|", r"\|")


def figures_text(result):
    shown = SHOWN.get(result["bench"], list(result["figures"]))
    return ", ".join(f"{name} {result['figures'][name]}" for name in shown if name in result["figures"])


def cpu_text(result):
    return "" if result["cpu_s"] is None else f"{result['cpu_s']:.0f}"


def crossing_table(results):
    lines = ["| Bench | Figures | Row or flag | Limit | Value | Result | CPU s |", "|---|---|---|---|---|---|---|"]
    for result in results:
        first = [result["bench"], cell(figures_text(result))]
        if result["state"] == "not run":
            lines.append("| " + " | ".join(first + ["", "", "", f"not run: {cell(result['reason'])}", ""]) + " |")
            continue
        checks = result["lines"] or [{"what": "no row", "limit": "", "value": "", "status": "ran"}]
        for index, check in enumerate(checks):
            lead = first if index == 0 else ["", ""]
            lines.append("| " + " | ".join(lead + [check["what"], cell(check["limit"]), cell(check["value"]),
                                                   cell(check["status"]), cpu_text(result) if index == 0 else ""]) + " |")
    return lines


def document(results, corners, benches):
    """The whole results document from read_run results."""
    by_key = {(result["corner"], result["bench"]): result for result in results}
    corner_rows = "\n".join(
        f"| {name} | " + " | ".join(CORNER_WORDS[name][:4]) + f" | {CORNER_WORDS[name][4]} |" for name in corners)
    text = [INTRO.format(corners=corner_rows), "## Summary", ""]
    text.append("| Bench | " + " | ".join(corners) + " |")
    text.append("|---" * (len(corners) + 1) + "|")
    for bench in benches:
        text.append(f"| {bench} | " + " | ".join(by_key[corner, bench]["state"] for corner in corners) + " |")
    total = sum(result["cpu_s"] or 0 for result in results)
    text += ["", f"The {len(results)} runs took {total / 60:.1f} CPU minutes in all.", ""]
    for corner in corners:
        words = CORNER_WORDS[corner]
        text += [f"## {corner}", "",
                 f"{words[0]}, {words[1]}, {words[2]}, resistors and capacitors {words[3]} (schematic).", ""]
        text += crossing_table([by_key[corner, bench] for bench in benches]) + [""]
    text += ["## Misses and failures", ""]
    bad = [result for result in results if result["state"] in ("missed", "failed", "not run")]
    if not bad:
        text += ["Every bench ran and met its rows and flags at every crossing.", ""]
    for result in bad:
        text.append(f"- {result['bench']} at {result['corner']}, {result['state']}: {result['reason']}.")
    if bad:
        text += ["", "What is known of each cause is in the design notes of the blocks concerned.", ""]
    return "\n".join(text)


def report(corners, benches, top=None, path="doc/crossings.md"):
    top = TOP if top is None else top
    results = [read_run(Path(top) / corner, corner, bench) for corner in corners for bench in benches]
    Path(path).write_text(document(results, corners, benches))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("step", choices=["run", "report"])
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--corner", action="append", help="one crossing; every crossing when left out")
    parser.add_argument("--bench", action="append", help="one bench; every bench when left out")
    args = parser.parse_args(argv)
    corners = args.corner or [name for name, _ in CROSSINGS]
    benches = args.bench or BENCHES
    if args.step == "run":
        run_all(corners, benches, args.jobs)
        return 0
    results = report(corners, benches)
    # a run that is missing or broke fails the target, and the document still names it
    return 1 if any(result["state"] in ("failed", "not run") for result in results) else 0


if __name__ == "__main__":
    sys.exit(main())
