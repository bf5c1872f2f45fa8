"""Datasheet plots of the converter model from one model bench run folder."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import bench, capacitors, measure, spice  # noqa: E402
from model.comparator import NOISE_NAMES, OFFSET_NAMES, Comparator  # noqa: E402
from model.converter import convert  # noqa: E402
from model.sampling import TAU_NAMES, Tracking  # noqa: E402


def corner_conditions(header):
    """Temperature and references from the run's header.spice."""
    text = Path(header).read_text()
    temperature = re.search(r"^\.temp\s+(\S+)", text, re.M)
    vrefp = re.search(r"^\.param vrefp=(\S+)", text, re.M)
    vrefn = re.search(r"^\.param vrefn=(\S+)", text, re.M)
    if not (temperature and vrefp and vrefn):
        raise ValueError(f"{header}: no .temp, vrefp or vrefn")
    return float(temperature.group(1)), float(vrefp.group(1)), float(vrefn.group(1))


def run_parameters(folder):
    folder = Path(folder)
    array = capacitors.SplitArray.from_charges(capacitors.read_charges(folder / "cdac_weights.txt"))
    figures = {}
    for name, names in (("comp_noise", NOISE_NAMES), ("comp_offset", OFFSET_NAMES), ("sampling", TAU_NAMES)):
        figures[name] = spice.read_figures((folder / f"{name}.log").read_text(), names, f"{name}.log")
    comparator = Comparator.from_figures(figures["comp_noise"], figures["comp_offset"])
    tracking = Tracking.from_figures(figures["sampling"])
    return bench.block_parameters(array, comparator, tracking, *corner_conditions(folder / "header.spice"))


def worst_draw(parameters):
    differential, slope = bench.sine_record(parameters)
    records = [convert(parameters, differential, slope, seed=(bench.SEED, draw)) for draw in range(1, bench.SINE_DRAWS + 1)]
    sndr = [measure.spectrum(codes, bench.CYCLES).sndr_db for codes in records]
    worst = bench.worst_draw(sndr)
    return worst + 1, records[worst], sndr[worst]


def spectrum_plot(codes, sndr, corner, draw, output):
    samples = len(codes)
    power = np.abs(np.fft.rfft(codes - np.mean(codes))) ** 2
    full_scale = (samples * capacitors.CODES / 4) ** 2
    level = 10 * np.log10(np.maximum(power / full_scale, 1e-20))
    frequency = np.arange(len(level)) * bench.RATE / samples

    figure, axes = plt.subplots(figsize=(5, 3))
    axes.plot(frequency[1:] / 1e3, level[1:], linewidth=0.6)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dBFS")
    axes.set_ylim(-130, 5)
    axes.set_title(f"model, {corner}, worst of {bench.SINE_DRAWS} draws (draw {draw}): SNDR {sndr:.1f} dB", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def linearity_plot(parameters, corner, draw, output):
    differential, slope = bench.sine_record(parameters, bench.DENSITY_SAMPLES, bench.DENSITY_CYCLES)
    codes = convert(parameters, differential, slope, seed=(bench.SEED, draw), noise=False)
    fit = measure.fit_sine(codes, bench.DENSITY_CYCLES)
    linearity = measure.code_density(codes, fit.amplitude, fit.offset)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4), sharex=True)
    upper.plot(linearity.codes, linearity.dnl, linewidth=0.6)
    upper.set_ylabel("DNL (LSB)")
    lower.plot(linearity.codes, linearity.inl, linewidth=0.6)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    figure.suptitle(f"model, {corner}, draw {draw}, code density of 2^20 samples without noise", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    return linearity


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="folder of a model bench run at one corner")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args(argv)

    parameters = run_parameters(args.run)
    draw, codes, sndr = worst_draw(parameters)
    spectrum_plot(codes, sndr, args.corner, draw, Path(args.out) / "model_spectrum.png")
    linearity = linearity_plot(parameters, args.corner, draw, Path(args.out) / "model_dnl_inl.png")
    print(f"sndr_db = {sndr:.3f}")
    print(f"worst_draw = {draw}")
    print(f"histogram_dnl_lsb = {linearity.worst_dnl():.4f}")
    print(f"histogram_inl_lsb = {linearity.worst_inl():.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
