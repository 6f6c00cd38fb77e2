import re
from pathlib import Path

import numpy as np

PACKAGE = Path(__file__).resolve().parents[1] / "benches" / "package.spice"
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def elements(name):
    text = PACKAGE.read_text()
    body = re.search(rf"^\.subckt {name} (.*?)\n(.*?)^\.ends", text, re.M | re.S)
    ports = body.group(1).split()
    parts = []
    for line in body.group(2).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        value = re.fullmatch(r"([0-9.]+)([a-z]?)", words[3].lower())
        parts.append((words[0][0].lower(), words[1], words[2], float(value.group(1)) * UNITS[value.group(2)]))
    return ports, parts


def impedance(frequency, ports, parts):
    """Impedance from the die's ground to the board, by nodal analysis of the subcircuit."""
    chip, board = ports
    nodes = sorted({node for _, a, b, _ in parts for node in (a, b)} - {board})
    index = {node: position for position, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)), complex)
    omega = 2j * np.pi * frequency
    for kind, a, b, value in parts:
        admittance = {"r": 1 / value, "c": omega * value, "l": 1 / (omega * value)}[kind]
        for first, second in ((a, b), (b, a)):
            if first in index:
                matrix[index[first], index[first]] += admittance
                if second in index:
                    matrix[index[first], index[second]] -= admittance
    current = np.zeros(len(nodes), complex)
    current[index[chip]] = 1
    return abs(np.linalg.solve(matrix, current)[index[chip]])


def test_ground_mode_damped_by_the_paddle():
    ports, parts = elements("package_ground")
    bond = next(value for kind, _, _, value in parts if kind == "l")
    paddle = max(value for kind, _, _, value in parts if kind == "c")
    peak = max(impedance(frequency, ports, parts) for frequency in np.logspace(8, 11, 601))
    # Q near 1: no peak far above the mode's characteristic impedance
    assert peak < 2 * np.sqrt(bond / paddle)


def test_ground_keeps_capacitance_on_the_die_side():
    (chip, board), parts = elements("package_ground")
    assert any(kind == "c" and {a, b} == {chip, board} for kind, a, b, _ in parts)


def test_ground_at_low_frequency_is_the_bond_wire():
    ports, parts = elements("package_ground")
    assert abs(impedance(1e3, ports, parts) - 0.2) < 1e-3
