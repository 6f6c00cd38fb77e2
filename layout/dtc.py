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
LABEL_LAYERS = {"m1": (68, 5), "m2": (69, 5), "m4": (71, 5)}

# unit pitch, set by the 1.2 um spacing of MIM bottom plates in x and by the bus slots in y
UNIT_W = 2.5
UNIT_H = 7.3

# met1 stubs of a unit (x centres)
STUB = {"ks": 0.12, "bot": 0.75, "mid": 1.20, "pre": 1.65}
STUB_Y = {"ks": (1.65, 6.22), "bot": (0.97, 6.35), "mid": (5.10, 6.62), "pre": (4.70, 5.33)}
POWER_PAD_X = 2.15

# met2 bus slots of a row (y centres), and the unit's own met2 pad up to its bottom plate
SLOTS = [0.75 + 0.40 * k for k in range(5)] + [3.26 + 0.40 * k for k in range(9)]
PLATE_Y = 2.85
VSS_TRACK = (0.08, 0.48)
VDDQ_TRACK = (6.745, 7.02)

# array
COLUMNS = 34
ROWS = 34
# Rows of the small bits sit near the centre so their bot trunks stay short, and each bit of the
# LSB row is one group (bit 4 in two) so every unit has the same length of bot bus.
BOTTOM_HALF = [9, 8, 9, 8, 9, 8, 9, 8, 9, 7, 9, 7, 9, 9, 6, 5]
LSB_ROW = [3] * 8 + [4] * 8 + [0, None] + [4] * 8 + [2] * 4 + [1] * 2
# A floating bottom plate's coupling to the quiet nets cuts the range, and any difference between
# units shows as INL. So each net's slots lie within its own stub and none under a plate, the bot
# track has free slots on both sides, the mid and pre stubs are short, and the full rows carry vss
# tracks in the LSB row's other ks slots, so that every unit's stubs cross the same tracks.
ROW_SLOTS = {"pre": 9, "ks": 8, "bot": 1, "mid": 10}
LSB_KS_SLOTS = {0: 3, 1: 4, 2: 11, 3: 12, 4: 8}
SHIELD_SLOTS = [3, 4, 11, 12]

# Implant past the ends of a row's taps and diffusions, which the strips of a row otherwise end flush
# with: the kit asks 0.125 um of nsdm or psdm around diff and tap (nsd.5a, psd.5a).
IMPLANT_END = 0.13
# a unit's implant strips (layer, y1, y2), each across the unit's whole width
UNIT_IMPLANTS = (("psdm", 0, 0.56), ("nsdm", 0.56, 1.80), ("psdm", 5.845, 6.52), ("nsdm", 6.52, 7.10))

# driver nfet, changed with the schematic's xdrvn
DRIVER_N_FINGERS = 4
DRIVER_N_WIDTH = 1.75
DRIVER_P_FINGERS = 24

# length of the decap's damping resistor (w=5)
DAMP_LENGTH = 6.0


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

    def place(self, child, x, y):
        self.cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))


# unit

def draw_wells_and_rails(d):
    """taps, implants, nwell and the supply pads that every unit position carries"""
    w = UNIT_W
    for layer, y1, y2 in UNIT_IMPLANTS:
        d.box(layer, 0, y1, w, y2)
    d.box("tap", 0, 0.13, w, 0.43)
    d.box("li", 0, 0.115, w, 0.445)
    for x in (0.35, 0.85, 1.65):
        d.square("licon", x, 0.28, 0.17)

    d.box("tap", 0, 6.67, w, 6.97)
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
        # a dummy's plates are tied, so LVS drops it as a shorted device
        d.square("via3", 1.25, 2.71, 0.2)
    d.box("m4", 0.88, 0, 1.62, UNIT_H)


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
    d.box("li", STUB["ks"] - 0.085, 1.73, 1.14, 1.90)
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
    d.box("li", STUB["ks"] - 0.085, 5.56, 1.57, 5.73)
    d.square("mcon", STUB["ks"], 5.645, 0.17)

    for net, x in STUB.items():
        d.box("m1", x - 0.13, STUB_Y[net][0], x + 0.13, STUB_Y[net][1])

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
    slots = {**ROW_SLOTS, "ks": LSB_KS_SLOTS[bit]}
    if bit == 0:
        # a lone unit needs no bot or mid bus, and bit 4's pass over it
        del slots["bot"], slots["mid"]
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
        # the units' implant strips run flush to the row's ends, so the row carries them on past
        for layer, y1, y2 in UNIT_IMPLANTS:
            d.box(layer, -IMPLANT_END, y0 + y1, width + IMPLANT_END, y0 + y2)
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
        d.box("m4", 0.88, y, width - 0.88, y + 0.8)
    return cell, buses


def draw_row_buses(d, buses, x_left, x_right, row_right):
    """met2 buses of the rows; a bus that reaches a trunk or a buffer is stretched to it"""
    for (row, name), (slot, x1, x2) in buses.items():
        y = row * UNIT_H + SLOTS[slot]
        x1 = min(x1, x_left.get(name, x1))
        x2 = max(x2, row_right.get((row, name), x_right.get(name, x2)))
        d.box("m2", x1 - 0.16, y - 0.13, x2 + 0.16, y + 0.13)


def draw_trunk(d, x, name, buses):
    """vertical met1 trunk joining the row buses of one net"""
    ys = [row * UNIT_H + SLOTS[slot] for (row, net), (slot, _, _) in buses.items() if net == name]
    for y in ys:
        d.via1(x, y)
    d.box("m1", x - 0.13, min(ys) - 0.3, x + 0.13, max(ys) + 0.3)


def draw_power_trunks(d, x_vss, x_vddq, rows, y_range):
    """1 um met1 supply trunks, each joined to the met2 supply tracks of rows [(y0, height, x_from, x_to)] by two vias"""
    for x, is_vss in ((x_vss, True), (x_vddq, False)):
        d.box("m1", x - 0.5, y_range[0], x + 0.5, y_range[1])
        for y0, height, x_from, x_to in rows:
            track, via_y = supply_track(height, is_vss)
            d.box("m2", min(x_from, x - 0.5), y0 + track[0], max(x_to, x + 0.5), y0 + track[1])
            for dx in (-0.2, 0.2):
                d.square("via", x + dx, y0 + via_y, 0.15)


def supply_track(height, is_vss):
    """met2 supply track (y1, y2) of a row and the y of its vias"""
    if is_vss:
        return VSS_TRACK, 0.28
    return (height - 0.555, height - 0.28), height - 0.425


# gates in rows
#
# A row holds n devices above its p-tap and p devices below its n-tap, with gates vertical. Every
# gate's poly meets a bar in the gap: the first gate net uses a low bar contacted at the gate's
# left end, the second a high bar contacted at its right end. Nets other than the supplies leave
# on met1 columns and are joined by met2 tracks that the caller places.

FINGER_PITCH = 0.43
LOW_BAR = (0.12, 0.45)
HIGH_BAR = (-0.49, -0.16)


class GateRow:
    def __init__(self, d, x0, y0, height, n_max, p_max):
        self.d, self.x0, self.y0, self.height = d, x0, y0, height
        self.n_bottom = 0.70
        self.p_top = height - 0.91
        self.nwell_bottom = self.p_top - p_max - 0.2
        assert self.n_bottom + n_max + 0.34 <= self.nwell_bottom
        self.x = x0
        self.pins = {}

    def pin(self, net, x, y1, y2):
        self.pins.setdefault(net, []).append((x, y1, y2))

    def contacts(self, x, y1, y2):
        """licon column on a diffusion from y1 to y2; returns the li extent"""
        count = max(1, int((y2 - y1 - 0.24 + 0.17) / 0.34 + 1e-6))
        first = (y1 + y2) / 2 - (count - 1) * 0.17
        for index in range(count):
            self.d.square("licon", x, self.y0 + first + 0.34 * index, 0.17)
        return first - 0.165, first + 0.34 * (count - 1) + 0.165

    def gate(self, n_nets, p_nets, gate_nets, wn, wp):
        """n_nets and p_nets name each contact column; gate_nets names each finger as (n net, p net)"""
        d, y0 = self.d, self.y0
        origin = self.x
        columns = max(len(n_nets), len(p_nets))
        cx = [origin + 0.75 + FINGER_PITCH * j for j in range(columns)]
        n_top = self.n_bottom + wn
        p_bottom = self.p_top - wp
        assert p_bottom - n_top >= 1.3
        nets = []
        for pair in gate_nets:
            for net in pair:
                if net is not None and net not in nets:
                    nets.append(net)
        low, high = nets[0], nets[1] if len(nets) > 1 else None
        low_y = (n_top + LOW_BAR[0], n_top + LOW_BAR[1])
        high_y = (p_bottom + HIGH_BAR[0], p_bottom + HIGH_BAR[1])

        # diffusions
        if n_nets:
            d.box("diff", cx[0] - 0.15, y0 + self.n_bottom, cx[len(n_nets) - 1] + 0.15, y0 + n_top)
        if p_nets:
            d.box("diff", cx[0] - 0.15, y0 + p_bottom, cx[len(p_nets) - 1] + 0.15, y0 + self.p_top)

        # gates and bars
        low_ends, high_ends = [], []
        for k, (n_net, p_net) in enumerate(gate_nets):
            left = cx[k] + 0.14
            has_n = k < len(n_nets) - 1
            has_p = k < len(p_nets) - 1
            if n_net == p_net or not (has_n and has_p):
                net = n_net if has_n else p_net
                bar = low_y if net == low else high_y
                bottom = self.n_bottom - 0.13 if has_n else bar[0]
                top = self.p_top + 0.13 if has_p else bar[1]
                d.box("poly", left, y0 + bottom, left + 0.15, y0 + top)
                (low_ends if net == low else high_ends).append(left)
            else:
                assert n_net == low and p_net == high
                d.box("poly", left, y0 + self.n_bottom - 0.13, left + 0.15, y0 + low_y[1])
                d.box("poly", left, y0 + high_y[0], left + 0.15, y0 + self.p_top + 0.13)
                low_ends.append(left)
                high_ends.append(left)
        right = cx[-1] + 0.15
        low_x = origin + 0.25
        d.box("poly", low_x - 0.135, y0 + low_y[0], max(low_ends) + 0.15, y0 + low_y[1])
        self.gate_contact(low, low_x, (low_y[0] + low_y[1]) / 2)
        if high is not None:
            high_x = cx[-1] + 0.5
            d.box("poly", min(high_ends), y0 + high_y[0], high_x + 0.135, y0 + high_y[1])
            self.gate_contact(high, high_x, (high_y[0] + high_y[1]) / 2)
            right = high_x + 0.165
        d.box("npc", origin, y0 + n_top + 0.10, right + 0.1, y0 + p_bottom - 0.14)

        # source and drain columns
        for side, side_nets, y1, y2 in (("n", n_nets, self.n_bottom, n_top), ("p", p_nets, p_bottom, self.p_top)):
            for j, net in enumerate(side_nets):
                li1, li2 = self.contacts(cx[j], y1, y2)
                x1, x2 = cx[j] - 0.085, cx[j] + 0.085
                if net == "vss" and side == "n":
                    d.box("li", x1, y0 + 0.115, x2, y0 + li2)
                elif net == "vddq" and side == "p":
                    d.box("li", x1, y0 + li1, x2, y0 + self.height - 0.315)
                else:
                    d.box("li", x1, y0 + li1, x2, y0 + li2)
                    if net is not None:
                        count = max(1, int((li2 - li1 - 0.17) / 0.36 + 1e-6))
                        for index in range(count):
                            d.square("mcon", cx[j], y0 + li1 + 0.085 + 0.36 * index, 0.17)
                        top = li1 + 0.36 * (count - 1) + 0.17
                        self.pin(net, cx[j], li1 - 0.06, top + 0.06)
        self.x = right + 0.5
        return origin, right

    def gate_contact(self, net, x, y):
        d, y0 = self.d, self.y0
        d.box("poly", x - 0.135, y0 + y - 0.165, x + 0.135, y0 + y + 0.165)
        d.square("licon", x, y0 + y, 0.17)
        d.box("li", x - 0.165, y0 + y - 0.085, x + 0.165, y0 + y + 0.085)
        d.square("mcon", x, y0 + y, 0.17)
        self.pin(net, x, y - 0.145, y + 0.145)

    def finish(self, x_end=None):
        """taps, implants, wells and supply pads under every gate so far"""
        d, y0, height = self.d, self.y0, self.height
        x1, x2 = self.x0, x_end if x_end is not None else self.x - 0.5
        d.box("tap", x1, y0 + 0.13, x2, y0 + 0.43)
        d.box("li", x1, y0 + 0.115, x2, y0 + 0.445)
        # the last diffusion can end at x2, as the taps do
        i1, i2 = x1 - IMPLANT_END, x2 + IMPLANT_END
        d.box("psdm", i1, y0, i2, y0 + 0.56)
        d.box("nsdm", i1, y0 + 0.56, i2, y0 + self.nwell_bottom)
        d.box("psdm", i1, y0 + self.nwell_bottom, i2, y0 + height - 0.78)
        d.box("nsdm", i1, y0 + height - 0.78, i2, y0 + height - 0.20)
        d.box("tap", x1, y0 + height - 0.63, x2, y0 + height - 0.33)
        d.box("li", x1, y0 + height - 0.645, x2, y0 + height - 0.315)
        d.box("nwell", x1 - 0.2, y0 + self.nwell_bottom, x2 + 0.2, y0 + height - 0.15)
        x = x1 + 0.3
        while x < x2 - 0.3:
            d.square("licon", x, y0 + 0.28, 0.17)
            d.square("licon", x, y0 + height - 0.48, 0.17)
            x += 0.5
        x = x1 + 0.4
        while x < x2 - 0.3:
            for is_vss, tap_y in ((True, 0.28), (False, height - 0.48)):
                _, via_y = supply_track(height, is_vss)
                d.square("mcon", x, y0 + tap_y, 0.17)
                low, high = min(tap_y, via_y), max(tap_y, via_y)
                d.box("m1", x - 0.13, y0 + low - 0.18, x + 0.13, y0 + high + 0.165)
                d.square("via", x, y0 + via_y, 0.15)
            x += 3.0
        for is_vss in (True, False):
            track, _ = supply_track(height, is_vss)
            d.box("m2", x1, y0 + track[0], x2, y0 + track[1])

    def stub(self, net):
        """met1 pad on each pin of a net that needs no track"""
        for x, y1, y2 in self.pins.get(net, []):
            middle = (y1 + y2) / 2
            self.d.box("m1", x - 0.13, self.y0 + min(y1, middle - 0.18), x + 0.13, self.y0 + max(y2, middle + 0.18))
        x, y1, y2 = self.pins[net][0]
        return x, self.y0 + (y1 + y2) / 2

    def tie(self, net, supply):
        """a gate pin on a supply: met1 up or down to the supply via"""
        for x, y1, y2 in self.pins.get(net, []):
            _, via_y = supply_track(self.height, supply == "vss")
            self.d.box("m1", x - 0.13, self.y0 + min(y1, via_y - 0.165), x + 0.13, self.y0 + max(y2, via_y + 0.165))
            self.d.square("via", x, self.y0 + via_y, 0.15)

    def track(self, net, y, x_extra=()):
        """met2 track at row height y joining every pin of net, and any extra x (for a via coming down)"""
        d, y0 = self.d, self.y0
        xs = list(x_extra)
        for x, y1, y2 in self.pins.get(net, []):
            d.box("m1", x - 0.13, y0 + min(y1, y - 0.16), x + 0.13, y0 + max(y2, y + 0.16))
            d.via1(x, y0 + y)
            xs.append(x)
        d.box("m2", min(xs) - 0.16, y0 + y - 0.13, max(xs) + 0.16, y0 + y + 0.13)
        return min(xs), max(xs)


def inverter(row, a, z, wn, n_fingers, wp, p_fingers):
    n_nets = [("vss" if j % 2 == 0 else z) for j in range(n_fingers + 1)]
    p_nets = [("vddq" if j % 2 == 0 else z) for j in range(p_fingers + 1)]
    return row.gate(n_nets, p_nets, [(a, a)] * max(n_fingers, p_fingers), wn, wp)


def via_stack_2_3(d, x, y):
    """met2 to met3 landing"""
    d.square("via2", x, y, 0.2)
    d.box("m2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    d.box("m3", x - 0.2, y - 0.185, x + 0.2, y + 0.185)


def via_stack_3_4(d, x, y):
    d.square("via3", x, y, 0.2)
    d.box("m3", x - 0.19, y - 0.16, x + 0.19, y + 0.16)
    d.box("m4", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def res_high_po(d, x, y, length, width=0.35):
    """precision poly resistor along x from x, centred on y; returns the two head contact points"""
    head = 2.4
    d.box("poly", x - head, y - width / 2, x + length + head, y + width / 2)
    d.box("polyres", x, y - width / 2, x + length, y + width / 2)
    d.box("rpm", x - head - 0.2, y - 0.64, x + length + head + 0.2, y + 0.64)
    d.box("psdm", x - head - 0.2, y - 0.64, x + length + head + 0.2, y + 0.64)
    d.box("npc", x - head - 0.1, y - 0.30, x + length + head + 0.1, y + 0.30)
    ends = []
    for start in (x - head + 0.08, x + length + 0.32):
        d.box("licon", start, y - 0.095, start + 2.0, y + 0.095)
        d.box("li", start - 0.08, y - 0.17, start + 2.08, y + 0.17)
        for index in range(5):
            d.square("mcon", start + 0.2 + 0.4 * index, y, 0.17)
        d.box("m1", start - 0.05, y - 0.145, start + 2.05, y + 0.145)
        ends.append(start + 1.0)
    return ends


def decap_row(d, x0, y0, fingers):
    """nfets w=5 l=4 with every source and drain on vss; gates on a met1 strip at the top"""
    pitch = 4.0 + 0.28
    cx = [x0 + 0.15 + pitch * j for j in range(fingers + 1)]
    x1, x2 = x0, cx[-1] + 0.15
    d.box("diff", x1, y0 + 0.70, x2, y0 + 5.70)
    d.box("nsdm", x1 - 0.2, y0 + 0.56, x2 + 0.2, y0 + 5.85)
    d.box("tap", x1, y0 + 0.13, x2, y0 + 0.43)
    d.box("psdm", x1 - 0.2, y0, x2 + 0.2, y0 + 0.56)
    d.box("li", x1, y0 + 0.115, x2, y0 + 0.445)
    x = x1 + 0.3
    while x < x2 - 0.2:
        d.square("licon", x, y0 + 0.28, 0.17)
        x += 0.5
    for j, x in enumerate(cx):
        for index in range(14):
            d.square("licon", x, y0 + 0.94 + 0.34 * index, 0.17)
        d.box("li", x - 0.085, y0 + 0.115, x + 0.085, y0 + 5.525)
        if j < fingers:
            left = x + 0.14
            d.box("poly", left, y0 + 0.57, left + 4.0, y0 + 6.15)
            for index in range(8):
                d.square("licon", left + 0.3 + 0.5 * index, y0 + 5.985, 0.17)
    d.box("npc", x1 + 0.1, y0 + 5.80, x2 - 0.1, y0 + 6.17)
    d.box("li", cx[0] + 0.1, y0 + 5.90, cx[-1] - 0.1, y0 + 6.07)
    x = cx[0] + 0.5
    while x < cx[-1] - 0.4:
        d.square("mcon", x, y0 + 5.985, 0.17)
        x += 1.0
    return x1, x2


def ks_buffer(row, bit, inner, outer):
    """k -> kb -> ks, the two inverters of one bit"""
    inverter(row, f"k{bit}", f"kb{bit}", 0.5, inner, 1.0, inner)
    inverter(row, f"kb{bit}", f"ks{bit}", 0.5, outer, 1.0, outer)


def build():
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
    top_y = ROWS * UNIT_H

    # periphery rows below the array
    row_height = 9.0
    y_a = -1.0 - row_height
    y_b = y_a - row_height
    y_resistor = y_b - 1.6
    decap_counts = [19, 19, 19, 19, 19, 20]
    decap_y = [y_b - 3.2 - 6.5 * (index + 1) for index in range(len(decap_counts))]
    y_damp = decap_y[-1] - 6.0
    bottom = y_damp - 0.5

    # trunks: bot and mid on the left, ks and pre on the right
    trunk_x = {}
    for index, bit in enumerate(range(9, 4, -1)):
        trunk_x[f"bot{bit}"] = -4.2 - 1.2 * index
        trunk_x[f"mid{bit}"] = -10.2 - 1.2 * index
        trunk_x[f"ks{bit}"] = width + 4.2 + 0.5 * index
    trunk_x["pre"] = width + 6.7
    left = {name: x for name, x in trunk_x.items() if x < 0}
    right = {name: x for name, x in trunk_x.items() if x > 0}
    left.update({f"ks{bit}": 0.3 for bit in range(5)})

    # ks buffers beside the rows of their bits
    buffer_x = width + 8.5
    buffer_rows = {bit: next(row for row in range(1, ROWS - 1) if row_bits(row) == bit) for bit in range(9, 4, -1)}
    multiples = {bit: (max(1, 2 ** (bit - 5)), 2 ** max(0, bit - 4)) for bit in range(10)}
    buffer_ends = {}
    lsb_row = next(row for row in range(1, ROWS - 1) if row_bits(row) == "lsb")
    buffered_rows = [lsb_row]
    for bit, row in buffer_rows.items():
        gate_row = GateRow(d, buffer_x, row * UNIT_H, UNIT_H, 0.5, 1.0)
        ks_buffer(gate_row, bit, *multiples[bit])
        gate_row.finish()
        gate_row.track(f"kb{bit}", SLOTS[5])
        _, buffer_ends[(row, f"ks{bit}")] = gate_row.track(f"ks{bit}", SLOTS[ROW_SLOTS["ks"]])
        d.label("m1", f"k{bit}", *gate_row.stub(f"k{bit}"))
        buffered_rows.append(row)
    gate_row = GateRow(d, buffer_x, lsb_row * UNIT_H, UNIT_H, 0.5, 1.0)
    for bit in range(4, -1, -1):
        ks_buffer(gate_row, bit, *multiples[bit])
    gate_row.finish()
    for bit in range(5):
        gate_row.track(f"kb{bit}", SLOTS[5])
        _, buffer_ends[(lsb_row, f"ks{bit}")] = gate_row.track(f"ks{bit}", SLOTS[LSB_KS_SLOTS[bit]])
        d.label("m1", f"k{bit}", *gate_row.stub(f"k{bit}"))

    draw_row_buses(d, buses, left, right, buffer_ends)
    for name, x in trunk_x.items():
        draw_trunk(d, x, name, buses)
    for row in range(1, ROWS - 1):
        if row != lsb_row:
            for slot in SHIELD_SLOTS:
                y = row * UNIT_H + SLOTS[slot]
                d.box("m2", -1.9, y - 0.13, width - 0.3, y + 0.13)
                d.via1(-1.5, y)

    # signal path: input chain, driver, restoring stage, outputs
    row_a = GateRow(d, 1.0, y_a, row_height, 2.0, 2.5)
    inverter(row_a, "in", "a", 1.0, 1, 2.0, 1)
    inverter(row_a, "a", "b1", 1.0, 1, 2.0, 1)
    inverter(row_a, "b1", "b2", 1.0, 1, 2.0, 1)
    inverter(row_a, "b2", "g", 1.5, 4, 2.0, 6)
    inverter(row_a, "g", "x", DRIVER_N_WIDTH, DRIVER_N_FINGERS, 2.5, DRIVER_P_FINGERS)
    inverter(row_a, "x", "y", 2.0, 2, 2.5, 8)
    inverter(row_a, "y", "z1", 0.42, 1, 0.84, 1)
    inverter(row_a, "z1", "out_p", 1.0, 1, 2.0, 1)
    row_a.gate(["y", "z2"], ["y", "z2"], [("tg_n", "tg_p")], 0.42, 0.84)
    inverter(row_a, "z2", "out_n", 1.0, 1, 2.0, 1)
    row_a.finish()
    x_strap = row_a.pins["x"][0][0] - 1.5
    a_link = 0.6
    row_a.tie("tg_n", "vddq")
    row_a.tie("tg_p", "vss")
    d.label("m1", "in", *row_a.stub("in"))
    for net, y in (("b1", 1.64), ("b2", 2.04), ("g", 2.44), ("z2", 2.84), ("y", 3.24), ("z1", 3.64)):
        row_a.track(net, y)
    row_a.track("a", 1.2, [a_link])
    for net, y in (("out_p", 4.04), ("out_n", 4.44)):
        x1, _ = row_a.track(net, y)
        d.label("m2", net, x1, y_a + y)
    row_a.track("x", 4.88, [x_strap + 0.5])

    # x: every column strap down to the driver
    d.box("m4", x_strap - 0.4, y_a + 4.88 - 0.4, x_strap + 0.4, 0.0)
    via_stack_3_4(d, x_strap, y_a + 4.88)
    via_stack_2_3(d, x_strap + 0.5, y_a + 4.88)
    d.box("m3", x_strap - 0.2, y_a + 4.88 - 0.2, x_strap + 0.7, y_a + 4.88 + 0.2)

    # precharge pulse
    row_b = GateRow(d, 1.0, y_b, row_height, 2.0, 2.5)
    row_b.gate(["tr", "f"], ["vddq", "f"], [("a", "a")], 0.42, 0.84)
    inverter(row_b, "f", "fb1", 0.42, 1, 0.84, 1)
    inverter(row_b, "fb1", "fd", 0.42, 1, 0.84, 1)
    row_b.gate(["pn", None, "vss"], ["vddq", "pn", "vddq"], [("a", "a"), ("fd", "fd")], 1.0, 1.0)
    inverter(row_b, "pn", "pm", 2.0, 1, 2.0, 2)
    inverter(row_b, "pm", "pre", 2.0, 3, 2.4, 5)
    mim_x = row_b.x + 3.0
    row_b.finish(48.0)
    heads = res_high_po(d, 3.0, y_resistor, 40.0)
    links = [x + 0.5 for x in heads]
    row_b.track("a", 1.2, [a_link])
    row_b.track("tr", 1.64, [links[0]])
    row_b.track("f", 2.08, [mim_x + 5.1])
    for net, y in (("fb1", 2.52), ("fd", 2.92), ("pn", 3.32), ("pm", 3.72)):
        row_b.track(net, y)
    row_b.track("pre", 4.12, [trunk_x["pre"]])
    d.via1(trunk_x["pre"], y_b + 4.12)
    pre_top = min(row * UNIT_H + SLOTS[slot] for (row, name), (slot, _, _) in buses.items() if name == "pre")
    d.box("m1", trunk_x["pre"] - 0.13, y_b + 4.12 - 0.16, trunk_x["pre"] + 0.13, pre_top)

    # a between the rows, on met3 well away from the MIM plates
    for y in (y_a + 1.2, y_b + 1.2):
        via_stack_2_3(d, a_link, y)
    d.box("m3", a_link - 0.2, y_b + 1.2, a_link + 0.2, y_a + 1.2)

    # pulse capacitor, top plate on f
    d.box("m3", mim_x - 0.6, y_b + 0.1, mim_x + 3.14, y_b + 3.64)
    d.box("capm", mim_x, y_b + 0.5, mim_x + 3.0, y_b + 3.5)
    d.square("via2", mim_x - 0.35, y_b + 0.28, 0.2)
    for i in range(4):
        for j in range(4):
            d.square("via3", mim_x + 0.6 + 0.6 * i, y_b + 1.1 + 0.6 * j, 0.2)
    d.box("m4", mim_x + 0.3, y_b + 0.8, mim_x + 4.9, y_b + 3.2)
    via_stack_3_4(d, mim_x + 4.6, y_b + 2.08)
    via_stack_2_3(d, mim_x + 5.1, y_b + 2.08)
    d.box("m3", mim_x + 4.4, y_b + 2.08 - 0.2, mim_x + 5.3, y_b + 2.08 + 0.2)

    # pulse-width resistor, tr to vss
    for x, link, y_to in ((heads[0], links[0], y_b + 1.64), (heads[1], links[1], y_b + 0.28)):
        d.square("via", x, y_resistor, 0.15)
        d.box("m2", x - 0.16, y_resistor - 0.14, link + 0.185, y_resistor + 0.14)
        via_stack_2_3(d, link, y_resistor)
        d.box("m3", link - 0.2, y_resistor, link + 0.2, y_to)
        via_stack_2_3(d, link, y_to)

    # damped decap; its poly resistor runs under the right supply trunks, with met1 back to the vddq trunk
    x_damp = width + 0.3
    for y0, count in zip(decap_y, decap_counts):
        x1, _ = decap_row(d, -0.8, y0, count)
        d.box("m1", x1, y0 + 5.84, x_damp + 0.13, y0 + 6.13)
        d.square("mcon", x1 + 0.2, y0 + 0.28, 0.17)
        d.box("m1", -1.0, y0 + 0.10, x1 + 0.33, y0 + 0.46)
    d.box("m1", x_damp - 0.13, y_damp - 2.6, x_damp + 0.13, decap_y[0] + 6.13)
    x_far = x_damp + DAMP_LENGTH + 1.4
    d.box("poly", x_damp - 0.3, y_damp - 2.5, x_far + 0.6, y_damp + 2.5)
    d.box("polyres", x_damp + 0.3, y_damp - 2.5, x_damp + 0.3 + DAMP_LENGTH, y_damp + 2.5)
    for x in (x_damp, x_far):
        d.box("npc", x - 0.2, y_damp - 2.25, x + 0.2, y_damp + 2.25)
        for index in range(13):
            d.square("licon", x, y_damp - 2.04 + 0.34 * index, 0.17)
        d.box("li", x - 0.085, y_damp - 2.205, x + 0.085, y_damp + 2.205)
        for index in range(11):
            d.square("mcon", x, y_damp - 1.885 + 0.36 * index, 0.17)
    d.box("m1", x_far - 0.13, y_damp - 2.6, x_far + 0.13, y_damp + 2.0)
    d.box("m1", width + 2.7, y_damp + 1.6, x_far + 0.13, y_damp + 2.0)

    # supplies
    rows = [(row * UNIT_H, UNIT_H) for row in range(ROWS)] + [(y_a, row_height), (y_b, row_height)]
    draw_power_trunks(d, -1.5, -3.0, [(y0, height, -3.5, 1.5) for y0, height in rows], (bottom, top_y + 0.8))
    draw_power_trunks(d, width + 1.5, width + 3.0, [(y0, height, width - 0.5, width + 3.5) for y0, height in rows[:ROWS]],
                      (bottom, top_y + 0.8))
    for row in buffered_rows:
        for is_vss in (True, False):
            track, _ = supply_track(UNIT_H, is_vss)
            d.box("m2", width + 3.5, row * UNIT_H + track[0], buffer_x + 0.5, row * UNIT_H + track[1])
    d.label("m1", "vss", -1.5, bottom + 1.0)
    d.label("m1", "vddq", -3.0, bottom + 1.0)
    return layout, top


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout/dtc.gds")
    args = parser.parse_args()
    layout, top = build()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.out)


if __name__ == "__main__":
    main()
