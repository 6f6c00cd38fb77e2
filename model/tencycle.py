"""The model started as the ten-cycle transistor run starts, for the comparison on the phase-step response."""

from pathlib import Path

import numpy as np

from model import logic as rtl
from model import ngspice
from model.loop import Loop
from model.params import LoopParams

CHANNEL_INT = 58
CHANNEL_FRAC = 734003              # 2N = 58.7, as the transistor run
WARM_UP = 5
LIVE = 10


def ten_cycle_setup(params, proportional_step):
    """Codes as the transistor deck presets them: endpoint DTC gain, high gear, kp from the step asked for."""
    # The pedestal is the loop bench's own preset, not the product's, so both runs start from the same code.
    channel = CHANNEL_INT + CHANNEL_FRAC / rtl.FRAC_SCALE
    target = channel / 2 / params.ref_period
    coarse = params.coarse_for(target)
    lsb = (params.dtc_delays[-1] - params.dtc_delays[0]) / (len(params.dtc_delays) - 1)
    kp = proportional_step / params.ref_period * target / abs(params.k1)
    return rtl.Setup(channel=channel, coarse=coarse, fine_word=params.word_for(target, coarse),
                     gain=params.ref_period / lsb, pedestal=int(round(ngspice.PEDESTAL_TIME / lsb)), gear_mode=3,
                     kp_high=kp)


DECK_WORDS = ("CHANNEL_INT", "CHANNEL_FRAC", "COARSE_CODE", "FINE_PRESET", "DTC_GAIN", "DTC_PEDESTAL", "GEAR_MODE",
              "KP_HIGH")


def deck_setup(parameters):
    """The start state that the transistor deck compiles into its logic, from the same parameter words."""
    missing = [name for name in DECK_WORDS if name not in parameters]
    if missing:
        raise ValueError(f"the deck's parameters lack {', '.join(missing)}")
    words = {}
    for name in DECK_WORDS:
        value = parameters[name]
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 0:
            raise ValueError(f"{name} = {value!r} is not a non-negative integer word")
        words[name] = int(value)
    if words["CHANNEL_FRAC"] >= rtl.FRAC_SCALE:
        raise ValueError(f"CHANNEL_FRAC = {words['CHANNEL_FRAC']} does not fit 20 bits")
    if words["DTC_GAIN"] == 0:
        raise ValueError("DTC_GAIN is zero, so the deck has no DTC gain to start from")
    channel = words["CHANNEL_INT"] + words["CHANNEL_FRAC"] / rtl.FRAC_SCALE
    setup = rtl.Setup(channel=channel, coarse=words["COARSE_CODE"],
                      fine_word=words["FINE_PRESET"] / rtl.FINE_SCALE + rtl.SDM_OFFSET_UNITS,
                      gain=words["DTC_GAIN"] / rtl.GAIN_SCALE, pedestal=words["DTC_PEDESTAL"],
                      gear_mode=words["GEAR_MODE"], kp_high=words["KP_HIGH"] / rtl.FINE_SCALE)
    # the gains that the deck leaves at the logic's defaults keep the model's defaults, which are the same words
    for name in ("KI_HIGH", "KP_NORMAL", "KI_NORMAL"):
        if name in parameters:
            setattr(setup, name.lower(), parameters[name] / rtl.FINE_SCALE)
    return setup


async def ten_cycle_case(logic, params, proportional_step, start_error, frequency=None, warm_up=WARM_UP, live=LIVE,
                         setup=None):
    """Phase error at the detector of each live cycle, the first one start_error.

    setup, when given, is the deck's own start state and replaces the one built from params.
    """
    setup = setup or ten_cycle_setup(params, proportional_step)

    # Frozen, the whole run moves with the first edge, so one warm-up pass places the start error exactly.
    trial = Loop(params, logic)
    await trial.start(setup, start_error, frequency=frequency)
    await trial.cycles(warm_up + 1, freeze=warm_up + 1)
    shift = start_error - trial.record().error[warm_up]

    loop = Loop(params, logic)
    await loop.start(setup, start_error + shift, frequency=frequency)
    await loop.cycles(warm_up + live, freeze=warm_up)
    record = loop.record()
    live_cycles = slice(warm_up, warm_up + live)
    counts = np.diff(record.fb_time[warm_up - 1:warm_up + live]) * record.channel / params.ref_period
    return {"errors": record.error[live_cycles], "early": record.early[live_cycles],
            "bank_word": record.bank_word[live_cycles], "dtc_code": record.dtc_code[live_cycles],
            "counts": np.round(counts).astype(int), "kp_high": setup.kp_high}


def ten_cycle_run(params, start_error, folder, setup, frequency=None):
    """Build the RTL in folder and run the ten live cycles from the deck's setup; returns ten_cycle_case's dict."""
    if not isinstance(params, LoopParams):
        raise TypeError("params must be a LoopParams")
    if not isinstance(setup, rtl.Setup):
        raise TypeError("setup must be an rtl.Setup")
    case = ("model.tencycle", "ten_cycle_case", dict(params=params, proportional_step=None, start_error=start_error,
                                                      frequency=frequency, setup=setup))
    return rtl.simulate(Path(folder), [case])[0]
