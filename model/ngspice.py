"""The ngspice runner and the deck helpers shared by the block fits and the loop benches, with the loop's constants."""

import os
import re
import resource
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

REF_PERIOD = 10e-9
CHANNEL_INT = 58
CHANNEL_FRAC = 734003                      # 0.7 in 20 bits, so 2N = 58.7
CHANNEL = CHANNEL_INT + CHANNEL_FRAC / 2**20
F_TARGET = CHANNEL / 2 / REF_PERIOD        # 2.935 GHz
PEDESTAL_TIME = 10e-12

STDCELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CODE_BITS = 10


class RunError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    header: Path
    netlist: Path
    folder: Path
    vdd: float


def deck_head(corner, title, klu=True):
    header = corner.header.read_text()
    lines = [f"* {title}", f".include {corner.header}"]
    if not re.search(r"^\s*\.param\s+vdd\s*=", header, re.M | re.I):
        lines.append(f".param vdd={corner.vdd}")
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    # KLU gives the same edges as Sparse 1.3 to a few fs and runs the whole loop deck about a fifth faster. It
    # stopped the settling run's divider fit on the packaged ground, where Sparse runs, so that run keeps Sparse.
    lines += [f".include {corner.netlist}", f".include {ROOT / 'benches' / 'package.spice'}",
              f".include {Path(pdk) / STDCELLS}", ".option method=trap klu" if klu else ".option method=trap", ""]
    return "\n".join(lines)


def run_ngspice(corner, name, deck):
    """Run one deck in the corner's folder; returns its log and the CPU seconds it took."""
    folder = corner.folder
    # A .spiceinit here replaces signoff's, so it repeats its settings; ng_nomodcheck keeps a long start-up
    # device in bias from stopping the slow corner on a model parameter check.
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    log_path.write_text(log)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    # The Icarus shim reports a time reversal when ngspice rejects a step after the logic has run to a
    # feedback edge. The edge keeps its time, which the calibration run checks, so the message is counted.
    reversals = len(re.findall(r"time reversal .* in Icarus Shim VPI", log))
    checked = re.sub(r"^Error: time reversal .* in Icarus Shim VPI!$", "", log, flags=re.M)
    # "simulation interrupted" is left out too: the loop run is stopped on purpose after lock.
    failure = re.search(r"^.*(error|timestep too small|singular matrix|aborted).*$", checked, re.M | re.I)
    if result.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit status {result.returncode}"
        raise RunError(f"{name}: ngspice failed ({reason}); see {log_path}")
    if reversals:
        print(f"note: {name}: the Icarus shim reported {reversals} time reversals")
    return log, cpu


def crossings(time, value, level, rising=True):
    above = value > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def read_waves(path, count):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RunError(f"{path}: {error}") from None
    if table.shape[1] != 2 * count or table.shape[0] < 10:
        raise RunError(f"{path}: unexpected shape {table.shape}")
    return table[:, 0], [table[:, 2 * index + 1] for index in range(count)]
