"""DCO tuning points at one corner from the transistor DCO, and the quadratic fit at the channel's coarse code."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .ngspice import F_TARGET, RunError

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "dco_tune.sp"
FINE_MAX = 511
COARSE_MAX = 63

# the tank is left to settle for this long after the kick
SETTLE_S = 1.8e-9
MIN_CYCLES = 4

FIT_WORDS = (64.0, 256.0, 448.0)
FINE_MIDDLE = 256.0
COARSE_TOP = 62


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


@dataclass
class DcoFit:
    coarse: int
    f_center: float
    fine_center: float
    k1: float
    k2: float
    k_coarse: float
    source: str

    def frequency(self, word):
        offset = word - self.fine_center
        return self.f_center + self.k1 * offset + self.k2 * offset * offset

    def word_for(self, frequency):
        """Fine bank word (in LSB) that gives frequency, on the fitted curve."""
        words = np.linspace(0, 514, 51401)
        error = np.abs(self.frequency(words) - frequency)
        best = int(np.argmin(error))
        if best in (0, len(words) - 1):
            raise RunError(f"{frequency / 1e9:.6f} GHz is outside the fine range of coarse code {self.coarse}")
        return words[best]


def fit_dco_from_transistors(corner, tune, start=32, attempts=4, nominal_step=None):
    """Quadratic over the fine range at the coarse code whose middle lies nearest the channel.

    Every code is simulated at three fine words in one run. The first jump takes the coarse step from code
    start + 1 at mid word, or nominal_step when given, and later ones from the codes already measured. Code
    start + 1 is still run when the nominal step leaves the search on its first code.
    """
    words = np.array(FIT_WORDS)
    middles, fitted = {}, set()
    coarse = start
    for _ in range(attempts):
        frequency = np.asarray(tune.frequencies(corner, coarse, words), float)
        k2, k1, f_center = np.polyfit(words - FINE_MIDDLE, frequency, 2)
        middles[coarse] = f_center
        fitted.add(coarse)
        if len(middles) == 1 and (nominal_step is None or round((F_TARGET - f_center) / nominal_step) == 0):
            middles[coarse + 1] = tune.frequencies(corner, coarse + 1, [FINE_MIDDLE])[0]
        others = [code for code in middles if code != coarse]
        if others:
            nearest = min(others, key=lambda code: abs(code - coarse))
            step = (middles[nearest] - f_center) / (nearest - coarse)
        else:
            step = nominal_step
        if step >= 0:
            raise RunError(f"coarse step near code {coarse} is not negative ({step / 1e6:.2f} MHz)")
        move = int(round((F_TARGET - f_center) / step))
        if move == 0:
            return DcoFit(coarse=coarse, f_center=f_center, fine_center=FINE_MIDDLE, k1=k1, k2=k2, k_coarse=step,
                          source="transistors")
        coarse = min(max(coarse + move, 0), COARSE_TOP)
        if coarse in fitted:
            raise RunError(f"coarse search returned to code {coarse} without reaching the channel")
    raise RunError(f"no coarse code within half a step of {F_TARGET / 1e9:.4f} GHz after {attempts} fits")
