#!/usr/bin/env python3
"""DCO tuning points at one corner: simulate a coarse code over fine words, and pick the code for a target frequency."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.append(str(ROOT))

# The tuning runs live in the model package, which the block fits share; they are named here for the scripts.
from model.dco_tune import (COARSE_MAX, DECK, FINE_MAX, MIN_CYCLES, SETTLE_S, _defines,  # noqa: E402,F401
                            frequencies, measure_frequency, read_waveform, simulate)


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
