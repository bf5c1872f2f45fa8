"""Reading converter codes from ngspice waveform tables, and the fits on them."""

import math

import numpy as np


class WaveformError(Exception):
    pass


def read_table(path):
    """Read a wrdata table written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise WaveformError(f"{path}: no data rows")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite values")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    table = {}
    for index, name in enumerate(names):
        key = name.lower()
        if key.startswith("v(") and key.endswith(")"):
            key = key[2:-1]
        table[key] = data[:, index]
    return table


def rising_edges(time, signal, threshold):
    """Times at which signal crosses threshold upwards, linearly interpolated."""
    above = signal > threshold
    starts = np.nonzero(~above[:-1] & above[1:])[0]
    edges = []
    for i in starts:
        fraction = (threshold - signal[i]) / (signal[i + 1] - signal[i])
        edges.append(time[i] + fraction * (time[i + 1] - time[i]))
    return np.array(edges)


def read_codes(table, vdd, bits=10):
    """Codes on data[9:0] in the middle of each valid pulse, with the times of valid."""
    time = table["time"]
    for name in ["valid"] + [f"data{i}" for i in range(bits)]:
        if name not in table:
            raise WaveformError(f"no column {name}")
    threshold = vdd / 2
    rises = rising_edges(time, table["valid"], threshold)
    falls = rising_edges(time, -table["valid"], -threshold)
    times, codes = [], []
    for rise in rises:
        later = falls[falls > rise]
        if len(later) == 0:
            break
        middle = 0.5 * (rise + later[0])
        code = 0
        for i in range(bits):
            level = np.interp(middle, time, table[f"data{i}"])
            if abs(level - threshold) < 0.25 * vdd:
                raise WaveformError(f"data{i} at {level:.3f} V in the valid pulse at {middle:.4g} s")
            code |= int(level > threshold) << i
        times.append(rise)
        codes.append(code)
    return np.array(times), np.array(codes)


def fit_sine(times, codes, frequency):
    """Least-squares sine of known frequency with free amplitude, phase and offset."""
    times = np.asarray(times, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if len(codes) < 4:
        raise WaveformError(f"{len(codes)} codes are too few for a sine fit")
    omega = 2 * math.pi * frequency
    basis = np.column_stack([np.sin(omega * times), np.cos(omega * times), np.ones_like(times)])
    coefficients, *_ = np.linalg.lstsq(basis, codes, rcond=None)
    fitted = basis @ coefficients
    amplitude = math.hypot(coefficients[0], coefficients[1])
    return fitted, amplitude, coefficients[2]


def endpoint_errors(ideal, measured):
    """Errors of measured codes against the line through the lowest and highest input."""
    ideal = np.asarray(ideal, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if len(ideal) != len(measured) or len(ideal) < 3:
        raise WaveformError(f"{len(measured)} codes for {len(ideal)} inputs")
    low = int(np.argmin(ideal))
    high = int(np.argmax(ideal))
    slope = (measured[high] - measured[low]) / (ideal[high] - ideal[low])
    if slope <= 0:
        raise WaveformError("codes do not rise with the input")
    line = measured[low] + slope * (ideal - ideal[low])
    return measured - line


def ideal_errors(ideal, measured):
    """Errors of measured codes against the ideal codes themselves, with no line fitted."""
    ideal = np.asarray(ideal, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if len(ideal) != len(measured) or len(ideal) == 0:
        raise WaveformError(f"{len(measured)} codes for {len(ideal)} inputs")
    return measured - ideal
