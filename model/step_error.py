"""Agreement of the model with the transistors on the loop's phase-step response."""

import numpy as np


def step_error_pct(transistor_errors, model_errors):
    """Largest gap between the accumulated changes of phase error, over the transistors' total change, in %.

    Both sequences hold the phase error at the detector, one value a cycle from the first live cycle. Each is
    taken as its change since that first cycle, so a constant offset between the two does not count.
    """
    transistors = _sequence(transistor_errors, "transistor")
    model = _sequence(model_errors, "model")
    if transistors.size != model.size:
        raise ValueError(f"{transistors.size} transistor cycles against {model.size} model cycles")

    transistor_change = transistors - transistors[0]
    model_change = model - model[0]
    total = abs(transistor_change[-1])
    if total == 0:
        raise ValueError("the transistors' phase error did not change, so there is no response to compare")
    return float(np.max(np.abs(model_change - transistor_change)) / total * 100)


def _sequence(values, name):
    if values is None:
        raise ValueError(f"no {name} errors were given")
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2:
        raise ValueError(f"the {name} errors must be a sequence of two cycles or more")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"the {name} errors hold a value that is not a finite number")
    return array
