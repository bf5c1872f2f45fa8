"""Largest code error of the convert bench against a sine fitted at the known frequency."""

import argparse
import os
import sys

import numpy as np

from sar_codes import WaveformError, fit_sine, read_codes, read_table


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--table", default="convert_codes.txt")
    parser.add_argument("--frequency", type=float, required=True)
    parser.add_argument("--conversions", type=int, required=True)
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if not np.isfinite(args.vdd):
            raise WaveformError("supply voltage unknown")
        table = read_table(os.path.join(folder, args.table))
        times, codes = read_codes(table, args.vdd)
        if len(codes) < args.conversions:
            raise WaveformError(f"{len(codes)} conversions, {args.conversions} expected")
        times, codes = times[: args.conversions], codes[: args.conversions]
        fitted, amplitude, offset = fit_sine(times, codes, args.frequency)
    except WaveformError as error:
        print(f"convert_post: {error}", file=sys.stderr)
        return 1

    for index, code in enumerate(codes):
        print(f"code_{index} = {code}")
    print(f"fit_amplitude_lsb = {amplitude:.3f}")
    print(f"fit_offset_lsb = {offset:.3f}")
    print(f"max_error_lsb = {np.max(np.abs(codes - fitted)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
