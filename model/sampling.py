"""Sampling part of the converter model: the input switch's tracking error and kT/C.

While it tracks, each side's bottom plates follow the input through the source, the input
switches and the top-plate short as a first-order RC whose time constant tau depends on the
input level. The value held at the sampling edge lags the input by tau, so each side's
sampled error is

    e = -tau(v) dv/dt

and the differential error is e_p - e_n, each side at its own level. A constant tau only
delays the sine. The part of tau that is even about the common mode makes odd harmonics.

The top plates sample kT/C noise on the whole capacitance of X, C_X, so the differential
noise at the comparator is sqrt(2 k T / C_X). Referred to the input it is divided by the
attenuation C_S / C_X, with C_S the sampled total (MSB units and termination unit).
"""

from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# input levels of benches/sampling.sp and the names of its figures
LEVELS = (0.45, 0.675, 0.9, 1.125, 1.35)
TAU_NAMES = ("tau_045_ns", "tau_068_ns", "tau_090_ns", "tau_113_ns", "tau_135_ns")


@dataclass
class Tracking:
    """Tracking time constants in s at the input levels in V, interpolated linearly."""

    levels: np.ndarray
    taus: np.ndarray

    @classmethod
    def from_figures(cls, figures):
        taus = np.array([figures[name] for name in TAU_NAMES]) * 1e-9
        if np.any(taus <= 0):
            raise ValueError(f"tracking time constants must be positive, got {taus * 1e9} ns")
        return cls(np.array(LEVELS), taus)

    @classmethod
    def constant(cls, tau):
        return cls(np.array(LEVELS), np.full(len(LEVELS), float(tau)))

    def tau(self, level):
        return np.interp(level, self.levels, self.taus)

    def held(self, positive, negative, slope_positive, slope_negative):
        """Differential value held at the sampling edge, from each side's level and slope."""
        error_positive = -self.tau(positive) * slope_positive
        error_negative = -self.tau(negative) * slope_negative
        return (positive - negative) + (error_positive - error_negative)

    @property
    def spread(self):
        """2 tau(0.9 V) - tau(0.45 V) - tau(1.35 V), as benches/sampling.sp prints it."""
        return 2 * self.tau(0.9) - self.tau(0.45) - self.tau(1.35)


def ktc_noise(temperature_c, capacitance):
    """Differential rms noise in V sampled on two top plates of capacitance each."""
    return float(np.sqrt(2 * BOLTZMANN * (temperature_c + ZERO_CELSIUS) / capacitance))
