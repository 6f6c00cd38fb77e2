"""DCO frequency at a held code as the die moves over the temperature and supply ranges."""

import re
from dataclasses import dataclass

from .. import ngspice
from .common import RunError
from .dco import POINTS_PER_CYCLE, RUN_S, SETTLE_S, deck_start, oscillator, tank_frequency

TEMPERATURES = (-40.0, 125.0)
SUPPLY_SPAN = 0.05                   # either way of 1.8 V


@dataclass
class DcoDrift:
    coarse: int
    fine: int
    temperature: float               # the corner's own, where band search ran
    supply: float
    frequency_hz: float
    up_hz: float                     # largest rise over every other (temperature, supply)
    down_hz: float                   # largest fall, a negative number
    up_at: str
    down_at: str
    cpu_s: float


def corner_temperature(corner):
    match = re.search(r"^\s*\.temp\s+(\S+)", corner.header.read_text(), re.M | re.I)
    if not match:
        raise RunError(f"{corner.header} sets no .temp")
    return float(match.group(1))


def die_states(temperature, supply):
    """The corner first, then the four ends of the ranges, where the tank moves furthest."""
    supplies = (round(1.8 * (1 - SUPPLY_SPAN), 4), round(1.8 * (1 + SUPPLY_SPAN), 4))
    ends = [(end_temperature, end_supply) for end_temperature in TEMPERATURES for end_supply in supplies]
    return [(temperature, supply)] + [state for state in ends if state != (temperature, supply)]


def fit_drift(corner, coarse, fine):
    """Tank frequency at one code for the corner and every other crossing, one transient each.

    The coil, banks, core and bias all move with temperature. vdda and the code drivers' supply move
    together, because in the chip the bank code drivers sit on vdda.
    """
    temperature = corner_temperature(corner)
    states = die_states(temperature, corner.vdd)
    step = 1.0 / ngspice.F_TARGET / POINTS_PER_CYCLE
    deck = [deck_start(corner, "DCO drift: one code over the die's temperature and supply range", klu=False),
            oscillator(corner, coarse, fine)]
    control = [".control"]
    for index, (state_temperature, state_supply) in enumerate(states):
        control += [f"option temp = {state_temperature:g}",
                    f"alter vsup_vdda dc = {state_supply:g}", f"alter vsup_vddc dc = {state_supply:g}",
                    f"tran {step / 4:.4e} {RUN_S:.4e} 0 {step:.4e}",
                    "let difference = v(tank_p) - v(tank_n)",
                    f"wrdata drift_{index}.data difference", "destroy all"]
    control += [".endc", ".end", ""]
    deck.append("\n".join(control))
    _, cpu = ngspice.run_ngspice(corner, "drift", "".join(deck))

    frequencies = []
    for index in range(len(states)):
        time, (difference,) = ngspice.read_waves(corner.folder / f"drift_{index}.data", 1)
        frequencies.append(tank_frequency(time, difference, SETTLE_S)[0])
    moves = [frequency - frequencies[0] for frequency in frequencies]
    rise = max(range(1, len(states)), key=lambda index: moves[index])
    fall = min(range(1, len(states)), key=lambda index: moves[index])

    def label(index):
        return f"{states[index][0]:g} C {states[index][1]:g} V"

    return DcoDrift(coarse=coarse, fine=fine, temperature=temperature, supply=corner.vdd,
                    frequency_hz=frequencies[0], up_hz=max(moves[rise], 0.0), down_hz=min(moves[fall], 0.0),
                    up_at=label(rise), down_at=label(fall), cpu_s=cpu)
