#!/usr/bin/env python3
"""Implant enclosure of diffusion and tap in a drawn layout.

SKY130 asks nsdm or psdm to reach at least 0.125 um past every diff and tap that it covers (nsd.5a and
psd.5a). The kit's KLayout deck checks the implants' width, spacing and overlap over diff, not how far
they reach past it, and Magic turns implant and diffusion into one device layer when it reads a GDS, so
neither sees an implant that ends short of its diffusion. This script measures it on the flattened top cell and exits 1 when any edge falls short.
The butted-junction exemption of the rules is not applied, so a butted tap counts as a miss here.
"""

import argparse
import sys

import klayout.db as db

# the kit's layer numbers, typed here rather than taken from layout/dtc.py, so that the check reads the GDS
# without sharing a slip of the script that drew it
LAYERS = {"diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20)}
RULES = (("nsd.5a", "nsdm"), ("psd.5a", "psdm"))
MIN_ENCLOSURE_UM = 0.125


class LayoutError(Exception):
    pass


def enclosure_errors(gds, top):
    """{rule: [(x1, y1, x2, y2) in um of each diff or tap edge closer than 0.125 um to its implant's edge]}"""
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LayoutError(f"{gds}: can't read: {error}") from error
    cell = layout.cell(top)
    if cell is None:
        raise LayoutError(f"{gds}: no cell {top}")

    def region(name):
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index)).merged()

    difftap = (region("diff") + region("tap")).merged()
    if difftap.is_empty():
        raise LayoutError(f"{gds}: cell {top} has no diff or tap, so nothing is checked")
    distance = round(MIN_ENCLOSURE_UM / layout.dbu)
    errors = {}
    for rule, implant_name in RULES:
        implant = region(implant_name)
        pairs = implant.enclosing_check(difftap & implant, distance)
        edges = []
        for pair in pairs.each():
            inner = pair.second.to_dtype(layout.dbu)
            edges.append((inner.x1, inner.y1, inner.x2, inner.y2))
        errors[rule] = sorted(edges)
    return errors


def report(errors, shown=3):
    lines = []
    for rule, implant_name in RULES:
        edges = errors[rule]
        where = ", ".join(f"({x1:g}, {y1:g})" for x1, y1, _, _ in edges[:shown])
        more = f" and {len(edges) - shown} more" if len(edges) > shown else ""
        at = f" at {where}{more}" if edges else ""
        lines.append(f"{rule}: {len(edges)} of 'min. enclosure of diffusion or tap by {implant_name}: "
                     f"{MIN_ENCLOSURE_UM} um'{at}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--top", required=True)
    args = parser.parse_args(argv)
    try:
        errors = enclosure_errors(args.gds, args.top)
    except LayoutError as error:
        print(f"implant_enclosure: {error}", file=sys.stderr)
        return 2
    for line in report(errors):
        print(f"{args.top}: {line}")
    return 1 if any(errors.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
