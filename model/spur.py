"""Spur levels at the DCO from a phase-error sequence, and from a sinusoidal frequency modulation."""

import numpy as np
from scipy.signal import windows

MIN_SAMPLES = 64

# The flat-top window reads a tone's amplitude within 0.02 dB wherever it falls between bins, so no
# scalloping correction is needed. Its main lobe is 5 bins either side, which sets the closest offset
# we can separate from the carrier.
MAIN_LOBE_BINS = 5


def tone_dbc_from_fm(peak_deviation_hz, modulation_hz):
    """Level of each first sideband of a narrowband sinusoidal FM, in dBc."""
    deviation = float(peak_deviation_hz)
    modulation = float(modulation_hz)
    if not np.isfinite(deviation) or deviation < 0:
        raise ValueError(f"peak deviation must be a finite value of 0 or more, not {peak_deviation_hz!r}")
    if not np.isfinite(modulation) or modulation <= 0:
        raise ValueError(f"modulation frequency must be positive, not {modulation_hz!r}")
    if deviation == 0:
        return -np.inf
    # beta / 2 is never below J1(beta), so past the narrowband range the figure errs high
    beta = deviation / modulation
    return float(20 * np.log10(beta / 2))


def _phase_amplitudes(phase_s, sample_rate_hz):
    phase = np.asarray(phase_s, dtype=float)
    if phase.ndim != 1:
        raise ValueError(f"phase sequence must be one-dimensional, not of shape {phase.shape}")
    if phase.size < MIN_SAMPLES:
        raise ValueError(f"phase sequence holds {phase.size} samples, at least {MIN_SAMPLES} are needed")
    if not np.all(np.isfinite(phase)):
        raise ValueError("phase sequence holds a value that is not a finite number")
    rate = float(sample_rate_hz)
    if not np.isfinite(rate) or rate <= 0:
        raise ValueError(f"sample rate must be positive, not {sample_rate_hz!r}")

    # Mean and slope out, because a frequency offset is a ramp in phase and would leak over every bin
    index = np.arange(phase.size)
    slope, intercept = np.polyfit(index, phase, 1)
    phase = phase - (slope * index + intercept)

    window = windows.flattop(phase.size, sym=False)
    spectrum = np.fft.rfft(phase * window)
    amplitude = 2 * np.abs(spectrum) / np.sum(window)
    # A tone at half the sample rate is its own image, so the bins of its flat top carry one side only.
    # A tone within two bins of it but not on it reads up to 6 dB low, which no pattern of the loop gives.
    if phase.size % 2 == 0:
        amplitude[-3:] /= 2
    frequency = np.fft.rfftfreq(phase.size, 1 / rate)
    return frequency, amplitude


def largest_spur_dbc(phase_s, sample_rate_hz, carrier_hz, min_offset_hz=10e3):
    """Largest tone at min_offset_hz or more from the carrier, as (dBc, offset in Hz).

    phase_s is the time error of the edges in seconds, one sample a reference cycle, and carrier_hz the
    frequency at which the spur is quoted (the DCO). A tone of peak time error a gives sidebands of
    pi * carrier_hz * a each.
    """
    frequency, amplitude = _phase_amplitudes(phase_s, sample_rate_hz)
    carrier = float(carrier_hz)
    if not np.isfinite(carrier) or carrier <= 0:
        raise ValueError(f"carrier frequency must be positive, not {carrier_hz!r}")
    bin_hz = frequency[1]
    lowest = float(min_offset_hz)
    if not np.isfinite(lowest) or lowest < (MAIN_LOBE_BINS + 1) * bin_hz:
        raise ValueError(f"minimum offset {min_offset_hz!r} Hz is inside the window's main lobe around zero "
                         f"({(MAIN_LOBE_BINS + 1) * bin_hz:.4g} Hz at this length); give a longer sequence")
    if lowest > frequency[-1]:
        raise ValueError(f"minimum offset {lowest:.4g} Hz is above half the sample rate")

    # Local peaks only, so the skirt of a tone below the minimum offset is never read as a tone above it
    padded = np.concatenate([[-1.0], amplitude, [-1.0]])
    peaks = (padded[1:-1] >= padded[:-2]) & (padded[1:-1] >= padded[2:]) & (frequency >= lowest)
    if not np.any(peaks):
        raise ValueError("no tone above the minimum offset")
    candidates = np.nonzero(peaks)[0]
    best = int(candidates[np.argmax(amplitude[candidates])])
    if amplitude[best] == 0:
        return -np.inf, float(frequency[best])

    # offset from the power centroid of the main lobe
    low, high = max(best - MAIN_LOBE_BINS + 1, 1), min(best + MAIN_LOBE_BINS, amplitude.size)
    power = amplitude[low:high] ** 2
    offset = float(np.sum(frequency[low:high] * power) / np.sum(power))

    level = 20 * np.log10(np.pi * carrier * amplitude[best])
    return float(level), offset
