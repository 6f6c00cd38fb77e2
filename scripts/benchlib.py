"""Shared pieces of the loop benches: corner, deck head, ngspice runs and the block fits at a corner."""

import dataclasses
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.append(str(ROOT))

# The ngspice runner, the deck head, the loop's constants and the DCO's transistor fit live in the model package,
# which the block fits share; they are named here so that the scripts keep taking them from benchlib.
from model.dco_tune import COARSE_TOP, FINE_MIDDLE, FIT_WORDS, DcoFit, fit_dco_from_transistors  # noqa: E402,F401
from model.ngspice import (CHANNEL, CHANNEL_FRAC, CHANNEL_INT, CODE_BITS, F_TARGET, PEDESTAL_TIME,  # noqa: E402,F401
                           REF_PERIOD, STDCELLS, Corner, RunError, crossings, deck_head, read_waves, run_ngspice)

# DTC gain in the logic carries 2 fraction bits and the reciprocal 23, so that their product over 2^17
# is the gain per half period with 8 fraction bits.
DTC_GAIN_SCALE = 4
FINE_SCALE = 2**16
SDM_OFFSET_UNITS = 1.0                     # the fine modulator's fixed offset of one dither unit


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


def fit_in_folder(function, corner, name):
    """One of the model's block fits in a subfolder of the run, and the CPU that it took in this process.

    Its decks, logs and .spiceinit stay apart from those of the bench's own decks.
    """
    corner = dataclasses.replace(corner, folder=corner.folder / name)
    corner.folder.mkdir(parents=True, exist_ok=True)
    before = cpu_seconds()
    result = function(corner)
    return result, cpu_seconds() - before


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


def measured(log, name, deck_name):
    match = re.search(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not match:
        raise RunError(f"{deck_name}: no value of {name} in the log")
    return float(match.group(1))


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


