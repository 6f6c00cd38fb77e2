"""DCO tuning curve and frequency pushing at the channel's coarse code."""

from dataclasses import dataclass

import numpy as np

from .. import dco_tune, ngspice
from ..params import LoopParams
from .common import (ROOT, RunError, child_cpu, grounds, instance, ip_buffer, level_source, packaged_supply,
                     subckt_ports)

FINE_WORD = 256
TAIL_STEP_A = 4e-6          # pulled from the bias output, about 8 % of its current
SUPPLY_STEP_V = 0.03
SETTLE_S = 2.0e-9
RUN_S = 5.0e-9
POINTS_PER_CYCLE = 60


@dataclass
class DcoCurve:
    coarse: int
    f_center: float
    fine_center: float
    k1: float
    k2: float
    k_coarse: float
    cpu_s: float

    def frequency(self, word):
        offset = np.asarray(word, float) - self.fine_center
        return self.f_center + self.k1 * offset + self.k2 * offset * offset


@dataclass
class DcoPushing:
    coarse: int
    fine: int
    frequency_hz: float
    amplitude_v: float          # differential peak
    tail_current_a: float
    df_di_hz_per_a: float       # tail current, through the bias output
    df_dv_vdda_hz_per_v: float  # core, bias and bank pull-ups
    df_dv_drivers_hz_per_v: float
    tail_corner_hz: float       # tail gate low-pass
    cpu_s: float

    @property
    def tail_time_constant_s(self):
        """Start-up time constant of the tail gate once the bypass opens."""
        return 1.0 / (2 * np.pi * self.tail_corner_hz)


def fit_dco_curve(corner):
    # The search starts on the nominal set's band for the channel and makes its first jump with the nominal
    # coarse step, so no probe run at a neighbouring code is needed.
    nominal = LoopParams.nominal()
    with child_cpu() as cpu:
        with dco_tune.TuneSession(corner.header, corner.netlist, corner.folder / "dco_tune") as session:
            fit = dco_tune.fit_dco_from_transistors(corner, session, start=nominal.coarse_for(ngspice.F_TARGET),
                                                    nominal_step=nominal.k_coarse)
    return DcoCurve(coarse=int(fit.coarse), f_center=float(fit.f_center), fine_center=float(fit.fine_center),
                    k1=float(fit.k1), k2=float(fit.k2), k_coarse=float(fit.k_coarse), cpu_s=cpu.seconds)


def code_levels(coarse, fine, dither=0):
    """Logic level of every bank code line for a coarse code and fine word."""
    levels = {f"c{bit}": coarse >> bit & 1 for bit in range(6)}
    levels |= {f"t{unit}": int(unit < fine // 16) for unit in range(31)}
    levels |= {f"b{bit}": fine >> bit & 1 for bit in range(4)}
    levels |= {f"d{unit}": int(unit < dither) for unit in range(3)}
    return levels


def oscillator(corner, coarse, fine, driver_supply="vddc", hold_tank=False, divider=True):
    """The oscillator from its leaves, fed by the bias cell, with the code drivers on their own supply.

    The core's supply goes through vmeter, so i(vmeter) is the tail current.
    """
    lines = [grounds(), packaged_supply("vdda"), packaged_supply(driver_supply)]
    lines.append(level_source("en", "{vdd}"))
    core_ports = subckt_ports(corner, "dco_core")
    if "bypass" in core_ports:
        lines.append(level_source("bypass", "0"))
    lines.append("xbias en vbn vbp vdda vss bias\n")
    lines.append("vmeter vdda vdda_core 0\n")
    lines.append(instance("core", "dco_core", core_ports,
                          {"tank_p": "tank_p", "tank_n": "tank_n", "vbp": "vbp", "en": "en", "bypass": "bypass",
                           "vdda": "vdda_core", "vss": "vss"}))
    # vbn's other consumers in the chip, CML and converter tails, about 40 unit gates
    lines.append("xload_vbn vss vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=40 ad=1.16 as=1.16 pd=8.58 ps=8.58\n")

    # bank codes as the drivers at the banks give them
    # Lines on identical units at one level share a node and a driver of as many buffers. That leaves the
    # tank as it was and takes about 170 transistors out of the deck.
    banks = [corner.netlist, ROOT / "spice" / "plumb_edge.spice", ROOT / "spice" / "cap_bank_fine.spice"]
    merged = {kind for kind, count in (("t", 31), ("d", 3))
              if dco_tune.identical_units(banks, "cap_bank_fine", kind, count)}
    nodes, drivers = {}, {}
    for name, level in code_levels(coarse, fine).items():
        node = f"{name[0]}_{'on' if level else 'off'}" if name[0] in merged else name
        nodes[name] = node
        drivers.setdefault(node, [level, 0])[1] += 1
    for count in sorted({count for _, count in drivers.values() if count > 1}):
        lines.append(dco_tune.parallel_cell("buf_2", count))
    for node, (level, count) in drivers.items():
        cell = "buf_2" if count == 1 else f"buf_2_x{count}"
        lines.append(f"v{node} {node}_src 0 {'{vdd}' if level else 0}\n"
                     + ip_buffer(f"{node}_drv", f"{node}_src", node, driver_supply, cell))
    coarse_codes = " ".join(nodes[f"c{bit}"] for bit in range(6))
    fine_codes = " ".join([nodes[f"t{unit}"] for unit in range(31)] + [nodes[f"b{bit}"] for bit in range(4)]
                          + [nodes[f"d{unit}"] for unit in range(3)])
    lines.append(f"xcoarse tank_p tank_n {coarse_codes} vdda vss cap_bank_coarse\n")
    lines.append(f"xfine tank_p tank_n {fine_codes} vdda vss cap_bank_fine\n")
    if not hold_tank:
        lines.append("xcoil tank_p tank_n vss coil_pi\n")
        if divider:
            lines.append("xdiv tank_p tank_n i_p i_n q_p q_n vbn vdda vss div2_cml\n")
            lines.append(".ic v(i_p)=1.3 v(i_n)=1.8 v(q_p)=1.3 v(q_n)=1.8\n")
        lines.append(".ic v(tank_p)=0.9 v(tank_n)=0.6\n")
    return "".join(lines)


def deck_start(corner, title, klu=True):
    return (ngspice.deck_head(corner, title, klu)
            + f".include {ROOT / 'spice' / 'plumb_edge.spice'}\n")


def tank_frequency(time, difference, settle=SETTLE_S):
    """Frequency and differential peak amplitude of a steady tank waveform after settle."""
    time, difference = np.asarray(time, float), np.asarray(difference, float)
    keep = time >= settle
    if np.count_nonzero(keep) < 20:
        raise RunError("the tank waveform is too short")
    rises = ngspice.crossings(time[keep], difference[keep], 0.0, True)
    if len(rises) < 5:
        raise RunError(f"only {len(rises)} tank cycles after {settle * 1e9:g} ns, the DCO did not start")
    periods = np.diff(rises)
    if np.max(np.abs(periods / np.mean(periods) - 1)) > 0.05:
        raise RunError("the tank period wanders by more than 5 %, the oscillation is not steady")
    cycles = np.arange(len(rises))
    period = np.polyfit(cycles, rises, 1)[0]
    inside = (time >= rises[0]) & (time <= rises[-1])
    amplitude = 0.5 * (np.max(difference[inside]) - np.min(difference[inside]))
    return 1.0 / period, amplitude


def fit_pushing(corner, coarse, fine=FINE_WORD):
    """df/dI of the tail and df/dV of vdda and of the code drivers' supply, one step each from nominal."""
    step = 1.0 / ngspice.F_TARGET / POINTS_PER_CYCLE
    # Sparse 1.3 here: KLU ran no faster and moved the drivers' push by 4 %, a shift of only 16 kHz.
    deck = [deck_start(corner, "DCO pushing: tail current and supplies stepped, one transient each", klu=False),
            oscillator(corner, coarse, fine), "ipush vbp 0 dc 0 ac 1u\n"]

    runs = [("nominal", []),
            ("tail", [f"alter ipush dc = {TAIL_STEP_A:g}"]),
            ("vdda", [f"alter vsup_vdda dc = {corner.vdd + SUPPLY_STEP_V:g}"]),
            ("drivers", [f"alter vsup_vddc dc = {corner.vdd + SUPPLY_STEP_V:g}"])]
    control = [".control"]
    for name, changes in runs:
        control += ["alter ipush dc = 0", f"alter vsup_vdda dc = {corner.vdd:g}",
                    f"alter vsup_vddc dc = {corner.vdd:g}", *changes,
                    f"tran {step / 4:.4e} {RUN_S:.4e} 0 {step:.4e}",
                    "let difference = v(tank_p) - v(tank_n)",
                    f"wrdata pushing_{name}.data difference i(vmeter)", "destroy all"]

    # tail corner from the gate filter, where the core has one
    control += ["ac dec 20 1k 1g", "wrdata pushing_filter.data vdb(xcore.gate) vdb(vbp)", ".endc", ".end", ""]
    deck.append("\n".join(control))
    folder = corner.folder
    _, cpu = ngspice.run_ngspice(corner, "pushing", "".join(deck))

    results = {}
    for name, _ in runs:
        time, (difference, supply_current) = ngspice.read_waves(folder / f"pushing_{name}.data", 2)
        frequency, amplitude = tank_frequency(time, difference)
        current = float(np.mean(supply_current[time >= SETTLE_S]))
        results[name] = (frequency, amplitude, current)

    def slope(name):
        return (results[name][0] - results["nominal"][0]) / SUPPLY_STEP_V

    di = results["tail"][2] - results["nominal"][2]
    if abs(di) < 1e-6:
        raise RunError(f"the tail current moved by only {di * 1e6:.3f} uA with the bias step")
    corner_hz = tail_corner(folder / "pushing_filter.data")
    frequency, amplitude, current = results["nominal"]
    return DcoPushing(coarse=coarse, fine=fine, frequency_hz=frequency, amplitude_v=amplitude, tail_current_a=current,
                      df_di_hz_per_a=(results["tail"][0] - results["nominal"][0]) / di,
                      df_dv_vdda_hz_per_v=slope("vdda"), df_dv_drivers_hz_per_v=slope("drivers"),
                      tail_corner_hz=corner_hz, cpu_s=cpu)


def tail_corner(path):
    """-3 dB frequency from the bias output to the tail gate."""
    frequency, (gate, bias) = ngspice.read_waves(path, 2)
    gain = gate - bias
    below = np.nonzero(gain < gain[0] - 3.0)[0]
    if len(below) == 0:
        raise RunError(f"{path}: the tail gate shows no corner below {frequency[-1]:.3g} Hz")
    index = below[0]
    return float(np.interp(gain[0] - 3.0, [gain[index], gain[index - 1]], [frequency[index], frequency[index - 1]]))
