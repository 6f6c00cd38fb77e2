"""Shared pieces of the loop benches: corner, deck head, ngspice runs and the block fits at a corner."""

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

# DTC gain in the logic carries 2 fraction bits and the reciprocal 23, so that their product over 2^17
# is the gain per half period with 8 fraction bits.
DTC_GAIN_SCALE = 4
FINE_SCALE = 2**16
SDM_OFFSET_UNITS = 1.0                     # the fine modulator's fixed offset of one dither unit

FIT_WORDS = (64.0, 256.0, 448.0)
FINE_MIDDLE = 256.0
COARSE_TOP = 62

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


def corner_from_environment():
    try:
        return Corner(name=os.environ["SIGNOFF_CORNER"], header=Path(os.environ["SIGNOFF_HEADER"]),
                      netlist=Path(os.environ["SIGNOFF_NETLIST"]), folder=Path(os.environ["SIGNOFF_DIR"]),
                      vdd=float(os.environ["SIGNOFF_VDD"]))
    except KeyError as missing:
        raise RunError(f"environment variable {missing} is not set; run through signoff") from None


def cpu_seconds():
    """CPU of this process and of every child it has waited for (ngspice, the tuning runs, iverilog)."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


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


def supplies(*nodes):
    """Pins of the IP's supplies and of the logic's pair, each through the package, grounds included."""
    lines = ["* supplies and grounds through the package\n", "xgnd vss 0 package_ground\n"]
    for node in nodes:
        lines.append(f"vsup_{node} {node}_pin 0 {{vdd}}\nxpkg_{node} {node}_pin {node} vss package_supply\n")
    lines.append("vsup_vddl vddl_pin 0 {vdd}\nxpkg_vddl vddl_pin vddl vssl package_supply\n"
                 "xgnd_l vssl 0 package_ground\n")
    return "".join(lines)


def buffer(name, source, output, rail, ground):
    return f"x{name} {source} {ground} {ground} {rail} {rail} {output} sky130_fd_sc_hd__buf_2\n"


def driver(name, complement, output):
    """One of the logic's output drivers, a kit inverter on the logic's own pair fed with the bit's complement."""
    return f"x{name} {complement} vssl vssl vddl vddl {output} sky130_fd_sc_hd__inv_1\n"


def logic_load(net):
    """The logic's input on a net, one kit inverter on the logic's own pair."""
    return f"xload_{net} {net} vssl vssl vddl vddl {net}_load sky130_fd_sc_hd__inv_1\n"


def driver_bridge(vdd):
    """Models that carry logic bits to the inputs of the logic's drivers, as their complement."""
    return (".model to_complement d_inverter(rise_delay=1p fall_delay=1p)\n"
            f".model to_driver dac_bridge(out_low=0 out_high={vdd:.4f} out_undef={vdd:.4f} t_rise=50p t_fall=50p)\n")


def driver_inputs(name, bits, inputs):
    """Digital bits to the driver inputs, complemented in the digital domain and then bridged.

    A dac_bridge with out_low above out_high steps its output at once instead of ramping, and that step kicked
    the feedback edge back over the logic's threshold, so the complement is taken before the bridge.
    """
    lines = [f"anot_{net} {bit} {net}_n to_complement\n" for bit, net in zip(bits, inputs)]
    lines.append(f"abridge_{name} [{' '.join(f'{net}_n' for net in inputs)}] [{' '.join(inputs)}] to_driver\n")
    return "".join(lines)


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


def measured(log, name, deck_name):
    match = re.search(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not match:
        raise RunError(f"{deck_name}: no value of {name} in the log")
    return float(match.group(1))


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


def fit_dco(corner):
    """Tuning curve around the channel's coarse code, from the transistor DCO at this corner."""
    import dco_tune
    return fit_dco_from_transistors(corner, dco_tune)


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


def fit_dtc(corner, klu=True):
    """DTC delay from its input to the crossing of out_p and out_n, at code 0 and full scale.

    The DTC input is driven as the selector drives it, from vddd, the codes by the logic's drivers, and the
    detector loads the output.
    """
    deck = [deck_head(corner, "DTC delay at code 0 and 1023, driven by kit buffers into the detector", klu),
            supplies("vddd", "vddq")]
    deck.append("vin in_src 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)\n")
    deck.append(buffer("in", "in_src", "in_buf", "vddd", "vss"))
    deck.append("vclk clk_src 0 pulse(0 {vdd} 6n 50p 50p 4.95n 10n)\n")
    deck.append(buffer("clk", "clk_src", "clk", "vddq", "vss"))
    for bit in range(CODE_BITS):
        deck.append(f"vk{bit} k{bit}_src 0 {corner.vdd:.4f}\n")
        deck.append(driver(f"k{bit}", f"k{bit}_src", f"k{bit}"))
    codes = " ".join(f"k{bit}" for bit in range(CODE_BITS))
    deck.append(f"xdtc in_buf {codes} out_p out_n vddq vss dtc\n")
    deck.append("xbbpd clk out_p out_n early late vddq vss bbpd\n")
    control = [".control", "tran 1p 25n 0 5p", "wrdata dtc_code0.data v(in_buf) v(out_p) v(out_n)"]
    control += [f"alter vk{bit} dc = 0" for bit in range(CODE_BITS)]
    control += ["tran 1p 25n 0 5p", "wrdata dtc_code1023.data v(in_buf) v(out_p) v(out_n)", ".endc", ".end", ""]
    deck.append("\n".join(control))
    _, cpu = run_ngspice(corner, "dtc_fit", "".join(deck))
    delays = []
    for code in (0, 1023):
        time_axis, (signal_in, out_p, out_n) = read_waves(corner.folder / f"dtc_code{code}.data", 3)
        in_edges = crossings(time_axis, signal_in, corner.vdd / 2)
        differential = out_p - out_n
        rising = differential[np.searchsorted(time_axis, in_edges[1]) - 1] < 0
        out_edges = crossings(time_axis, differential, 0.0, rising)
        per_edge = []
        for edge in in_edges[1:]:
            after = out_edges[out_edges > edge]
            if len(after) == 0:
                raise RunError(f"dtc_fit: no output crossing after the input edge at {edge * 1e9:.3f} ns")
            per_edge.append(after[0] - edge)
        delays.append(float(np.mean(per_edge)))
    lsb = (delays[1] - delays[0]) / 1023
    if not 0.05e-12 < lsb < 1e-12:
        raise RunError(f"dtc_fit: {lsb * 1e12:.4f} ps a code is outside any sensible DTC")
    return delays[0], lsb, rising, cpu


def reference_wave(first_rise, period, swing, edge):
    """PWL of a square wave that starts at its mean and rises through it at first_rise."""
    half = period / 2
    points = [(0.0, swing / 2), (first_rise, swing / 2), (first_rise + edge / 2, swing),
              (first_rise + half - edge / 2, swing), (first_rise + half + edge / 2, 0.0),
              (first_rise + period - edge / 2, 0.0), (first_rise + period + edge / 2, swing)]
    text = " ".join(f"{time:.6e} {value:g}" for time, value in points)
    return f"pwl({text} r={first_rise + edge / 2:.6e})"


