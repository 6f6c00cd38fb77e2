#!/usr/bin/env python3
"""Draws the DTC of spice/dtc.spice on SKY130 and writes build/layout/dtc.gds (top cell dtc)."""

import argparse
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "rpm": (86, 20), "polyres": (66, 13),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
}
LABEL_LAYERS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

# unit pitch, set by the 1.2 um spacing of MIM bottom plates in x and by the bus slots in y
UNIT_W = 2.5
UNIT_H = 7.3

# met1 stubs of a unit (x centres)
STUB = {"ks": 0.30, "bot": 0.75, "mid": 1.20, "pre": 1.65}
STUB_Y = (0.59, 6.62)
POWER_PAD_X = 2.15

# met2 bus slots of a row (y centres), and the unit's own met2 pad up to its bottom plate
SLOTS = [0.75 + 0.40 * k for k in range(5)] + [3.26 + 0.40 * k for k in range(9)]
PLATE_Y = 2.85
VSS_TRACK = (0.08, 0.48)
VDDQ_TRACK = (6.745, 7.02)

# array
COLUMNS = 34
ROWS = 34
BOTTOM_HALF = [9, 8, 9, 7, 9, 8, 9, 6, 9, 8, 9, 7, 9, 8, 9, 5]
LSB_ROW = [4] * 8 + [3] * 4 + [2] * 2 + [1, 0, None, 1] + [2] * 2 + [3] * 4 + [4] * 8
LSB_SLOTS = {("pre", None): 0, **{("ks", bit): 1 + bit for bit in range(5)},
             **{("bot", bit): 5 + bit for bit in range(1, 5)},
             **{("mid", bit): 9 + bit for bit in range(1, 5)}}
ROW_SLOTS = {"pre": 0, "ks": 1, "bot": 2, "mid": 3}

# driver nfet, changed with the schematic's xdrvn
DRIVER_N_FINGERS = 3
DRIVER_N_WIDTH = 3.5


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LABEL_LAYERS[layer])
        self.cell.shapes(index).insert(db.DText(text, x, y))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y):
        """via1 with met1 and met2 landings, long in x"""
        self.square("via", x, y, 0.15)
        self.box("m1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)
        self.box("m2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)

    def place(self, child, x, y, mirror=False):
        transform = db.DCplxTrans(1, 0, mirror, x, y)
        self.cell.insert(db.DCellInstArray(child.cell_index(), transform))


# unit

def draw_wells_and_rails(d):
    """taps, implants, nwell and the supply pads that every unit position carries"""
    w = UNIT_W
    d.box("tap", 0, 0.13, w, 0.43)
    d.box("psdm", 0, 0, w, 0.56)
    d.box("li", 0, 0.115, w, 0.445)
    for x in (0.35, 0.85, 1.65):
        d.square("licon", x, 0.28, 0.17)
    d.box("nsdm", 0, 0.56, w, 1.80)

    d.box("psdm", 0, 5.845, w, 6.52)
    d.box("tap", 0, 6.67, w, 6.97)
    d.box("nsdm", 0, 6.52, w, 7.10)
    d.box("nwell", 0, 5.75, w, 7.15)
    d.box("li", 0, 6.655, w, 6.985)
    for x in (0.35, 0.85, 1.65):
        d.square("licon", x, 6.82, 0.17)

    for y, via_y, track in ((0.28, 0.28, VSS_TRACK), (6.82, 6.875, VDDQ_TRACK)):
        d.square("mcon", POWER_PAD_X, y, 0.17)
        d.box("m1", POWER_PAD_X - 0.13, y - 0.18, POWER_PAD_X + 0.13, via_y + 0.165)
        d.square("via", POWER_PAD_X, via_y, 0.15)
        d.box("m2", 0, track[0], w, track[1])


def draw_plate(d, shorted):
    """1 x 1 um MIM on its met3 bottom plate, top plate up to the met4 column strap"""
    d.box("m3", 0.61, 2.52, 1.89, 4.29)
    d.box("capm", 0.75, 3.15, 1.75, 4.15)
    for x in (1.05, 1.45):
        for y in (3.45, 3.85):
            d.square("via3", x, y, 0.2)
    if shorted:
        d.square("via3", 1.25, 2.71, 0.2)
    d.box("m4", 0.65, 0, 1.85, UNIT_H)


def draw_unit(d):
    draw_wells_and_rails(d)
    draw_plate(d, shorted=False)

    # switch nfet: bot | ks | vss
    d.box("diff", 0.61, 0.70, 1.34, 1.54)
    d.box("poly", 0.90, 0.57, 1.05, 1.98)
    d.box("poly", 0.84, 1.65, 1.11, 1.98)
    d.box("licon", 0.89, 1.73, 1.06, 1.90)
    d.box("npc", 0.79, 1.63, 1.16, 2.00)
    for y in (0.905, 1.335):
        d.square("licon", 0.76, y, 0.17)
        d.square("licon", 1.19, y, 0.17)
    d.box("li", 0.675, 0.74, 0.845, 1.50)
    d.square("mcon", 0.76, 1.12, 0.17)
    d.box("li", 1.105, 0.115, 1.275, 1.50)
    d.box("li", 0.17, 1.73, 1.14, 1.90)
    d.square("mcon", STUB["ks"], 1.815, 0.17)

    # precharge pfets: bot | pre | mid | ks | vddq
    d.box("diff", 0.61, 5.97, 1.77, 6.39)
    d.box("poly", 0.90, 5.00, 1.05, 6.52)
    d.box("poly", 0.84, 5.00, 1.11, 5.33)
    d.box("licon", 0.89, 5.08, 1.06, 5.25)
    d.box("poly", 1.33, 5.48, 1.48, 6.52)
    d.box("poly", 1.27, 5.48, 1.54, 5.81)
    d.box("licon", 1.32, 5.56, 1.49, 5.73)
    d.box("npc", 0.79, 4.98, 1.59, 5.86)
    for x in (0.76, 1.19, 1.62):
        d.square("licon", x, 6.18, 0.17)
    d.box("li", 0.675, 6.015, 0.845, 6.345)
    d.box("li", 1.105, 6.015, 1.275, 6.345)
    d.square("mcon", 0.76, 6.18, 0.17)
    d.square("mcon", 1.19, 6.18, 0.17)
    d.box("li", 1.535, 6.015, 1.705, 6.985)
    d.box("li", 0.81, 5.08, 1.78, 5.25)
    d.square("mcon", STUB["pre"], 5.165, 0.17)
    d.box("li", 0.17, 5.56, 1.57, 5.73)
    d.square("mcon", STUB["ks"], 5.645, 0.17)

    for x in STUB.values():
        d.box("m1", x - 0.13, STUB_Y[0], x + 0.13, STUB_Y[1])

    # bottom plate down to the bot stub
    y = PLATE_Y
    d.square("via", STUB["bot"], y, 0.15)
    d.box("m2", 0.59, y - 0.14, 1.285, y + 0.14)
    d.square("via2", 1.10, y, 0.2)


def draw_dummy(d):
    draw_wells_and_rails(d)
    draw_plate(d, shorted=True)


# array

def row_bits(row):
    """bit of each active row 1..32; the LSB row is 'lsb'"""
    if row <= 16:
        return BOTTOM_HALF[row - 1]
    mirrored = BOTTOM_HALF[32 - row]
    return "lsb" if mirrored == 5 else mirrored


def row_slots(bits, bit):
    if bits != "lsb":
        return ROW_SLOTS
    slots = {"pre": LSB_SLOTS[("pre", None)], "ks": LSB_SLOTS[("ks", bit)]}
    if bit > 0:
        slots["bot"] = LSB_SLOTS[("bot", bit)]
        slots["mid"] = LSB_SLOTS[("mid", bit)]
    return slots


def draw_array(layout, unit, dummy):
    """34 x 34 positions with a dummy ring; returns the cell and each row bus as {(row, net): (slot, x1, x2)}"""
    cell = layout.create_cell("dtc_array")
    d = Drawing(layout, cell)
    buses = {}
    width = COLUMNS * UNIT_W

    for row in range(ROWS):
        y0 = row * UNIT_H
        bits = row_bits(row) if 0 < row < ROWS - 1 else None
        d.box("nwell", -0.2, y0 + 5.75, width + 0.2, y0 + 7.15)
        for column in range(COLUMNS):
            x0 = column * UNIT_W
            bit = None
            if bits is not None and 0 < column < COLUMNS - 1:
                bit = LSB_ROW[column - 1] if bits == "lsb" else bits
            d.place(dummy if bit is None else unit, x0, y0)
            if bit is None:
                continue
            for net, slot in row_slots(bits, bit).items():
                x = x0 + STUB[net]
                d.via1(x, y0 + SLOTS[slot])
                name = "pre" if net == "pre" else f"{net}{bit}"
                _, x1, x2 = buses.get((row, name), (slot, x, x))
                buses[(row, name)] = (slot, min(x1, x), max(x2, x))

    # column straps joined above and below
    for y in (-0.8, ROWS * UNIT_H):
        d.box("m4", 0.65, y, width - 0.65, y + 0.8)
    return cell, buses


def draw_row_buses(d, buses, x_left, x_right):
    """met2 buses of the rows; a bus that reaches a trunk is stretched to it"""
    for (row, name), (slot, x1, x2) in buses.items():
        y = row * UNIT_H + SLOTS[slot]
        x1 = min(x1, x_left.get(name, x1))
        x2 = max(x2, x_right.get(name, x2))
        d.box("m2", x1 - 0.16, y - 0.13, x2 + 0.16, y + 0.13)


def draw_trunk(d, x, name, buses, rows_y=None):
    """vertical met1 trunk joining the row buses of one net; returns its y extent"""
    ys = [row * UNIT_H + SLOTS[slot] for (row, net), (slot, _, _) in buses.items() if net == name]
    for y in ys:
        d.via1(x, y)
    d.box("m1", x - 0.13, min(ys) - 0.3, x + 0.13, max(ys) + 0.3)
    return min(ys), max(ys)


def draw_power_trunks(d, x_vss, x_vddq, x_from, x_to, rows=range(ROWS)):
    """1 um met1 supply trunks, each joined to every row's met2 supply track by two vias"""
    for x, track, via_y in ((x_vss, VSS_TRACK, 0.28), (x_vddq, VDDQ_TRACK, 6.875)):
        d.box("m1", x - 0.5, -0.8, x + 0.5, ROWS * UNIT_H + 0.8)
        for row in rows:
            y0 = row * UNIT_H
            d.box("m2", min(x_from, x - 0.5), y0 + track[0], max(x_to, x + 0.5), y0 + track[1])
            for dx in (-0.2, 0.2):
                d.square("via", x + dx, y0 + via_y, 0.15)


def build(args):
    layout = db.Layout()
    layout.dbu = 0.001
    unit = layout.create_cell("dtc_unit")
    draw_unit(Drawing(layout, unit))
    dummy = layout.create_cell("dtc_dummy")
    draw_dummy(Drawing(layout, dummy))
    array, buses = draw_array(layout, unit, dummy)

    top = layout.create_cell("dtc")
    d = Drawing(layout, top)
    d.place(array, 0, 0)
    width = COLUMNS * UNIT_W

    # trunks: bot and mid on the left, ks and pre on the right
    left = {}
    for index, bit in enumerate(range(9, 4, -1)):
        left[f"bot{bit}"] = -4.2 - 1.0 * index
        left[f"mid{bit}"] = -4.7 - 1.0 * index
    right = {f"ks{bit}": width + 4.2 + 0.5 * index for index, bit in enumerate(range(9, 4, -1))}
    right["pre"] = width + 6.7
    lsb_end = width + 8.0
    for bit in range(5):
        right[f"ks{bit}"] = lsb_end
    draw_row_buses(d, buses, left, right)
    trunks = {name: draw_trunk(d, x, name, buses) for name, x in {**left, **right}.items() if not name[-1] in "01234"}
    draw_power_trunks(d, -1.5, -3.0, -3.5, 0, range(ROWS))
    draw_power_trunks(d, width + 1.5, width + 3.0, width, width + 3.5, range(ROWS))

    if args.array_only:
        d.label("m4", "x", width / 2, -0.4)
        d.label("m1", "vss", -1.5, 1.0)
        d.label("m1", "vddq", -3.0, 1.0)
        for name, (y1, _) in trunks.items():
            if name.startswith("ks") or name == "pre":
                d.label("m1", name, right[name], y1)
        for (row, name), (slot, _, _) in buses.items():
            if name in {f"ks{bit}" for bit in range(5)}:
                d.label("m2", name, lsb_end, row * UNIT_H + SLOTS[slot])
    return layout, top


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout/dtc.gds")
    parser.add_argument("--array-only", action="store_true", help="the switched loads alone, with their nets labelled")
    args = parser.parse_args()
    layout, top = build(args)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.out)


if __name__ == "__main__":
    main()
