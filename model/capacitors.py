"""Capacitor part of the converter model: bit weights, mismatch, DNL and missing codes.

A bit's weight is the charge that it delivers to X, held at VCM, for a full reference
step, with Y floating as in a conversion. The weights of a linear capacitor network at a
floating node are those short-circuit charges over one common capacitance, so holding X
changes nothing in their ratios. Each side's threshold for a code D is

    u(D) = sum_k D_k w_k / (w_9 + ... + w_5 + w_t)

because the input is sampled on the MSB units and the termination unit only. The converter
compares P against N, so its threshold is the mean of the two sides' u(D).

Mismatch follows the SKY130 combined device models (global model parameters, sw_mm_cmim;
continuous capacitor models, MIM capacitor): every cap_mim_m3_1 instance gets its own draw
of sigma(dC/C) = sw_mm_cmim / sqrt(Wc Lc), with Wc = W + sw_cap_mim_dw.
"""

import math
from dataclasses import dataclass

import numpy as np

# sw_mm_cmim in %·um / 100, combined device models (CBCM data) and the older ngspice models
MISMATCH_UM = 4.7e-3
OLDER_MISMATCH_UM = 2.8e-2

# sw_cap_mim_ca (F/um2) and sw_cap_mim_dw (um) at the cap corners, SKY130 combined device
# models, continuous capacitor parameters (nominal, and corner_factor 1 at high and low)
CAP_CORNERS = {
    "low": (2.0e-15 - 0.22e-15, 0.15 - 0.095),
    "nominal": (2.0e-15, 0.15),
    "high": (2.0e-15 + 0.23e-15, 0.15 + 0.095),
}

UNIT_UM = 8.0
MSB_UNITS = np.array([16, 8, 4, 2, 1])
TERMINATION_UNITS = 1
LSB_UNITS = np.array([16, 8, 4, 2, 1])
UNITS = int(MSB_UNITS.sum() + TERMINATION_UNITS + LSB_UNITS.sum())

BITS = 10
CODES = 1 << BITS
IDEAL_WEIGHTS = 2.0 ** np.arange(BITS - 1, -1, -1)
IDEAL_TERMINATION = 32.0

# rows are codes 0..1023, columns bits 9..0
CODE_BITS = (np.arange(CODES)[:, None] >> np.arange(BITS - 1, -1, -1)[None, :]) & 1

# dnl arrays hold the inner codes 1..1022, the end codes having one edge only
DNL_CODES = np.arange(1, CODES - 1)
BOUNDARY_CODES = np.arange(32, CODES, 32) - 1

CHARGE_NAMES = (
    ["q_b9", "q_b8", "q_b7", "q_b6", "q_b5", "q_bt", "q_b4", "q_b3", "q_b2", "q_b1", "q_b0"]
    + ["q_yl4", "q_yl3", "q_yl2", "q_yl1", "q_yl0", "q_ybridge", "q_ytotal", "q_reference"]
)


class ChargeError(ValueError):
    pass


def read_charges(path):
    """Read the name = value lines that benches/cdac_weights.sp writes."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle]
    except OSError as error:
        raise ChargeError(f"cannot read {path}: {error}") from error

    values = {}
    for number, line in enumerate(lines, start=1):
        if not line or line.startswith("*"):
            continue
        name, equals, text = line.partition("=")
        try:
            if not equals:
                raise ValueError("no '='")
            value = float(text)
        except ValueError as error:
            raise ChargeError(f"{path}:{number}: cannot read '{line}': {error}") from error
        if not math.isfinite(value) or value <= 0:
            raise ChargeError(f"{path}:{number}: {name.strip()} is {value}, a positive value is expected")
        values[name.strip()] = value

    missing = [name for name in ["dv"] + CHARGE_NAMES if name not in values]
    if missing:
        raise ChargeError(f"{path}: no value for {', '.join(missing)}")
    return values


@dataclass
class SplitArray:
    """One side's capacitances in F, from charges per volt of reference step."""

    msb: np.ndarray
    termination: float
    lsb: np.ndarray
    lsb_own: np.ndarray
    bridge: float
    y_total: float
    reference: float

    @classmethod
    def from_charges(cls, charges):
        dv = charges["dv"]
        pick = lambda names: np.array([charges[name] for name in names]) / dv
        return cls(
            msb=pick(["q_b9", "q_b8", "q_b7", "q_b6", "q_b5"]),
            termination=charges["q_bt"] / dv,
            lsb=pick(["q_b4", "q_b3", "q_b2", "q_b1", "q_b0"]),
            lsb_own=pick(["q_yl4", "q_yl3", "q_yl2", "q_yl1", "q_yl0"]),
            bridge=charges["q_ybridge"] / dv,
            y_total=charges["q_ytotal"] / dv,
            reference=charges["q_reference"] / dv,
        )

    @classmethod
    def from_capacitances(cls, unit, bridge, cpy=0.0, cxy=0.0):
        """The ideal split array built from a unit, a bridge MIM and the two parasitics."""
        lsb_own = LSB_UNITS * unit
        y_total = lsb_own.sum() + bridge + cxy + cpy
        return cls(
            msb=MSB_UNITS * unit,
            termination=TERMINATION_UNITS * unit,
            lsb=lsb_own * (bridge + cxy) / y_total,
            lsb_own=lsb_own,
            bridge=bridge + cxy,
            y_total=y_total,
            reference=bridge,
        )

    @property
    def cpy(self):
        return self.y_total - self.bridge - self.lsb_own.sum()

    @property
    def cxy(self):
        return self.bridge - self.reference

    @property
    def unit(self):
        return self.lsb_own.sum() / LSB_UNITS.sum()


def bit_means(unit_errors, counts):
    edges = np.cumsum(counts)[:-1]
    return np.stack([part.mean(axis=-1) for part in np.split(unit_errors, edges, axis=-1)], axis=-1)


def weights(array, unit_errors=None, bridge_errors=None):
    """Bit weights 9..0 and the termination's, in LSB of their own side's sampled total.

    unit_errors holds dC/C of every unit (MSB bits 9..5, termination, LSB bits 4..0, in
    the netlist's order) along its last axis, and bridge_errors that of the bridge MIM.
    An error scales a bit's whole measured charge. On the LSB side it also moves the
    bridge and the total on Y, which divide that charge:

        w_k = q_k (1 + e_k) (Cb + Cxy + e_b Cb) / (Cb + Cxy)
                  * C_Y / (C_Y + sum_j C_j e_j + e_b Cb)
    """
    if unit_errors is None:
        unit_errors = np.zeros(UNITS)
    if bridge_errors is None:
        bridge_errors = np.zeros(np.shape(unit_errors)[:-1])
    unit_errors = np.asarray(unit_errors, dtype=float)
    bridge_errors = np.asarray(bridge_errors, dtype=float)[..., None]

    counts = np.concatenate([MSB_UNITS, [TERMINATION_UNITS], LSB_UNITS])
    means = bit_means(unit_errors, counts)
    msb_errors, termination_errors, lsb_errors = means[..., :5], means[..., 5:6], means[..., 6:]

    msb = array.msb * (1 + msb_errors)
    termination = array.termination * (1 + termination_errors)

    bridge = (array.bridge + array.reference * bridge_errors) / array.bridge
    y_total = array.y_total + (array.lsb_own * lsb_errors).sum(axis=-1, keepdims=True)
    y_total = (y_total + array.reference * bridge_errors) / array.y_total
    lsb = array.lsb * (1 + lsb_errors) * bridge / y_total

    total = msb.sum(axis=-1, keepdims=True) + termination
    scale = CODES / total
    return np.concatenate([msb, lsb], axis=-1) * scale, (termination * scale)[..., 0]


def weight_errors(array):
    """Each bit's weight less its ideal, in LSB, bits 9..0, then the termination."""
    bits, termination = weights(array)
    return bits - IDEAL_WEIGHTS, termination - IDEAL_TERMINATION


def thresholds(bit_weights):
    """Code thresholds u(0..1023) in LSB from weights along the last axis."""
    return bit_weights @ CODE_BITS.T


def converter_thresholds(weights_p, weights_n):
    return (thresholds(weights_p) + thresholds(weights_n)) / 2


def dnl(levels):
    """DNL of the codes 1..1022 against the endpoint LSB.

    The thresholds are the SAR's transition levels wherever every code is wider than
    zero: the trial code of the bit that separates D - 1 from D is D itself.
    """
    widths = np.diff(levels, axis=-1)[..., 1:]
    lsb = (levels[..., -1] - levels[..., 1])[..., None] / (CODES - 2)
    return widths / lsb - 1


def boundary_steps(dnl_values):
    """DNL of the last code below each 32-code boundary, where the MSB array steps."""
    return dnl_values[..., BOUNDARY_CODES - 1]


def signed_worst(values, axis=-1):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values)
    index = np.expand_dims(np.abs(values).argmax(axis=axis), axis)
    return np.take_along_axis(values, index, axis).squeeze(axis)


def missing_codes(dnl_values):
    return int(np.count_nonzero(dnl_values <= -1))


def systematic(array):
    """One side's DNL and 32-code steps from its weights, without mismatch."""
    bits, _ = weights(array)
    values = dnl(thresholds(bits))
    return values, boundary_steps(values)


def unit_sigma(coefficient, corner):
    _, dw = CAP_CORNERS[corner]
    return coefficient / (UNIT_UM + dw)


def bridge_sigma(coefficient, array, corner):
    """sw_mm_cmim / sqrt(Wc Lc) of the bridge, whose Wc Lc is its capacitance over sw_cap_mim_ca."""
    area, _ = CAP_CORNERS[corner]
    return coefficient / math.sqrt(array.reference / area)


def unit_capacitance(corner):
    area, dw = CAP_CORNERS[corner]
    return area * (UNIT_UM + dw) ** 2


def cap_corner(array, tolerance=0.03):
    """The cap corner whose unit capacitance the measured LSB units match."""
    corner = min(CAP_CORNERS, key=lambda name: abs(array.unit / unit_capacitance(name) - 1))
    if abs(array.unit / unit_capacitance(corner) - 1) > tolerance:
        raise ChargeError(f"unit of {array.unit * 1e15:.2f} fF matches no cap corner")
    return corner


def corner_drift(array, corner):
    """Change of the worst 32-code step when the MIMs move to the other cap corners.

    Every MIM (units and bridge) scales by the same ratio while Cpy and Cxy, which are
    wiring and junctions, stay. The signed change of largest magnitude is returned.
    """
    base = signed_worst(systematic(array)[1])
    changes = []
    for other in CAP_CORNERS:
        if other == corner:
            continue
        ratio = unit_capacitance(other) / unit_capacitance(corner) - 1
        bits, _ = weights(array, np.full(UNITS, ratio), ratio)
        changes.append(signed_worst(boundary_steps(dnl(thresholds(bits)))) - base)
    return float(signed_worst(changes))


@dataclass
class MonteCarlo:
    draws: int
    dnl_3sigma: float
    worst_code: float
    missing_codes: int
    step_3sigma: float


def monte_carlo(array, unit_sigma_value, bridge_sigma_value, draws=3000, seed=1):
    """Both sides drawn independently, one draw per unit and per bridge.

    dnl_3sigma is mean plus three sigma, over the draws, of the largest |DNL| of a draw.
    worst_code is the largest |mean| plus three sigma of one code's DNL. A code is counted
    missing when its width at mean minus three sigma is zero or less.
    """
    generator = np.random.default_rng(seed)
    sides = []
    for _ in range(2):
        unit_errors = generator.normal(0.0, unit_sigma_value, (draws, UNITS))
        bridge_errors = generator.normal(0.0, bridge_sigma_value, draws)
        sides.append(weights(array, unit_errors, bridge_errors)[0])
    values = dnl(converter_thresholds(*sides))

    largest = np.abs(values).max(axis=-1)
    mean = values.mean(axis=0)
    sigma = values.std(axis=0)
    steps = np.abs(boundary_steps(values)).max(axis=-1)
    return MonteCarlo(
        draws=draws,
        dnl_3sigma=float(largest.mean() + 3 * largest.std()),
        worst_code=float((np.abs(mean) + 3 * sigma).max()),
        missing_codes=missing_codes(mean - 3 * sigma),
        step_3sigma=float(steps.mean() + 3 * steps.std()),
    )
