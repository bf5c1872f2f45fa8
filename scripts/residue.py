"""Held input of each conversion from the top-plate difference at its last decisions.

At the decision on trial code D the comparator sees X = g (D - x) LSB, with x the held input on
the code scale (the centre of code D at x = D + 0.5) and g the attenuation of the top plates.
The last four decisions of every conversion give x for each conversion and one common g by least
squares. Against the source's input at the sampling edge, the held input's error is fitted with
an offset, a gain and a constant sampling delay, and what is left is the converter's own error
beside the model's. The decisions also bound the comparator's threshold at X.
"""

import argparse
import os
import sys

import numpy as np

from sar_codes import WaveformError, read_codes, read_table, rising_edges

BITS = 10
LAST_DECISIONS = 4
FULL_SCALE = 2.0


def decisions_of(table, vdd):
    """For every whole conversion: its code, its sampling edge and its ten (trial, X) pairs."""
    for name in ("xp", "xn", "lclk", "clk", "vinp_s", "vinn_s"):
        if name not in table:
            raise WaveformError(f"no column {name}")
    time = table["time"]
    difference = table["xp"] - table["xn"]
    latch = rising_edges(time, table["lclk"], vdd / 2)
    clock = rising_edges(time, table["clk"], vdd / 2)
    if len(clock) < 3:
        raise WaveformError("fewer than three clock edges")
    period = float(np.median(np.diff(clock)))
    conversions = []
    for valid_time, code in zip(*read_codes(table, vdd)):
        edges = latch[latch < valid_time - period / 4][-BITS:]
        if len(edges) < BITS or edges[-1] - edges[0] > (BITS + 0.5) * period:
            continue
        earlier = clock[clock < edges[0]]
        if len(earlier) == 0:
            continue
        sampling = earlier[-1] - period
        trials = np.array([((code >> (bit + 1)) << (bit + 1)) | (1 << bit) for bit in range(BITS - 1, -1, -1)])
        levels = np.interp(edges, time, difference)
        conversions.append((int(code), sampling, trials, levels))
    if len(conversions) < 4:
        raise WaveformError(f"{len(conversions)} whole conversions, at least 4 needed")
    return conversions


def held_inputs(conversions, lsb):
    """Held input of each conversion and the attenuation g from the last decisions."""
    count = len(conversions)
    rows, targets = [], []
    for index, (_, _, trials, levels) in enumerate(conversions):
        for trial, level in zip(trials[-LAST_DECISIONS:], levels[-LAST_DECISIONS:]):
            row = np.zeros(count + 1)
            row[index] = 1.0
            row[count] = level / lsb
            rows.append(row)
            targets.append(trial)
    solution, *_ = np.linalg.lstsq(np.array(rows), np.array(targets, dtype=float), rcond=None)
    if solution[count] <= 0:
        raise WaveformError("top-plate difference does not fall as the trial code rises")
    return solution[:count], 1.0 / solution[count]


def fit_errors(held, source, slope):
    """Offset, gain and delay fitted to held - source; returns the coefficients and what is left.

    held and source on the code scale, slope in LSB/s; the delay is positive when the held
    input is the source's value from before the edge.
    """
    error = np.asarray(held) - np.asarray(source)
    basis = np.column_stack([np.ones_like(error), (np.asarray(source) - 512) / 512, np.asarray(slope)])
    coefficients, *_ = np.linalg.lstsq(basis, error, rcond=None)
    return coefficients[0], coefficients[1], -coefficients[2], error - basis @ coefficients


def threshold_bounds(conversions):
    """Highest X of a kept bit and lowest X of a cleared bit, in V."""
    kept, cleared = [], []
    for code, _, trials, levels in conversions:
        for trial, level in zip(trials, levels):
            bit = int(np.log2(trial & -trial))
            (kept if (code >> bit) & 1 else cleared).append(level)
    if not kept or not cleared:
        raise WaveformError("no decision both ways")
    return max(kept), min(cleared)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--table", default="residue.txt")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--full-scale", type=float, default=FULL_SCALE)
    args = parser.parse_args(argv)
    lsb = args.full_scale / 2**BITS
    try:
        if not np.isfinite(args.vdd):
            raise WaveformError("supply voltage unknown")
        table = read_table(os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.table))
        conversions = decisions_of(table, args.vdd)
        held, gain = held_inputs(conversions, lsb)
        time = table["time"]
        source = table["vinp_s"] - table["vinn_s"]
        edges = np.array([sampling for _, sampling, _, _ in conversions])
        step = 1e-9
        level = np.interp(edges, time, source) / lsb + 512
        slope = (np.interp(edges + step, time, source) - np.interp(edges - step, time, source)) / (2 * step * lsb)
        offset, gain_error, delay, left = fit_errors(held, level, slope)
        highest_kept, lowest_cleared = threshold_bounds(conversions)
    except WaveformError as error:
        print(f"residue: {error}", file=sys.stderr)
        return 1
    if highest_kept >= lowest_cleared:
        print(f"residue: a bit was kept at X = {highest_kept * 1e3:.4f} mV above a cleared one at "
              f"{lowest_cleared * 1e3:.4f} mV", file=sys.stderr)
    print(f"conversions = {len(held)}")
    print(f"attenuation = {gain:.5f}")
    print(f"held_offset_lsb = {offset:.4f}")
    print(f"held_gain_error_lsb = {gain_error:.4f}")
    print(f"sampling_delay_ns = {delay * 1e9:.4f}")
    print(f"held_error_rms_lsb = {np.sqrt(np.mean(left**2)):.4f}")
    print(f"held_error_max_lsb = {np.max(np.abs(left)):.4f}")
    print(f"kept_x_max_mv = {highest_kept * 1e3:.4f}")
    print(f"cleared_x_min_mv = {lowest_cleared * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
