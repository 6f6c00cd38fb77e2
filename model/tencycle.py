"""The model started as the ten-cycle transistor run starts, for the comparison on the phase-step response."""

from pathlib import Path

import numpy as np

from model import logic as rtl
from model.fits.common import benchlib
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
                     gain=params.ref_period / lsb, pedestal=int(round(benchlib.PEDESTAL_TIME / lsb)), gear_mode=3,
                     kp_high=kp)


async def ten_cycle_case(logic, params, proportional_step, start_error, frequency=None, warm_up=WARM_UP, live=LIVE):
    """Phase error at the detector of each live cycle, the first one start_error."""
    setup = ten_cycle_setup(params, proportional_step)

    # Frozen, the whole run moves with the first edge, so one warm-up pass places the start error exactly.
    trial = Loop(params, logic)
    await trial.start(setup, start_error, frequency=frequency)
    await trial.cycles(warm_up + 1, freeze=warm_up + 1)
    shift = start_error - trial.record().error[warm_up]

    loop = Loop(params, logic)
    await loop.start(setup, start_error + shift, frequency=frequency)
    await loop.cycles(warm_up + live, freeze=warm_up)
    record = loop.record()
    return {"errors": record.error[warm_up:warm_up + live], "early": record.early[warm_up:warm_up + live],
            "bank_word": record.bank_word[warm_up:warm_up + live], "kp_high": setup.kp_high}


def ten_cycle_errors(params, proportional_step, start_error, folder, frequency=None):
    """Build the RTL in folder and return the model's per-cycle errors of the ten live cycles, in seconds."""
    if not isinstance(params, LoopParams):
        raise TypeError("params must be a LoopParams")
    case = ("model.tencycle", "ten_cycle_case", dict(params=params, proportional_step=proportional_step,
                                                      start_error=start_error, frequency=frequency))
    result = rtl.simulate(Path(folder), [case])[0]
    return np.asarray(result["errors"], dtype=float)
