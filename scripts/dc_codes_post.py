"""Codes of the DC inputs against the endpoint line through the lowest and highest, or against the ideal codes."""

import argparse
import os
import sys

import numpy as np

from sar_codes import WaveformError, endpoint_errors, ideal_errors, read_codes, read_table


def code_names(ideal):
    """code_T for each target T, and code_T_1, code_T_2 and so on where a target repeats."""
    names = []
    for index, target in enumerate(ideal):
        if ideal.count(target) == 1:
            names.append(f"code_{target}")
        else:
            names.append(f"code_{target}_{ideal[:index].count(target) + 1}")
    return names


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--table", default="dc_codes.txt")
    parser.add_argument("--ideal", required=True, help="comma-separated ideal codes of the inputs, in order")
    parser.add_argument("--skip", type=int, default=0, help="conversions left out at the start")
    parser.add_argument("--against", choices=["endpoint", "ideal"], default="endpoint")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        ideal = [int(code) for code in args.ideal.split(",")]
        if not np.isfinite(args.vdd):
            raise WaveformError("supply voltage unknown")
        table = read_table(os.path.join(folder, args.table))
        if args.skip < 0:
            raise WaveformError(f"--skip {args.skip} is negative")
        _, codes = read_codes(table, args.vdd)
        codes = codes[args.skip :]
        if len(codes) < len(ideal):
            raise WaveformError(f"{len(codes)} conversions, {len(ideal)} expected")
        codes = codes[: len(ideal)]
        errors = (endpoint_errors if args.against == "endpoint" else ideal_errors)(ideal, codes)
    except (WaveformError, ValueError) as error:
        print(f"dc_codes_post: {error}", file=sys.stderr)
        return 1

    for name, code in zip(code_names(ideal), codes):
        print(f"{name} = {code}")
    print(f"max_error_lsb = {np.max(np.abs(errors)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
