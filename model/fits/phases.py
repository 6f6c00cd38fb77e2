"""Spacing of the four feedback phases: divide-by-2, converters, counter and selector at the corner."""

import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from .. import ngspice
from .common import RunError, grounds, ip_buffer, level_source, logic_buffer, packaged_supply

TANK_AMPLITUDE = 0.5          # a side, so 1.0 V differential peak as the DCO gives it
TANK_COMMON = 0.9
RESET_RELEASE = 4e-9
POINTER_HOLD = 3e-9           # after the expected feedback edge, well before the next window opens
COUNTS = 3
TAIL = 0.1e-9                 # after the last expected feedback edge, which came 0.30 to 0.49 ns early at every corner
POINTS_PER_CYCLE = 40


@dataclass
class PhaseFit:
    half_period_s: float
    errors_s: np.ndarray                            # feedback edge of each pointer against an even grid, mean removed
    spacings_s: np.ndarray                          # pointer k to k + 1 as the feedback edge sees it
    phase_spacings_s: np.ndarray = field(repr=False)  # the four CMOS phases alone
    delays_s: np.ndarray = field(repr=False)          # phase k to fb
    worst_error_s: float
    seed: str
    cpu_s: float


def pointer_wave(vdd, first_fb, count_time, bit):
    """PWL of one pointer bit: pointer n from POINTER_HOLD after the expected n-th feedback edge, so the first
    edge is pointer 0's."""
    points = [(0.0, 0.0)]
    for count in range(1, COUNTS + 1):
        pointer = count % 4
        change = first_fb + (count - 1) * count_time + POINTER_HOLD
        before = (count - 1) % 4 >> bit & 1
        points += [(change, vdd * before), (change + 50e-12, vdd * (pointer >> bit & 1))]
    return "pwl(" + " ".join(f"{time:.5e} {value:g}" for time, value in points) + ")"


def phases_deck(corner, frequency):
    vdd = corner.vdd
    half = 0.5 / frequency
    count_time = 56 * half
    # The first edge comes 12 ph0 cycles after the synchroniser lets go, with pointer 0.
    first_fb = RESET_RELEASE + 14 * 2 * 2 * half
    deck = [ngspice.deck_head(corner, "four phases: divide-by-2, converters, counter and selector, pointer stepped"),
            grounds(), packaged_supply("vdda"), packaged_supply("vddd"),
            level_source("en", "{vdd}"), "xbias en vbn vbp vdda vss bias\n",
            f"vtank_p src_p 0 sin({TANK_COMMON} {TANK_AMPLITUDE} {frequency:.6e} 0 0 0)\n",
            f"vtank_n src_n 0 sin({TANK_COMMON} {TANK_AMPLITUDE} {frequency:.6e} 0 0 180)\n",
            "rsrc_p src_p tank_p 100\nrsrc_n src_n tank_n 100\n",
            "xdiv tank_p tank_n i_p i_n q_p q_n vbn vdda vss div2_cml\n",
            "xbuf_i i_p i_n out_i_p out_i_n vbn vdda vss cml_buffer\nxbuf_q q_p q_n out_q_p out_q_n vbn vdda vss cml_buffer\n",
            "cl_i_p out_i_p vss 200f\ncl_i_n out_i_n vss 200f\ncl_q_p out_q_p vss 200f\ncl_q_n out_q_n vss 200f\n",
            "xconv0 i_p i_n ph0 vbn vddd vss cml_to_cmos\nxconv1 q_p q_n ph1 vbn vddd vss cml_to_cmos\n",
            "xconv2 i_n i_p ph2 vbn vddd vss cml_to_cmos\nxconv3 q_n q_p ph3 vbn vddd vss cml_to_cmos\n",
            "xcount ph0 modulus rstn tc mid vddd vss mmd_tspc\n",
            "xselect ph0 ph1 ph2 ph3 tc mid ptr0 ptr1 rstn fb vddd vss phase_select\n",
            "* feedback load: DTC input stage and the logic's clock buffer\n",
            ip_buffer("fb_dtc", "fb", "fb_dtc", "vddq", "inv_4"), logic_buffer("fb_clk", "fb", "fb_clk", "clkbuf_2"),
            level_source("modulus", "0"),
            f"vrstn rstn_src 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 50e-12:.4e} {vdd})\n",
            logic_buffer("rstn_drv", "rstn_src", "rstn")]
    for bit in range(2):
        deck.append(f"vptr{bit} ptr{bit}_src 0 {pointer_wave(vdd, first_fb, count_time, bit)}\n")
        deck.append(logic_buffer(f"ptr{bit}_drv", f"ptr{bit}_src", f"ptr{bit}"))
    deck.append(".ic v(i_p)=1.3 v(i_n)=1.8 v(q_p)=1.3 v(q_n)=1.8\n")
    stop = first_fb + COUNTS * count_time + TAIL
    step = 1.0 / frequency / POINTS_PER_CYCLE
    deck.append("\n".join([".control", f"tran {step / 4:.4e} {stop:.5e} 0 {step:.4e}",
                           "wrdata phases.data v(ph0) v(ph1) v(ph2) v(ph3) v(fb) v(ptr0) v(ptr1)",
                           ".endc", ".end", ""]))
    return "".join(deck)


def analyse(time, waves, vdd, half):
    """Phase spacings and the delay of each pointer's path to fb, from the run's waveforms."""
    phases = [ngspice.crossings(time, wave, vdd / 2, True) for wave in waves[:4]]
    fb = ngspice.crossings(time, waves[4], vdd / 2, True)
    if len(fb) < 4:
        raise RunError(f"phases: only {len(fb)} feedback edges")
    gaps = np.diff(fb) / half
    if np.any(np.abs(gaps - np.round(gaps)) > 0.25) or np.any(np.abs(gaps - 56) > 3.5):
        raise RunError(f"phases: feedback edges {np.round(gaps, 2)} half periods apart, not one count each")

    # phase spacings over whole ph0 cycles from the first feedback edge on
    starts = phases[0][(phases[0] > fb[0]) & (phases[0] < fb[-1] - 4 * half)]
    offsets = np.zeros(4)
    for k in range(1, 4):
        following = np.array([phases[k][phases[k] > start][0] for start in starts])
        offsets[k] = np.mean(following - starts) - k * half
    phase_spacings = half + np.diff(np.concatenate([offsets, [offsets[0]]]))

    # delay of each pointer's path, from its launching phase edge to fb
    # The first edge, about 9 ns after the reset lets go, serves pointer 0. It matched a later pointer 0 edge
    # to within 0.1 ps at every corner, so no fifth count is run for it.
    pointer_bits = [np.interp(fb - 2 * half, time, wave) > vdd / 2 for wave in waves[5:7]]
    pointers = pointer_bits[0].astype(int) + 2 * pointer_bits[1].astype(int)
    delays = [[] for _ in range(4)]
    for edge, pointer in zip(fb, pointers):
        before = phases[pointer][phases[pointer] < edge]
        if len(before) == 0:
            raise RunError(f"phases: no edge of phase {pointer} before fb at {edge * 1e9:.3f} ns")
        delays[pointer].append(edge - before[-1])
    if any(len(entry) == 0 for entry in delays):
        raise RunError(f"phases: pointers seen {sorted(set(pointers.tolist()))}, need all four")
    delays = np.array([np.mean(entry) for entry in delays])
    errors = offsets + delays
    errors -= np.mean(errors)
    spacings = half + np.diff(np.concatenate([errors, [errors[0]]]))
    return errors, spacings, phase_spacings, delays


def fit_phases(corner, frequency=ngspice.F_TARGET):
    half = 0.5 / frequency
    _, cpu = ngspice.run_ngspice(corner, "phases", phases_deck(corner, frequency))
    time, waves = ngspice.read_waves(corner.folder / "phases.data", 7)
    errors, spacings, phase_spacings, delays = analyse(time, waves, corner.vdd, half)
    seed = re.search(r"^\s*\.option\s+seed\s*=\s*(\S+)", corner.header.read_text(), re.M | re.I)
    return PhaseFit(half_period_s=half, errors_s=errors, spacings_s=spacings, phase_spacings_s=phase_spacings,
                    delays_s=delays, worst_error_s=float(np.max(np.abs(errors))),
                    seed=seed.group(1) if seed else "", cpu_s=cpu)


def mismatch_corner(corner, seed):
    """The corner with device mismatch switched on and its own seed, in a folder of its own."""
    header = corner.header.read_text()
    header = re.sub(r"^\s*\.param\s+MC_MM_SWITCH\s*=\s*\S+", ".param MC_MM_SWITCH=1", header, flags=re.M | re.I)
    header = re.sub(r"^\s*\.option\s+seed\s*=.*$", "", header, flags=re.M | re.I)
    if "MC_MM_SWITCH=1" not in header:
        raise RunError(f"{corner.header} has no MC_MM_SWITCH parameter to switch mismatch on")
    folder = Path(corner.folder) / f"mismatch_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text(header + f"\n.option seed={int(seed)}\n")
    return replace(corner, header=path, folder=folder)


def worst_phases(fits):
    """The fit whose feedback edge lies furthest from the even grid, over mismatch samples."""
    fits = list(fits)
    if not fits:
        raise RunError("no phase fit to choose from")
    if any(not np.all(np.isfinite(fit.errors_s)) for fit in fits):
        raise RunError("a phase fit holds a value that is not finite")
    return max(fits, key=lambda fit: fit.worst_error_s)
