"""Spread of a quiet converter's SNDR over its sampling instant, for coherent records of several lengths.

A constant sampling delay changes no figure of a long record, but it moves every sample by
delay times slope, and on a short record the quantisation error of those samples, and hence the
SNDR, changes with it. Two records that differ only in their sampling instant (the model samples
at the clock edge, the transistors after the top-plate switches have opened) can therefore read
different SNDRs without any error source between them. The model's blocks come from a model
bench's run folder (cdac_weights.txt, comp_noise.log, comp_offset.log, sampling.log).
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from model import bench, capacitors, measure, spice
from model.comparator import NOISE_NAMES, OFFSET_NAMES, Comparator
from model.converter import convert
from model.sampling import TAU_NAMES, Tracking

# coherent records: samples and cycles, the cycles prime to the samples near 100 kHz at 1 MS/s
RECORDS = ((64, 7), (128, 13), (256, 29), (1024, 101), (4096, 409))
SHIFTS = np.linspace(-1e-9, 1e-9, 9)


def delay_sweep(parameters, samples, cycles, shifts=SHIFTS):
    """SNDR of the quiet converter for each constant shift of the sampling instant in s."""
    values = []
    tracking = parameters.tracking
    try:
        for shift in shifts:
            parameters.tracking = Tracking(tracking.levels, tracking.taus + shift)
            differential, slope = bench.sine_record(parameters, samples, cycles)
            codes = convert(parameters, differential, slope, mismatch=False, offset_draw=False, noise=False)
            values.append(measure.spectrum(codes, cycles).sndr_db)
    finally:
        parameters.tracking = tracking
    return np.array(values)


def parameters_from(folder, temperature, vrefp, vrefn):
    folder = Path(folder)
    array = capacitors.SplitArray.from_charges(capacitors.read_charges(folder / "cdac_weights.txt"))
    logs = {name: (folder / f"{name}.log").read_text() for name in ("comp_noise", "comp_offset", "sampling")}
    comparator = Comparator.from_figures(
        spice.read_figures(logs["comp_noise"], NOISE_NAMES), spice.read_figures(logs["comp_offset"], OFFSET_NAMES)
    )
    tracking = Tracking.from_figures(spice.read_figures(logs["sampling"], TAU_NAMES))
    return bench.block_parameters(array, comparator, tracking, temperature, vrefp, vrefn)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="a model bench's run folder")
    parser.add_argument("--temperature", type=float, required=True)
    parser.add_argument("--vrefp", type=float, default=1.4)
    parser.add_argument("--vrefn", type=float, default=0.4)
    args = parser.parse_args(argv)
    try:
        parameters = parameters_from(args.folder, args.temperature, args.vrefp, args.vrefn)
    except (OSError, ValueError, spice.SimulationError) as error:
        print(f"model.record_length: {error}", file=sys.stderr)
        return 1
    for samples, cycles in RECORDS:
        values = delay_sweep(parameters, samples, cycles)
        print(f"sndr_spread_{samples}_db = {values.max() - values.min():.3f}")
        print(f"sndr_min_{samples}_db = {values.min():.3f}")
        print(f"sndr_max_{samples}_db = {values.max():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
