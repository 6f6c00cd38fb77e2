#!/usr/bin/env python3
"""Merge the parallel devices and capacitors of a flat, capacitance-only extraction into m-multiplied elements."""

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)[a-z]*", re.I)
MOS = re.compile(r"sky130_fd_pr__(special_)?[np]fet", re.I)
MULTIPLIERS = ("m", "mult")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(Exception):
    pass


def number(word):
    match = NUMBER.fullmatch(word.strip("'\"{}"))
    if not match:
        raise NetlistError(f"'{word}' is not a number")
    return float(match[1]) * SCALES[match[2].lower()]


def same(value):
    """A value rounded so that 0.84, 0.840 and 840n compare equal."""
    return float(f"{value:.6g}")


def logical_lines(text):
    """(line number, text) with comments dropped and continuations joined."""
    lines = []
    for line_number, raw in enumerate(text.splitlines(), 1):
        line = re.sub(r"\s\$.*$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {line_number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((line_number, line))
    return lines


class Device:
    def __init__(self, line_number, line):
        words = line.split()
        first = next((index for index, word in enumerate(words) if "=" in word), len(words))
        if first < 4 or any("=" not in word for word in words[first:]):
            raise NetlistError(f"line {line_number}: '{line[:80]}' is not an instance with nodes, a model and parameters")
        self.name, self.nodes, self.model = words[0], words[1:first - 1], words[first - 1]
        self.params = {}
        for word in words[first:]:
            key, _, value = word.partition("=")
            if not key or not value:
                raise NetlistError(f"line {line_number}: '{word}' is not a parameter")
            self.params[key.lower()] = value
        try:
            self.count = round(number(self.params.get("m", "1")) * number(self.params.get("mult", "1")))
            sizes = {key: same(number(value)) for key, value in self.params.items() if key not in MULTIPLIERS}
            # The kit takes w and l in um, so a value under 1e-3 was written in metres.
            sizes |= {key: same(sizes[key] * 1e6) for key in ("w", "l") if 0 < sizes.get(key, 0) < 1e-3}
        except NetlistError as error:
            raise NetlistError(f"line {line_number}: {error}") from None
        if self.count < 1:
            raise NetlistError(f"line {line_number}: {self.name} has a multiplier under 1")

        # drain and source of a MOS are interchangeable, and Magic names them either way round
        if MOS.match(self.model) and len(self.nodes) == 4 and self.nodes[0] > self.nodes[2]:
            self.nodes = [self.nodes[2], self.nodes[1], self.nodes[0], self.nodes[3]]
            sizes = {SWAPPED.get(key, key): value for key, value in sizes.items()}
        self.sizes = sizes
        self.key = (self.model.lower(), tuple(self.nodes), tuple(sorted(sizes.items())))

    def text(self, count, name):
        keys = [key for key in ("w", "l") if key in self.sizes] + sorted(key for key in self.sizes if key not in ("w", "l"))
        params = [f"{key}={self.sizes[key]:g}" for key in keys]
        params += [f"mult={count}", f"m={count}"] if count > 1 else []
        return " ".join([name, *self.nodes, self.model, *params])


def merge(text):
    """The merged netlist and its counts: {'devices': (before, after), 'capacitors': (before, after)}."""
    out, inside = [], None
    counts = Counter()
    lines = logical_lines(text)
    if not lines:
        raise NetlistError("the netlist is empty")
    nets_in, nets_out = set(), set()

    for line_number, line in lines:
        word = line.split()[0].lower()
        if word == ".subckt":
            if inside is not None:
                raise NetlistError(f"line {line_number}: .subckt inside .subckt {inside['name']}")
            parts = line.split()
            if len(parts) < 2:
                raise NetlistError(f"line {line_number}: .subckt with no name")
            inside = {"name": parts[1], "head": line, "devices": {}, "order": [], "capacitors": {}, "others": []}
            nets_in.update(parts[2:])
        elif word == ".ends":
            if inside is None:
                raise NetlistError(f"line {line_number}: .ends with no .subckt")
            out.extend(write_subcircuit(inside, line, counts, nets_out))
            inside = None
        elif word.startswith("."):
            (out if inside is None else inside["others"]).append(line)
        elif inside is None:
            raise NetlistError(f"line {line_number}: '{line[:80]}' lies outside every .subckt")
        elif word[0] == "x":
            device = Device(line_number, line)
            nets_in.update(device.nodes)
            counts["devices_in"] += 1
            if device.key not in inside["devices"]:
                inside["devices"][device.key] = [device, 0]
                inside["order"].append(device.key)
            inside["devices"][device.key][1] += device.count
        elif word[0] == "c":
            parts = line.split()
            if len(parts) != 4:
                raise NetlistError(f"line {line_number}: '{line[:80]}' is not 'Cname a b value'")
            try:
                farads = number(parts[3])
            except NetlistError as error:
                raise NetlistError(f"line {line_number}: {error}") from None
            counts["capacitors_in"] += 1
            if parts[1] != parts[2]:
                pair = tuple(sorted(parts[1:3]))
                inside["capacitors"][pair] = inside["capacitors"].get(pair, 0.0) + farads
                nets_in.update(pair)
        elif word[0] == "r":
            parts = line.split()
            if len(parts) != 4:
                raise NetlistError(f"line {line_number}: '{line[:80]}' is not 'Rname a b value'")
            try:
                number(parts[3])
            except NetlistError as error:
                raise NetlistError(f"line {line_number}: {error}") from None
            nets_in.update(parts[1:3])
            inside["others"].append(line)
            nets_out.update(parts[1:3])
        else:
            raise NetlistError(f"line {line_number}: '{line[:80]}' is no device, capacitor or resistor")

    if inside is not None:
        raise NetlistError(f".subckt {inside['name']} has no .ends")
    if counts["subcircuits"] == 0:
        raise NetlistError("the netlist holds no .subckt")

    if lost := nets_in - nets_out:
        raise NetlistError(f"merging lost the nets {' '.join(sorted(lost)[:5])}")
    return "\n".join(out) + "\n", {"devices": (counts["devices_in"], counts["devices_out"]),
                                   "capacitors": (counts["capacitors_in"], counts["capacitors_out"])}


def write_subcircuit(part, ends, counts, nets_out):
    counts["subcircuits"] += 1
    nets_out.update(part["head"].split()[2:])
    lines = [part["head"], *[line for line in part["others"] if line.startswith(".")]]

    # Magic's order changes from run to run, so groups are sorted and renamed
    for index, key in enumerate(sorted(part["order"])):
        device, count = part["devices"][key]
        lines.append(device.text(count, f"X{index}"))
        nets_out.update(device.nodes)
        counts["devices_out"] += 1
    for index, ((a, b), farads) in enumerate(sorted(part["capacitors"].items())):
        lines.append(f"Cw{index} {a} {b} {farads:.6g}")
        nets_out.update((a, b))
        counts["capacitors_out"] += 1
    lines += [line for line in part["others"] if not line.startswith(".")]
    lines.append(ends)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="flat extraction, as signoff extract writes it")
    parser.add_argument("-o", "--out", required=True, help="merged netlist")
    args = parser.parse_args(argv)
    try:
        text = Path(args.netlist).read_text()
        merged, counts = merge(text)
    except (OSError, NetlistError) as error:
        print(f"merge_extracted: {args.netlist}: {error}", file=sys.stderr)
        return 1

    first = text.splitlines()[0].strip() if text.strip() else ""
    title = first if first.startswith("*") else "* extracted netlist"
    Path(args.out).write_text(f"{title}, parallel devices merged\n* generated by scripts/merge_extracted.py from {args.netlist}\n{merged}")
    (devices_in, devices_out), (caps_in, caps_out) = counts["devices"], counts["capacitors"]
    print(f"{args.out}: {devices_in} devices into {devices_out}, {caps_in} capacitors into {caps_out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
