"""Measurements on a record of codes: sine fit, SNDR, spectrum and the code-density test.

A record is a sine sampled coherently, with an integer number of cycles in the record and no
window. Codes are integers from 0 to 1023.
"""

from dataclasses import dataclass

import numpy as np

CODES = 1024


class RecordError(ValueError):
    pass


def check_record(codes, length=None):
    """The record as an integer array, or RecordError for anything that is not a record."""
    try:
        values = np.asarray(codes, dtype=float)
    except (TypeError, ValueError) as error:
        raise RecordError(f"record is not numeric: {error}") from None
    if values.ndim != 1 or values.size == 0:
        raise RecordError(f"record must be a non-empty list of codes, got shape {values.shape}")
    if length is not None and values.size != length:
        raise RecordError(f"record holds {values.size} codes, {length} expected")
    if not np.all(np.isfinite(values)):
        raise RecordError("record holds a value that is not a number")
    if np.any(values != np.round(values)):
        raise RecordError("record holds a code that is not an integer")
    if values.min() < 0 or values.max() > CODES - 1:
        raise RecordError(f"record holds codes from {values.min():.0f} to {values.max():.0f}, outside 0..{CODES - 1}")
    return values.astype(np.int64)


def check_cycles(cycles, length):
    if not 0 < cycles < length / 2:
        raise RecordError(f"{cycles} cycles in {length} samples is not below the Nyquist frequency")


@dataclass
class SineFit:
    # codes = offset + amplitude cos(2 pi cycles n / N + phase) + residual
    amplitude: float
    offset: float
    phase: float
    cycles: float
    residual: np.ndarray

    @property
    def rms_error(self):
        return float(np.sqrt(np.mean(self.residual**2)))

    @property
    def sndr_db(self):
        return float(10 * np.log10(self.amplitude**2 / 2 / np.mean(self.residual**2)))


def sine_basis(cycles, length):
    angle = 2 * np.pi * cycles * np.arange(length) / length
    return np.column_stack([np.cos(angle), np.sin(angle), np.ones(length)])


def fit_sine(codes, cycles, search=False, iterations=8):
    """Least-squares sine a cos + b sin + c at cycles per record (three parameters).

    With search the frequency is refined as a fourth parameter by Gauss-Newton steps from the
    given cycles.
    """
    record = check_record(codes).astype(float)
    length = record.size
    check_cycles(cycles, length)
    time = np.arange(length) / length

    cycles = float(cycles)
    for _ in range(iterations if search else 1):
        basis = sine_basis(cycles, length)
        (a, b, c), *_ = np.linalg.lstsq(basis, record, rcond=None)
        if not search:
            break
        angle = 2 * np.pi * cycles * time
        derivative = 2 * np.pi * time * (-a * np.sin(angle) + b * np.cos(angle))
        (a, b, c, change), *_ = np.linalg.lstsq(np.column_stack([basis, derivative]), record - basis @ [a, b, c], rcond=None)
        cycles += change
        if abs(change) < 1e-9:
            break
    basis = sine_basis(cycles, length)
    (a, b, c), *_ = np.linalg.lstsq(basis, record, rcond=None)
    residual = record - basis @ [a, b, c]
    return SineFit(float(np.hypot(a, b)), float(c), float(np.arctan2(-b, a)), cycles, residual)


@dataclass
class Spectrum:
    sndr_db: float
    harmonics_dbc: dict

    def hd(self, order):
        return self.harmonics_dbc[order]


def alias_bin(frequency_bin, length):
    folded = frequency_bin % length
    return min(folded, length - folded)


def spectrum(codes, cycles, orders=(2, 3, 4, 5)):
    """SNDR and harmonics in dBc from a windowless FFT of a coherent record.

    Every bin but DC and the signal's counts as noise and distortion. Harmonics are read at
    their aliased bins.
    """
    record = check_record(codes).astype(float)
    length = record.size
    if cycles != int(cycles):
        raise RecordError(f"{cycles} cycles is not coherent")
    cycles = int(cycles)
    check_cycles(cycles, length)
    if np.gcd(cycles, length) != 1:
        raise RecordError(f"{cycles} cycles and {length} samples share a factor, so codes repeat")

    power = np.abs(np.fft.rfft(record - record.mean())) ** 2
    power[1 : (length + 1) // 2] *= 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if rest <= 0:
        raise RecordError("record holds no noise, so its SNDR is not defined")
    harmonics = {}
    for order in orders:
        index = alias_bin(order * cycles, length)
        harmonics[order] = float(10 * np.log10(max(power[index], 1e-300) / signal))
    return Spectrum(float(10 * np.log10(signal / rest)), harmonics)


def enob(sndr_db):
    return (sndr_db - 1.76) / 6.02


@dataclass
class Linearity:
    codes: np.ndarray
    dnl: np.ndarray
    inl: np.ndarray

    def worst_dnl(self):
        return signed_worst(self.dnl)

    def worst_inl(self):
        return signed_worst(self.inl)


def signed_worst(values):
    """The value of largest magnitude, with its sign, the first of equal magnitudes."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise RecordError("no finite values to pick a worst from")
    return float(values[np.abs(values).argmax()])


def code_density(codes, amplitude, offset):
    """DNL and INL of the codes inside a sine record from its code density.

    A sine of amplitude A and offset C (in codes, from a fit to the same record) crosses the
    transition level into code k at the phase where the cumulative count reaches it, so

        T(k) = C + 0.5 - A cos(pi H(k) / N)

    with H(k) the number of codes below k, N the record's length and the 0.5 placing code D's
    centre at D + 0.5. The end codes hit by the record have one transition only and are left
    out. DNL is taken against the mean width, INL against the line through the first and last
    transition levels.
    """
    record = check_record(codes)
    if amplitude <= 0 or not np.isfinite(amplitude) or not np.isfinite(offset):
        raise RecordError(f"amplitude {amplitude} and offset {offset} do not describe a sine")
    counts = np.bincount(record, minlength=CODES)
    first, last = int(record.min()), int(record.max())
    if last - first < 3:
        raise RecordError(f"record spans codes {first} to {last}, too few for a density test")
    below = np.cumsum(counts)[first:last] / record.size
    levels = offset + 0.5 - amplitude * np.cos(np.pi * below)
    widths = np.diff(levels)
    lsb = widths.mean()
    dnl = widths / lsb - 1
    inl = (levels - levels[0]) / lsb - np.arange(levels.size)
    return Linearity(np.arange(first + 1, last), dnl, inl[1:])
