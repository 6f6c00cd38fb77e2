"""Pieces shared by the block fits."""

import re
import resource
from contextlib import contextmanager
from dataclasses import fields, is_dataclass
from pathlib import Path

import numpy as np

from ..dco_tune import subckt_body
from ..ngspice import RunError

ROOT = Path(__file__).resolve().parents[2]

BOLTZMANN = 1.380649e-23


class ChildCpu:
    seconds = 0.0


@contextmanager
def child_cpu():
    """CPU seconds of every child process started inside the block."""
    record = ChildCpu()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    yield record
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    record.seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def subckt_ports(corner, name):
    """Port names of a subcircuit, from the corner's netlist or else from spice/."""
    sources = [corner.netlist, ROOT / "spice" / "plumb_edge.spice", ROOT / "spice" / f"{name}.spice"]
    for path in sources:
        text = Path(path).read_text(errors="replace")
        text = re.sub(r"\n\+", " ", text)
        match = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
        if match:
            return match.group(1).split()
    raise RunError(f"no subcircuit {name} in {corner.netlist} or spice/")


def instance(name, cell, ports, connections, default=None):
    """One subcircuit line, ports connected by name; an unknown port goes to default or fails."""
    nodes = []
    for port in ports:
        if port in connections:
            nodes.append(connections[port])
        elif default is not None:
            nodes.append(default(port))
        else:
            raise RunError(f"{cell}: no connection given for port {port}")
    return f"x{name} {' '.join(nodes)} {cell}\n"


def top_wire_load(net):
    """The analog top's estimated wire load on one of its nets, as a capacitor line to vss."""
    body = subckt_body((ROOT / "spice" / "plumb_edge.spice").read_text(errors="replace"), "plumb_edge") or []
    for line in body:
        tokens = line.split()
        if tokens[:3] == [f"cw_{net}", net, "vss"] and len(tokens) == 4:
            return " ".join(tokens) + "\n"
    raise RunError(f"plumb_edge has no wire load cw_{net} on {net}")


def packaged_supply(node, pin_value="{vdd}"):
    """An IP supply pin through the package, decoupled to the IP's ground vss."""
    return f"vsup_{node} {node}_pin 0 {pin_value}\nxpkg_{node} {node}_pin {node} vss package_supply\n"


def grounds():
    """vss back to the board through the package, and the logic's own pair vddl and vssl."""
    return ("xgnd vss 0 package_ground\n"
            "vsup_vddl vddl_pin 0 {vdd}\nxpkg_vddl vddl_pin vddl vssl package_supply\nxgnd_l vssl 0 package_ground\n")


def logic_buffer(name, source, output, cell="buf_2"):
    """A kit cell on the logic's supply pair, standing in for one of the logic's drivers or loads."""
    return f"x{name} {source} vssl vssl vddl vddl {output} sky130_fd_sc_hd__{cell}\n"


def ip_buffer(name, source, output, supply, cell="buf_2"):
    return f"x{name} {source} vss vss {supply} {supply} {output} sky130_fd_sc_hd__{cell}\n"


def level_source(name, level):
    """A fixed logic level through a kit buffer, as the logic would drive it."""
    return f"v{name} {name}_src 0 {level}\n" + logic_buffer(f"{name}_drv", f"{name}_src", name)


def read_noise_table(path, columns=2):
    """Frequency and one or more spectra from a wrdata file of a noise run."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RunError(f"{path}: {error}") from None
    if table.shape[0] < 3 or table.shape[1] != 2 * (columns - 1) or not np.all(np.isfinite(table)):
        raise RunError(f"{path}: unexpected noise table of shape {table.shape}")
    return table[:, 0], [table[:, 2 * index + 1] for index in range(columns - 1)]


def figures(result):
    """Scalar fields of a fit result, for printing."""
    if not is_dataclass(result):
        raise TypeError("a fit result is a dataclass")
    values = {}
    for item in fields(result):
        value = getattr(result, item.name)
        if isinstance(value, (int, float, np.floating, np.integer)) and not isinstance(value, bool):
            values[item.name] = f"{float(value):.6g}"
        elif isinstance(value, (str, bool)):
            values[item.name] = str(value)
        elif isinstance(value, (list, tuple, np.ndarray)) and np.size(value) <= 8:
            values[item.name] = " ".join(f"{float(entry):.6g}" for entry in np.ravel(value))
    return values


def as_plain(value):
    """A fit result as JSON-ready lists, numbers and strings, arrays and nested results included."""
    if is_dataclass(value):
        return {item.name: as_plain(getattr(value, item.name)) for item in fields(value)}
    if isinstance(value, dict):
        return {str(key): as_plain(entry) for key, entry in value.items()}
    if isinstance(value, (list, tuple, np.ndarray)):
        return [as_plain(entry) for entry in np.asarray(value, dtype=object).tolist()] \
            if isinstance(value, np.ndarray) else [as_plain(entry) for entry in value]
    if isinstance(value, (np.floating, np.integer, np.bool_)):
        return value.item()
    if isinstance(value, Path):
        return str(value)
    return value
