"""Plots for the datasheet from signoff sim runs of convert and sampling."""

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from sar_codes import fit_sine, read_codes, read_table

LEVELS = {"045": 0.45, "068": 0.675, "090": 0.9, "113": 1.125, "135": 1.35}


def convert_plot(table_path, output, vdd, frequency):
    times, codes = read_codes(read_table(table_path), vdd)
    fitted, _, _ = fit_sine(times, codes, frequency)
    fine = np.linspace(times[0], times[-1], 400)
    omega = 2 * math.pi * frequency
    coefficients, *_ = np.linalg.lstsq(np.column_stack([np.sin(omega * times), np.cos(omega * times), np.ones_like(times)]), codes, rcond=None)
    curve = coefficients[0] * np.sin(omega * fine) + coefficients[1] * np.cos(omega * fine) + coefficients[2]

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4), sharex=True, height_ratios=[2, 1])
    upper.plot(fine * 1e6, curve, color="0.6", label="fitted sine")
    upper.plot(times * 1e6, codes, "o", markersize=4, label="codes")
    upper.set_ylabel("code")
    upper.legend(fontsize=8)
    lower.stem(times * 1e6, codes - fitted)
    lower.set_ylabel("error (LSB)")
    lower.set_xlabel("time of valid (us)")
    figure.suptitle("convert, tt, drawn blocks extracted: -1 dBFS 100 kHz at 1 MS/s", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def sampling_plot(logs, output):
    figure, axes = plt.subplots(figsize=(5, 3))
    for log in logs:
        corner = Path(log).parent.name
        values = dict(re.findall(r"^tau_(\d{3})_ns = ([-0-9.e+]+)", Path(log).read_text(), flags=re.M))
        if set(values) != set(LEVELS):
            sys.exit(f"{log}: tau figures missing")
        keys = sorted(LEVELS, key=LEVELS.get)
        axes.plot([LEVELS[key] for key in keys], [float(values[key]) for key in keys], "o-", label=corner)
    axes.set_xlabel("input level a side (V)")
    axes.set_ylabel("time constant (ns)")
    axes.set_title("sampling, drawn blocks extracted", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--convert", required=True, help="convert_codes.txt of a convert run at tt")
    parser.add_argument("--sampling", nargs="+", required=True, help="run.log of each sampling corner")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args()
    Path(args.out).mkdir(parents=True, exist_ok=True)
    convert_plot(args.convert, Path(args.out) / "convert_tt.png", 1.8, 100e3)
    sampling_plot(args.sampling, Path(args.out) / "sampling_tau.png")


if __name__ == "__main__":
    main()
