"""Codes after power-up and after a power-down against the ideal codes of their inputs, wake-up time and valid pulses during pd."""

import argparse
import os
import sys

import numpy as np

from sar_codes import WaveformError, read_codes, read_table, rising_edges


def power_down(table, vdd):
    """Rise and fall of the one pd pulse in the table."""
    if "pd" not in table:
        raise WaveformError("no column pd")
    time, pd = table["time"], table["pd"]
    rises = rising_edges(time, pd, vdd / 2)
    falls = rising_edges(time, -pd, -vdd / 2)
    if len(rises) != 1 or len(falls) != 1 or falls[0] <= rises[0]:
        raise WaveformError(f"pd rises {len(rises)} and falls {len(falls)} times, one pulse expected")
    return rises[0], falls[0]


def wake(table, ideal, vdd):
    """Valid pulses during pd, codes after its fall with their errors, and pd falling to the first valid."""
    start, stop = power_down(table, vdd)
    times, codes = read_codes(table, vdd)
    rises = rising_edges(table["time"], table["valid"], vdd / 2)
    after = times > stop
    if not np.any(after):
        raise WaveformError("no valid code follows the release of pd")
    return {
        "valid_during_pd": int(np.count_nonzero((rises > start) & (rises < stop))),
        "codes": codes[after],
        "errors": codes[after] - ideal,
        "wake_s": times[after][0] - stop,
    }


def power_up(table, ideal, vdd, least):
    """Codes from the start of the run to pd rising, with their errors against the ideal code."""
    start, _ = power_down(table, vdd)
    times, codes = read_codes(table, vdd)
    before = codes[times < start]
    if len(before) < least:
        raise WaveformError(f"{len(before)} valid codes before pd rises, at least {least} expected")
    return {"codes": before, "errors": before - ideal}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--table", default="pd_wake.txt")
    parser.add_argument("--ideal", type=int, required=True, help="ideal code of the input after pd falls")
    parser.add_argument("--power-up", type=int, help="ideal code of the input from the supply ramp to pd rising")
    parser.add_argument("--power-up-codes", type=int, default=2, help="valid codes expected before pd rises")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if not np.isfinite(args.vdd):
            raise WaveformError("supply voltage unknown")
        table = read_table(os.path.join(folder, args.table))
        result = wake(table, args.ideal, args.vdd)
        start = None
        if args.power_up is not None:
            start = power_up(table, args.power_up, args.vdd, args.power_up_codes)
    except WaveformError as error:
        print(f"pd_wake_post: {error}", file=sys.stderr)
        return 1

    if start is not None:
        for index, code in enumerate(start["codes"], start=1):
            print(f"power_up_code_{index} = {code}")
        print(f"power_up_error_lsb = {np.max(np.abs(start['errors'])):.4f}")
    for index, code in enumerate(result["codes"], start=1):
        print(f"code_{index} = {code}")
    print(f"valid_during_pd = {result['valid_during_pd']}")
    print(f"wake_error_lsb = {np.max(np.abs(result['errors'])):.4f}")
    print(f"wake_us = {result['wake_s'] * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
