"""Conversion part of the converter model: the successive approximation of one converter.

Inputs are differential voltages in V, and x = v / LSB + 512 (LSB = 2 V / 1024) is the input in
LSB on the code scale, so the centre of code D lies at x = D + 0.5. For trial code D the
comparator sees, at the top plates,

    v_c = g (x_s - T(D)) LSB + n_kT/C + n_comp - v_os

and keeps the trial bit when v_c > 0. T(D) is the converter's threshold from both sides' bit
weights (model.capacitors), x_s the input held by the tracking switches (model.sampling), and
g = C_S / C_X the attenuation from the input to the top plates. n_kT/C is drawn once a sample,
n_comp once a decision and the random part of v_os once a converter.
"""

from dataclasses import dataclass

import numpy as np

from model import capacitors
from model.comparator import Comparator
from model.sampling import Tracking

BITS = capacitors.BITS
CODES = capacitors.CODES
MID_SCALE = CODES // 2


@dataclass
class Parameters:
    """Block parameters of one corner."""

    array: capacitors.SplitArray
    cap_corner: str
    attenuation: float
    comparator: Comparator
    ktc_noise: float
    tracking: Tracking
    common_mode: float = 0.9
    lsb: float = 2.0 / CODES


def draw_thresholds(parameters, generator):
    """Thresholds T(0..1023) in LSB with every unit and bridge MIM of both sides drawn."""
    array = parameters.array
    corner = parameters.cap_corner
    unit_mim = capacitors.mim_capacitance(capacitors.UNIT_UM, capacitors.UNIT_UM, corner)
    unit_sigma = capacitors.unit_sigma(capacitors.MISMATCH_UM, corner)
    bridge_sigma = capacitors.bridge_sigma(capacitors.MISMATCH_UM, array, corner)
    sides = []
    for _ in range(2):
        unit_changes = unit_mim * generator.normal(0.0, unit_sigma, capacitors.UNITS)
        bridge_change = array.reference * generator.normal(0.0, bridge_sigma)
        sides.append(capacitors.weights(array, unit_changes, bridge_change)[0])
    return capacitors.converter_thresholds(*sides)


def nominal_thresholds(parameters):
    bits, _ = capacitors.weights(parameters.array)
    return capacitors.thresholds(bits)


def convert(parameters, differential, slope=None, seed=1, mismatch=True, offset_draw=True, noise=True, tracking=True):
    """Codes of one converter for differential inputs in V at the sampling edges.

    slope is the differential input's rate of change in V/s at the same instants, for the
    tracking error (zero when not given). The draw depends on seed alone, and each switch
    turns off its own part without changing the others' draws.
    """
    differential = np.asarray(differential, dtype=float)
    if differential.ndim != 1 or not np.all(np.isfinite(differential)):
        raise ValueError("inputs must be a one-dimensional array of finite voltages")
    slope = np.zeros_like(differential) if slope is None else np.asarray(slope, dtype=float)
    if slope.shape != differential.shape or not np.all(np.isfinite(slope)):
        raise ValueError("slopes must be finite and as many as the inputs")

    mismatch_stream, offset_stream, sample_stream, decision_stream = (
        np.random.default_rng(child) for child in np.random.SeedSequence(seed).spawn(4)
    )
    levels = draw_thresholds(parameters, mismatch_stream) if mismatch else nominal_thresholds(parameters)

    comparator = parameters.comparator
    offset = comparator.offset
    if offset_draw:
        offset += offset_stream.normal(0.0, comparator.offset_sigma)

    held = differential
    if tracking:
        common = parameters.common_mode
        held = parameters.tracking.held(common + differential / 2, common - differential / 2, slope / 2, -slope / 2)
    position = held / parameters.lsb + MID_SCALE

    # noise and offset at the top plates, as a shift of the input in LSB
    scale = parameters.attenuation * parameters.lsb
    shift = np.full(differential.shape, -offset / scale)
    if noise:
        shift += sample_stream.normal(0.0, parameters.ktc_noise, differential.shape) / scale
        decisions = decision_stream.normal(0.0, comparator.noise, (BITS, differential.size)) / scale
    else:
        decisions = np.zeros((BITS, differential.size))

    codes = np.zeros(differential.size, dtype=np.int64)
    for step, bit in enumerate(range(BITS - 1, -1, -1)):
        trial = codes | (1 << bit)
        keep = position + shift + decisions[step] > levels[trial]
        codes = np.where(keep, trial, codes)
    return codes
