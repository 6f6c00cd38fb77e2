#!/usr/bin/env python3
"""DCO tuning points at one corner: simulate a coarse code over fine words, and pick the code for a target frequency."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "dco_tune.sp"
FINE_MAX = 511
COARSE_MAX = 63

# the tank is left to settle for this long after the kick
SETTLE_S = 1.8e-9
MIN_CYCLES = 4


def read_waveform(path):
    """Time and differential tank voltage from an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no waveform at {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path} is not a two-column waveform: {error}") from None
    if data.shape[0] < 3 or data.shape[1] < 2:
        raise ValueError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, not a waveform")
    return data[:, 0], data[:, 1]


def measure_frequency(time, voltage, settle=SETTLE_S, min_cycles=MIN_CYCLES):
    """Frequency in Hz from the rising zero crossings after settle, over whole cycles."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or time.size < 3:
        raise ValueError("time and voltage must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise ValueError("waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")

    keep = time >= settle
    time, voltage = time[keep], voltage[keep]

    # Crossings of the mean, so an offset in the differential signal does not bend the duty cycle.
    level = voltage - 0.5 * (voltage.max() + voltage.min()) if voltage.size else voltage
    rising = np.nonzero((level[:-1] < 0) & (level[1:] >= 0))[0]
    if rising.size < min_cycles + 1:
        raise ValueError(f"only {rising.size} rising crossings after {settle:g} s, need {min_cycles + 1}")
    crossings = time[rising] - level[rising] * (time[rising + 1] - time[rising]) / (level[rising + 1] - level[rising])

    # Every period must match the mean, to refuse a waveform that skips or adds edges.
    periods = np.diff(crossings)
    mean_period = (crossings[-1] - crossings[0]) / periods.size
    if np.max(np.abs(periods / mean_period - 1)) > 0.2:
        raise ValueError("periods differ by more than 20 %, the waveform is not a steady oscillation")
    return 1.0 / mean_period


def _defines(text, name):
    return re.search(rf"(?im)^\s*\.subckt\s+{re.escape(name)}\s", text) is not None


def simulate(header, netlist, work, coarse, fine_words, timeout_s=1800):
    """Frequencies in Hz of the dco at one coarse code and each fine word, from one ngspice run."""
    header, netlist, work = Path(header).resolve(), Path(netlist).resolve(), Path(work).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise FileNotFoundError(f"no file at {path}")
    if not 0 <= int(coarse) <= COARSE_MAX:
        raise ValueError(f"coarse code {coarse} is outside 0 to {COARSE_MAX}")
    words = [int(word) for word in fine_words]
    if not words or any(not 0 <= word <= FINE_MAX for word in words):
        raise ValueError(f"fine words must be given, each from 0 to {FINE_MAX}")

    cells = netlist.read_text(errors="replace")
    missing = [name for name in ("bias", "dco_core", "cap_bank_coarse", "cap_bank_fine") if not _defines(cells, name)]
    if missing:
        raise ValueError(f"{netlist} does not define {', '.join(missing)}")

    # Include a support cell only where the netlist lacks it, because ngspice mishandles a redefined subcircuit.
    extra = []
    if not _defines(cells, "decap_mos"):
        extra.append(f'.include "{ROOT}/spice/decap_mos.spice"')
    if not _defines(cells, "sky130_fd_sc_hd__inv_2"):
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        extra.append(f'.include "{pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"')

    work.mkdir(parents=True, exist_ok=True)
    for old in work.glob("wave_*"):
        old.unlink()
    # ngspice's compose makes a scalar of a single value, which the deck's loop can't index, so one word runs twice.
    listed = words if len(words) > 1 else words * 2
    deck = DECK.read_text()
    for key, value in {"HEADER": header, "NETLIST": netlist, "EXTRA_INCLUDES": "\n".join(extra), "ROOT": ROOT,
                       "COARSE": int(coarse), "FINE_WORDS": " ".join(map(str, listed)), "WORK": work}.items():
        deck = deck.replace(f"@{key}@", str(value))
    (work / "dco_tune.sp").write_text(deck)

    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        (work / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    done = subprocess.run(["ngspice", "-b", "dco_tune.sp"], cwd=work, env=environment, capture_output=True,
                          text=True, timeout=timeout_s)
    (work / "dco_tune.log").write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).splitlines() if re.match(r"\s*(Error|Fatal)\b", line)]
    if done.returncode != 0 or errors or "tune_points_written" not in done.stdout:
        raise RuntimeError(f"ngspice failed in {work}: {errors[:2] or ['exit code %d' % done.returncode]}")

    return [measure_frequency(*read_waveform(work / f"wave_{index}")) for index in range(len(words))]


def frequencies(corner, coarse, fine_words):
    """As simulate, for a caller's corner that carries header, netlist and folder."""
    words = [int(round(float(word))) for word in fine_words]
    return simulate(corner.header, corner.netlist, Path(corner.folder) / f"dco_tune_coarse_{int(coarse)}", coarse, words)


def pick_code(measurements, target_hz):
    """Coarse code, fine word and expected frequency for a target.

    measurements maps each coarse code to (fine word, frequency in Hz) pairs, at least two words a code.
    The band whose fine range holds the target nearest its middle wins, and the word is interpolated there.
    """
    best = None
    for coarse, points in measurements.items():
        points = sorted((int(word), float(freq)) for word, freq in points)
        if len(points) < 2 or len({word for word, _ in points}) < 2:
            raise ValueError(f"coarse code {coarse} needs two fine words or more")
        words = np.array([word for word, _ in points], dtype=float)
        freqs = np.array([freq for _, freq in points])
        if np.any(np.diff(freqs) >= 0):
            raise ValueError(f"coarse code {coarse}: frequency does not fall as the fine word rises")
        if not freqs[-1] <= target_hz <= freqs[0]:
            continue
        # distance from the middle of the band, as a share of its range
        share = abs((freqs[0] - target_hz) / (freqs[0] - freqs[-1]) - 0.5)
        if best is None or share < best[0]:
            word = np.interp(target_hz, freqs[::-1], words[::-1])
            word = int(np.clip(np.rint(word), 0, FINE_MAX))
            best = (share, int(coarse), word, float(np.interp(word, words, freqs)))
    if best is None:
        raise ValueError(f"no measured band reaches {target_hz / 1e9:.4f} GHz")
    return best[1], best[2], best[3]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="corner model header")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="cell netlist")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/work/dco_tune"), help="work folder")
    parser.add_argument("--coarse", type=int, nargs="+", required=True, help="coarse codes")
    parser.add_argument("--fine", type=int, nargs="+", default=[0, 256, 511], help="fine words")
    parser.add_argument("--target", type=float, help="target frequency in Hz, prints the code that reaches it")
    args = parser.parse_args(argv)
    if not args.header or not args.netlist:
        parser.error("give --header and --netlist, or set SIGNOFF_HEADER and SIGNOFF_NETLIST")

    measurements = {}
    for coarse in args.coarse:
        freqs = simulate(args.header, args.netlist, Path(args.work) / f"coarse_{coarse}", coarse, args.fine)
        measurements[coarse] = list(zip(args.fine, freqs))
        for word, freq in measurements[coarse]:
            print(f"coarse {coarse} fine {word} freq_hz {freq:.6e}")
    if args.target:
        coarse, word, freq = pick_code(measurements, args.target)
        print(f"tune_coarse = {coarse}")
        print(f"tune_fine = {word}")
        print(f"tune_freq_ghz = {freq / 1e9:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
