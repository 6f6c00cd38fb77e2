"""Loop parameters fitted at one corner, and a typical set for tests."""

from dataclasses import dataclass, field

import numpy as np

REF_PERIOD = 10e-9
DTC_CODES = 1024
PEDESTAL_CODES = 53              # 3 sigma of two feedback edges' spacing at every corner
FINE_WORDS = 512


@dataclass
class LoopParams:
    corner: str
    coarse: int                       # coarse code the curve was fitted at
    f_center: float                   # Hz at fine_center
    fine_center: float                # fine bank word, LSB
    k1: float                         # Hz per LSB, negative
    k2: float                         # Hz per LSB squared
    k_coarse: float                   # Hz per coarse code, negative
    divider_delay: float              # ph0 edge to fb, s
    phase_spacings: np.ndarray        # ph0 to ph1, ph1 to ph2, ph2 to ph3, ph3 to ph0, s
    dtc_delays: np.ndarray            # fb to the detector's input for every code, s
    detector_offset: float            # positive when late edges are called early, s
    detector_window: float            # metastable window, s
    tail_step_hz: float = 0.0         # DCO frequency still to come at enable
    tail_tau: float = 1.6e-6          # the tail filter's time constant
    noise: dict = field(default_factory=dict)
    ref_period: float = REF_PERIOD
    source: str = ""

    def __post_init__(self):
        self.phase_spacings = np.asarray(self.phase_spacings, dtype=float)
        self.dtc_delays = np.asarray(self.dtc_delays, dtype=float)
        self.validate()

    def validate(self):
        scalars = [self.f_center, self.fine_center, self.k1, self.k2, self.k_coarse, self.divider_delay,
                   self.detector_offset, self.detector_window, self.tail_step_hz, self.tail_tau, self.ref_period]
        if not np.all(np.isfinite(scalars)):
            raise ValueError(f"{self.corner}: a loop parameter is not a finite number")
        if self.f_center <= 0 or self.k1 >= 0 or self.k_coarse >= 0:
            raise ValueError(f"{self.corner}: the tuning curve must be positive and fall with the fine word "
                             f"and the coarse code")
        if self.phase_spacings.shape != (4,) or not np.all(self.phase_spacings > 0):
            raise ValueError(f"{self.corner}: four positive phase spacings are needed")
        if self.dtc_delays.shape != (DTC_CODES,) or not np.all(np.isfinite(self.dtc_delays)):
            raise ValueError(f"{self.corner}: the DTC curve needs {DTC_CODES} finite delays")
        if self.dtc_delays[-1] <= self.dtc_delays[0]:
            raise ValueError(f"{self.corner}: the DTC delay does not grow with the code")
        if self.detector_window < 0 or self.tail_tau <= 0:
            raise ValueError(f"{self.corner}: negative metastable window or tail time constant")

    # DCO

    def frequency(self, word, coarse=None):
        offset = np.asarray(word, dtype=float) - self.fine_center
        coarse = self.coarse if coarse is None else coarse
        return self.f_center + self.k1 * offset + self.k2 * offset * offset + self.k_coarse * (coarse - self.coarse)

    def word_for(self, frequency, coarse=None):
        """Fine word, in LSB with a fraction, that gives frequency on the fitted curve."""
        words = np.linspace(0.0, FINE_WORDS - 1, 8 * (FINE_WORDS - 1) + 1)
        values = self.frequency(words, coarse)
        if not values.min() <= frequency <= values.max():
            raise ValueError(f"{frequency / 1e9:.6f} GHz is outside the fine range at coarse code "
                             f"{self.coarse if coarse is None else coarse}")
        # the curve falls with the word
        return float(np.interp(frequency, values[::-1], words[::-1]))

    def coarse_for(self, frequency):
        """Coarse code whose fine range holds frequency nearest its middle, as band search rounds."""
        middle = self.frequency(FINE_WORDS / 2)
        return int(self.coarse + round((frequency - middle) / self.k_coarse))

    # divider

    def phase_errors(self):
        """Time of each phase's edge against an even split of the divide-by-2 period, s."""
        position = np.concatenate([[0.0], np.cumsum(self.phase_spacings)[:3]])
        return position - np.arange(4) * np.sum(self.phase_spacings) / 4

    # DTC

    def dtc_slope(self, half_period):
        """Least-squares delay per code from the pedestal over one half period of the DCO."""
        delays = self.dtc_delays - self.dtc_delays[0]
        first = PEDESTAL_CODES
        last = int(np.searchsorted(delays, delays[first] + half_period))
        if last >= DTC_CODES:
            raise ValueError(f"{self.corner}: the DTC range ends {(delays[first] + half_period - delays[-1]) * 1e12:.1f} "
                             f"ps short of a half period above the pedestal")
        codes = np.arange(first, last + 1)
        return float(np.polyfit(codes, self.dtc_delays[first:last + 1], 1)[0])

    def ideal_gain(self, channel):
        """DTC gain in codes per reference period that cancels the residue on this channel."""
        half_period = self.ref_period / channel
        return self.ref_period / self.dtc_slope(half_period)

    def pedestal_code(self):
        return PEDESTAL_CODES

    @classmethod
    def nominal(cls):
        """Typical corner from the first release's block runs (schematic, tt_27C_1v80)."""
        # coarse code 27 at fine words 0, 192, 256, 320 and 511 (dco_tune)
        words = np.array([0.0, 192.0, 256.0, 320.0, 511.0])
        frequencies = np.array([2.951334, 2.935176, 2.929856, 2.924557, 2.908897]) * 1e9
        k2, k1, f_center = np.polyfit(words - 256.0, frequencies, 2)

        # The fine range spans about four coarse steps.
        k_coarse = (frequencies[-1] - frequencies[0]) / 511 * 514 / 4

        # phases bench at 3.0 GHz: ph_k edge to fb counted from ph0, less the ph0 path
        to_fb = np.array([164.9, 329.8, 496.5, 664.6]) * 1e-12
        positions = to_fb - to_fb[0]
        spacings = np.append(np.diff(positions), 2 / 3.0e9 - positions[-1])

        # dtc bench: 460.5 ps at code 0, 399.5 ps range, a bow of 0.58 ps over the 174 ps window
        codes = np.arange(DTC_CODES) / (DTC_CODES - 1)
        delays = 460.5e-12 + 399.5e-12 * codes + 4 * 2.8e-12 * codes * (1 - codes)

        return cls(corner="tt_27C_1v80", coarse=27, f_center=float(f_center), fine_center=256.0, k1=float(k1),
                   k2=float(k2), k_coarse=float(k_coarse), divider_delay=161.5e-12, phase_spacings=spacings,
                   dtc_delays=delays, detector_offset=-0.035e-12, detector_window=0.008e-12,
                   tail_step_hz=18e6, tail_tau=1.6e-6, source="first release figures at tt_27C_1v80")
