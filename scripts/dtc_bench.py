#!/usr/bin/env python3
"""The main configuration's dtc bench: benches/dtc.sp on the corner's netlist, with the model's DTC fit beside it.

The deck's ordered and random-order sweeps give the DTC rows as scripts/dtc_inl.py reads them. The model's DTC
curve (model/fits/dtc.py, the model bench's own fit) is then held against the random-order sweep at every code the
sweep measures inside the codes the loop uses, and the bench fails where the two lie more than 0.2 ps apart once
their constant offset is taken out. The two decks launch and load the DTC differently (kit inverters and 3 fF on
each output against the detector), so only the curve's shape is compared. A mismatch sample runs the deck's short
ordered sweep alone, since it has no random-order sweep and the model's fit describes the nominal die.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))
import dtc_inl  # noqa: E402
from benchlib import RunError, corner_from_environment, cpu_seconds, fit_in_folder, run_ngspice  # noqa: E402
from model import fits  # noqa: E402
from model.params import PEDESTAL_CODES  # noqa: E402

DECK = ROOT / "benches" / "dtc.sp"
FIT_FOLDER = "fit"
FIT_TOLERANCE_PS = 0.2
LEAST_CODES = 4              # fewer sweep codes in use than this can't judge a curve's shape


class CheckError(Exception):
    pass


def bench_deck(text, header, netlist, root, pdk_root):
    """benches/dtc.sp with the corner's header and netlist in place of the kit's library and the cells' files.

    The corner's header sets vdd, so the deck's own value goes. Each line is replaced exactly once.
    """
    swaps = [(r"^\.lib\s+\S*sky130\.lib\.spice\s+\w+\s*$", f".include {header}"),
             (r"^\.include\s+spice/dtc\.spice\s*$", f".include {netlist}"),
             (r"^\.include\s+spice/decap_mos\.spice\s*$", "* decap_mos comes with the netlist"),
             (r"^\.include\s+benches/package\.spice\s*$", f".include {root}/benches/package.spice"),
             (r"^\.include\s+/opt/pdk/(\S+)\s*$", f".include {pdk_root}/\\1"),
             (r"^\.param\s+vdd\s*=\s*[\d.]+\s*$", "* vdd comes with the corner's header")]
    for pattern, replacement in swaps:
        text, count = re.subn(pattern, replacement, text, flags=re.M)
        if count != 1:
            raise RunError(f"dtc bench: '{pattern}' matched {count} lines of {DECK.name}, not one")
    if "$ROOT" not in text:
        raise RunError(f"dtc bench: {DECK.name} no longer names $ROOT for its CPU line")
    return text.replace("$ROOT", str(root))


def is_mismatch_sample(header_text):
    found = re.findall(r"^\s*\.param\s+MC_MM_SWITCH\s*=\s*(\d+)", header_text, re.M | re.I)
    if not found:
        raise RunError("dtc bench: the corner's header sets no MC_MM_SWITCH")
    return found[-1] != "0"


def fit_gap(curve_ps, codes, delays_ps, first, last, least=LEAST_CODES):
    """Largest gap between the fitted curve and the sweep over codes first to last, after their mean offset.

    Returns (gap, code, codes compared, offset), the gap signed as curve less sweep.
    """
    curve_ps, codes, delays_ps = np.asarray(curve_ps, float), np.asarray(codes), np.asarray(delays_ps, float)
    if len(codes) != len(delays_ps):
        raise CheckError(f"{len(codes)} codes against {len(delays_ps)} delays")
    if len(np.unique(codes)) != len(codes):
        raise CheckError("a code appears twice in the sweep")
    if not np.all(np.isfinite(curve_ps)) or not np.all(np.isfinite(delays_ps)):
        raise CheckError("a delay that is not finite")
    if not 0 <= first <= last < len(curve_ps):
        raise CheckError(f"codes in use {first} to {last} lie outside the curve's 0 to {len(curve_ps) - 1}")
    inside = (codes >= first) & (codes <= last)
    if inside.sum() < least:
        raise CheckError(f"the sweep holds {inside.sum()} codes from {first} to {last}, fewer than {least}")
    difference = curve_ps[codes[inside]] - delays_ps[inside]
    offset = float(np.mean(difference))
    residual = difference - offset
    worst = int(np.argmax(np.abs(residual)))
    return float(residual[worst]), int(codes[inside][worst]), int(inside.sum()), offset


def check(curve, folder):
    """Print the fit's gaps to both sweeps and return the random-order one, which the model's curve follows."""
    codes, delays = dtc_inl.load(folder / "dtc_random.txt")
    first, last = PEDESTAL_CODES, curve.used_top_code
    curve_ps = curve.delays_s * 1e12
    gap, code, count, offset = fit_gap(curve_ps, codes, delays, first, last)
    ordered_gap, ordered_code, _, _ = fit_gap(curve_ps, *dtc_inl.load(folder / "dtc_delays.txt"), first, last)
    print(f"dtc_fit_gap_ps = {abs(gap):.4f}")
    print(f"dtc_fit_gap_code = {code}")
    print(f"dtc_fit_codes = {count}")
    print(f"dtc_fit_ordered_gap_ps = {abs(ordered_gap):.4f}")
    print(f"note: the model's DTC curve less the random-order sweep at {count} codes from {first} to {last}: "
          f"{gap:+.3f} ps at code {code} after an offset of {offset:+.2f} ps; against the ordered sweep "
          f"{ordered_gap:+.3f} ps at code {ordered_code}")
    return gap, code


def main():
    corner = corner_from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)
    sample = is_mismatch_sample(corner.header.read_text())
    deck = bench_deck(DECK.read_text(), corner.header, corner.netlist, ROOT, os.environ.get("PDK_ROOT", "/opt/pdk"))

    _, deck_cpu = run_ngspice(corner, "dtc", deck)
    print(f"deck_cpu_s = {deck_cpu:.1f}")
    status = dtc_inl.main(["dtc_inl", str(corner.folder / "dtc_delays.txt")])
    if status:
        return status
    if sample:
        print("note: the fit's check is not run on a mismatch sample, whose random-order sweep the deck leaves "
              "out and whose die the model's fit does not describe")
    else:
        curve, fit_cpu = fit_in_folder(fits.fit_dtc_curve, corner, FIT_FOLDER)
        print(f"dtc_fit_cpu_s = {fit_cpu:.1f}")
        gap, code = check(curve, corner.folder)
        if abs(gap) > FIT_TOLERANCE_PS:
            print(f"dtc bench: the model's DTC curve lies {gap:+.3f} ps off the random-order sweep at code {code}, "
                  f"beyond {FIT_TOLERANCE_PS} ps", file=sys.stderr)
            return 1
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, CheckError, dtc_inl.TableError) as failure:
        print(f"dtc bench: {failure}", file=sys.stderr)
        sys.exit(1)
