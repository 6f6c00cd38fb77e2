"""Noise sequences shaped to spectra with fixed seeds, and integrated jitter of a phase sequence."""

import numpy as np
from scipy import signal

REFERENCE_HZ = 100e6
REFERENCE_AT_10KHZ_DBC = -140.0
REFERENCE_FLOOR_DBC = -155.0


def _check_sequence(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 16:
        raise ValueError(f"{name} must be a one-dimensional sequence of 16 samples or more")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a value that is not finite")
    return values


def phase_spectrum(phase_s, sample_rate_hz):
    """One-sided power spectral density of a time-error sequence in s^2/Hz, Hann window, trend removed."""
    phase_s = _check_sequence(phase_s, "phase_s")
    if not sample_rate_hz > 0:
        raise ValueError("the sample rate must be positive")
    window = np.hanning(phase_s.size)
    detrended = signal.detrend(phase_s, type="linear")
    spectrum = np.abs(np.fft.rfft(detrended * window)) ** 2 / (sample_rate_hz * np.sum(window**2))
    spectrum[1:] *= 2
    if phase_s.size % 2 == 0:
        spectrum[-1] /= 2
    return np.fft.rfftfreq(phase_s.size, 1.0 / sample_rate_hz), spectrum


def integrated_jitter_ps(phase_s, sample_rate_hz, f_low=10e3, f_high=50e6):
    """Rms time error in ps of the sequence's content between f_low and f_high.

    phase_s holds one time error in seconds a sample. The band must lie inside the sequence's reach:
    f_high at most half the sample rate and f_low at least two bins above zero.
    """
    phase_s = _check_sequence(phase_s, "phase_s")
    if not 0 < f_low < f_high:
        raise ValueError(f"the band {f_low:g} to {f_high:g} Hz is empty")
    if f_high > sample_rate_hz / 2 * (1 + 1e-9):
        raise ValueError(f"f_high {f_high:g} Hz lies above half the sample rate {sample_rate_hz:g} Hz")
    resolution = sample_rate_hz / phase_s.size
    if f_low < 2 * resolution:
        raise ValueError(f"{phase_s.size} samples resolve {resolution:g} Hz, too coarse for f_low {f_low:g} Hz")
    frequency, spectrum = phase_spectrum(phase_s, sample_rate_hz)
    inside = (frequency >= f_low) & (frequency <= f_high)
    return float(np.sqrt(np.sum(spectrum[inside]) * resolution) * 1e12)


def parts_by_removal(total_ps, without_ps):
    """Each source's part as the total less the run without that source, in power.

    without_ps maps a source to the jitter of the run that left it out, with the same sequences for the rest.
    Returns {source: (part_ps, clamped)}. A run without the source can read more than the total, from the
    two runs' own scatter, and its part is then clamped at zero with clamped set.
    """
    if not without_ps:
        raise ValueError("no source was given")
    values = [total_ps, *without_ps.values()]
    if not all(isinstance(value, (int, float)) and np.isfinite(value) and value >= 0 for value in values):
        raise ValueError("every jitter figure must be a finite number, not negative")
    parts = {}
    for source, without in without_ps.items():
        power = total_ps**2 - without**2
        parts[source] = (float(np.sqrt(max(power, 0.0))), bool(power < 0))
    return parts


def root_sum_square(values):
    return float(np.sqrt(sum(value**2 for value in values)))


def shaped_noise(spectrum, count, sample_rate_hz, seed):
    """Gaussian sequence whose one-sided PSD follows spectrum(f) (units^2/Hz), from a fixed seed.

    White noise is coloured in the frequency domain. The DC bin is left at zero, so a spectrum that
    rises towards zero frequency is cut at the lowest bin, 1 / (count / sample_rate_hz).
    """
    if count < 16:
        raise ValueError("a shaped sequence needs 16 samples or more")
    rng = np.random.default_rng(seed)
    frequency = np.fft.rfftfreq(count, 1.0 / sample_rate_hz)
    density = np.zeros_like(frequency)
    density[1:] = np.asarray(spectrum(frequency[1:]), float)
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("the spectrum must be finite and not negative")
    # A bin of a real sequence of N samples at rate fs carries |X|^2 = S fs N / 4 on average for a
    # one-sided S; the complex normal draw below has E|z|^2 = 2.
    amplitude = np.sqrt(density * sample_rate_hz * count / 4)
    bins = amplitude * (rng.standard_normal(frequency.size) + 1j * rng.standard_normal(frequency.size))
    if count % 2 == 0:
        bins[-1] = amplitude[-1] * np.sqrt(2) * rng.standard_normal()
    return np.fft.irfft(bins, n=count)


def dbc_to_phase_s2(l_dbc, carrier_hz):
    """SSB phase noise in dBc/Hz to a one-sided time-error PSD in s^2/Hz."""
    return 2 * 10 ** (np.asarray(l_dbc, float) / 10) / (2 * np.pi * carrier_hz) ** 2


def reference_phase_noise_dbc(offset_hz):
    """The reference source as a flicker phase term through -140 dBc/Hz at 10 kHz, on a -155 dBc/Hz floor."""
    offset_hz = np.asarray(offset_hz, float)
    flicker = 10 ** (REFERENCE_AT_10KHZ_DBC / 10) * 10e3 / offset_hz
    return 10 * np.log10(flicker + 10 ** (REFERENCE_FLOOR_DBC / 10))


def reference_sequence(count, sample_rate_hz=REFERENCE_HZ, seed=1):
    """Time error of each reference edge in seconds."""
    return shaped_noise(lambda f: dbc_to_phase_s2(reference_phase_noise_dbc(f), REFERENCE_HZ), count,
                        sample_rate_hz, seed)


def frequency_to_phase_sequence(frequency_noise, carrier_hz, count, sample_rate_hz, seed):
    """Time error sequence of an oscillator whose one-sided frequency noise is S_f(f) in Hz^2/Hz.

    The phase has S_f / f^2 in rad^2/Hz, and the time error is the phase over 2 pi f0.
    """
    return shaped_noise(lambda f: np.asarray(frequency_noise(f), float) / (f * 2 * np.pi * carrier_hz) ** 2,
                        count, sample_rate_hz, seed)
