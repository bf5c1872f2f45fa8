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
of sigma(dC/C) = sw_mm_cmim / sqrt(Wc Lc), with Wc = W + sw_cap_mim_dw. The draw scales the
MIM alone, so mismatch and cap corners enter as changes of MIM capacitance added to measured
bit capacitances that also hold the extracted fringe and wiring.
"""

import math
from dataclasses import dataclass

import numpy as np

# sw_mm_cmim (0.47 %·um, CBCM data) of the combined device models, and the older ngspice
# models' 2.8 %·um for the same device
MISMATCH_UM = 4.7e-3
OLDER_MISMATCH_UM = 2.8e-2

# sw_cap_mim_ca (F/um2) and sw_cap_mim_dw (um), SKY130 combined device models, continuous
# capacitor parameters at the low, nominal and high cap corners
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

# dnl arrays hold the inner codes 1..1022, since the end codes have one edge only
BOUNDARY_CODES = np.arange(32, CODES, 32) - 1

CHARGE_NAMES = (
    ["q_b9", "q_b8", "q_b7", "q_b6", "q_b5", "q_bt", "q_b4", "q_b3", "q_b2", "q_b1", "q_b0"]
    + ["q_yl4", "q_yl3", "q_yl2", "q_yl1", "q_yl0", "q_ybridge", "q_ytotal", "q_reference", "q_xtotal"]
)
FILE_NAMES = ["dv", "bridge_w", "bridge_l"] + CHARGE_NAMES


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

    missing = [name for name in FILE_NAMES if name not in values]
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
    reference_size: tuple = (UNIT_UM, UNIT_UM)
    x_total: float = 0.0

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
            reference_size=(charges["bridge_w"], charges["bridge_l"]),
            x_total=charges["q_xtotal"] / dv,
        )

    @classmethod
    def from_capacitances(cls, unit, bridge, cpy=0.0, cxy=0.0, bridge_size=(UNIT_UM, UNIT_UM), cpx=0.0):
        """The split array built from a unit, a bridge MIM and the three parasitics."""
        lsb_own = LSB_UNITS * unit
        y_total = lsb_own.sum() + bridge + cxy + cpy
        x_total = (MSB_UNITS.sum() + TERMINATION_UNITS) * unit + bridge + cxy + cpx
        return cls(
            msb=MSB_UNITS * unit,
            termination=TERMINATION_UNITS * unit,
            lsb=lsb_own * (bridge + cxy) / y_total,
            lsb_own=lsb_own,
            bridge=bridge + cxy,
            y_total=y_total,
            reference=bridge,
            reference_size=bridge_size,
            x_total=x_total,
        )

    @property
    def cpy(self):
        return self.y_total - self.bridge - self.lsb_own.sum()

    @property
    def cxy(self):
        return self.bridge - self.reference

    @property
    def sampled(self):
        """The sampled total, MSB units and termination unit."""
        return self.msb.sum() + self.termination

    @property
    def cpx(self):
        """Capacitance from X to ground, with Y and every bottom plate held."""
        return self.x_total - self.sampled - self.bridge

    @property
    def unit(self):
        return self.lsb_own.sum() / LSB_UNITS.sum()


def bit_sums(unit_changes, counts):
    edges = np.cumsum(counts)[:-1]
    return np.stack([part.sum(axis=-1) for part in np.split(unit_changes, edges, axis=-1)], axis=-1)


def weights(array, unit_changes=None, bridge_change=None):
    """Bit weights 9..0 and the termination's, in LSB of their own side's sampled total.

    unit_changes holds the change of every unit's MIM in F (MSB bits 9..5, termination,
    LSB bits 4..0, in the netlist's order) along its last axis, and bridge_change that of
    the bridge MIM. A change adds to its bit's capacitance, and on the LSB side it also
    moves the bridge and the total on Y, which divide that bit's charge:

        q_k' = q_k + dC_k                                   (MSB bits, termination)
        q_k' = q_k (C_k + dC_k) / C_k * (Cb + Cxy + dCb) / (Cb + Cxy)
                   * C_Y / (C_Y + sum_j dC_j + dCb)         (LSB bits)
    """
    if unit_changes is None:
        unit_changes = np.zeros(UNITS)
    if bridge_change is None:
        bridge_change = np.zeros(np.shape(unit_changes)[:-1])
    unit_changes = np.asarray(unit_changes, dtype=float)
    bridge_change = np.asarray(bridge_change, dtype=float)[..., None]

    counts = np.concatenate([MSB_UNITS, [TERMINATION_UNITS], LSB_UNITS])
    changes = bit_sums(unit_changes, counts)
    msb_changes, termination_change, lsb_changes = changes[..., :5], changes[..., 5:6], changes[..., 6:]

    msb = array.msb + msb_changes
    termination = array.termination + termination_change

    bridge = (array.bridge + bridge_change) / array.bridge
    y_total = (array.y_total + lsb_changes.sum(axis=-1, keepdims=True) + bridge_change) / array.y_total
    lsb = array.lsb * (array.lsb_own + lsb_changes) / array.lsb_own * bridge / y_total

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


def mim_capacitance(width, length, corner):
    area, dw = CAP_CORNERS[corner]
    return area * (width + dw) * (length + dw)


def unit_sigma(coefficient, corner):
    _, dw = CAP_CORNERS[corner]
    return coefficient / (UNIT_UM + dw)


def bridge_sigma(coefficient, array, corner):
    _, dw = CAP_CORNERS[corner]
    width, length = array.reference_size
    return coefficient / math.sqrt((width + dw) * (length + dw))


def cap_corner(array, tolerance=0.005):
    """The cap corner whose MIM capacitance the lone reference MIM matches."""
    matches = {name: array.reference / mim_capacitance(*array.reference_size, name) - 1 for name in CAP_CORNERS}
    corner = min(matches, key=lambda name: abs(matches[name]))
    if abs(matches[corner]) > tolerance:
        raise ChargeError(f"reference MIM of {array.reference * 1e15:.2f} fF matches no cap corner")
    return corner


def corner_steps(array, corner, other):
    """The 32-code steps of one side with every MIM moved from its cap corner to another.

    Every MIM, units and bridge, moves by its own size's change while the extracted fringe,
    Cpy and Cxy stay.
    """
    unit = mim_capacitance(UNIT_UM, UNIT_UM, other) - mim_capacitance(UNIT_UM, UNIT_UM, corner)
    ratio = mim_capacitance(*array.reference_size, other) / mim_capacitance(*array.reference_size, corner)
    bits, _ = weights(array, np.full(UNITS, unit), array.reference * (ratio - 1))
    return boundary_steps(dnl(thresholds(bits)))


def corner_drift(array, corner):
    """Change of the worst 32-code step when the MIMs move to the other cap corners.

    The signed change of largest magnitude is returned.
    """
    base = signed_worst(systematic(array)[1])
    changes = [signed_worst(corner_steps(array, corner, other)) - base for other in CAP_CORNERS if other != corner]
    return float(signed_worst(changes))


@dataclass
class MonteCarlo:
    draws: int
    dnl_3sigma: float
    worst_code: float
    missing_codes: int
    step_3sigma: float
    boundary_3sigma: np.ndarray


def monte_carlo(array, unit_mim, unit_sigma_value, bridge_sigma_value, draws=3000, seed=1):
    """Both sides drawn independently, one draw per unit MIM and per bridge MIM.

    dnl_3sigma is mean plus three sigma, over the draws, of the largest |DNL| of a draw.
    worst_code is the largest |mean| plus three sigma of one code's DNL, and boundary_3sigma
    the same for each 32-code step. A code is counted
    missing when its width at mean minus three sigma is zero or less.
    """
    generator = np.random.default_rng(seed)
    sides = []
    for _ in range(2):
        unit_changes = unit_mim * generator.normal(0.0, unit_sigma_value, (draws, UNITS))
        bridge_change = array.reference * generator.normal(0.0, bridge_sigma_value, draws)
        sides.append(weights(array, unit_changes, bridge_change)[0])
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
        boundary_3sigma=boundary_steps(np.abs(mean) + 3 * sigma),
    )
