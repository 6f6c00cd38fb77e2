"""Analog side of the loop on fitted parameters, shared by the model loop and the logic cases."""

import math


def dco_frequency(params, word, coarse, offset_hz=0.0):
    """Fitted tuning curve at a bank word in LSB, as a plain float so the edge loops stay fast."""
    offset = word - params.fine_center
    return (params.f_center + params.k1 * offset + params.k2 * offset * offset
            + params.k_coarse * (coarse - params.coarse) + offset_hz)


def tail_hz(params, since_enable):
    """DCO frequency still to come from the tail's start-up, since_enable seconds after the enable."""
    return params.tail_step_hz * math.exp(-since_enable / params.tail_tau)


class DcoPhase:
    """DCO phase in half periods, integrated at a frequency that holds between tuning changes."""

    def __init__(self, phase=0.0, time=0.0, frequency=0.0):
        self.phase = phase
        self.time = time
        self.frequency = frequency

    def advance(self, time):
        self.phase += 2.0 * self.frequency * (time - self.time)
        self.time = time

    def time_of(self, half_periods):
        """Time at which the phase reaches half_periods, or None while the DCO is stopped."""
        if self.frequency <= 0.0:
            return None
        return self.time + (half_periods - self.phase) / (2.0 * self.frequency)


# divider and DTC

def divider_count(modulus, pointer, previous_pointer):
    """Half periods of the DCO from one feedback edge to the next, as the counter and selector take them."""
    return 4 * (14 + modulus) + pointer - previous_pointer


def feedback_time(params, phase_errors, ideal, pointer):
    """Feedback edge from the ideal phase edge, through the divider and the selected phase."""
    return ideal + params.divider_delay + phase_errors[pointer]


def selector_fall(time, count, frequency):
    """The selector holds fb high until the middle of the next count."""
    return time + count / (4.0 * frequency)


def dtc_output(params, time, code):
    return time + params.dtc_delays[code]


# detector

def detector_level(rises, falls, sample, window, rng):
    """Level of the delayed feedback at sample from its last two pulses, newest last, with a random decision
    inside the metastable window. The caller adds the detector's offset to the reference edge."""
    half_window = window / 2
    for index in (1, 0):
        rise, fall = rises[index], falls[index]
        if rise > sample + half_window:
            continue
        if abs(sample - rise) <= half_window or abs(sample - fall) <= half_window:
            return rng.random() < 0.5
        return rise <= sample < fall
    return False
