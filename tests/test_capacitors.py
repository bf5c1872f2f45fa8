import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model.capacitors import (
    CHARGE_NAMES,
    ChargeError,
    MISMATCH_UM,
    SplitArray,
    bridge_sigma,
    cap_corner,
    corner_drift,
    dnl,
    missing_codes,
    monte_carlo,
    read_charges,
    signed_worst,
    systematic,
    thresholds,
    mim_capacitance,
    unit_sigma,
    weight_errors,
)

ROOT = Path(__file__).resolve().parent.parent
UNIT = 132.845e-15
BRIDGE = (8.02, 8.02)


def write_charges(path, array, dv=1.0):
    values = np.concatenate(
        [array.msb, [array.termination], array.lsb, array.lsb_own, [array.bridge, array.y_total, array.reference, array.x_total]]
    )
    lines = ["* charges in C for a reference step of dv", f"dv = {dv!r}"]
    lines += [f"bridge_w = {array.reference_size[0]}", f"bridge_l = {array.reference_size[1]}"]
    lines += [f"{name} = {value * dv:.10e}" for name, value in zip(CHARGE_NAMES, values)]
    path.write_text("\n".join(lines) + "\n")


def ratio_step(ratio):
    """32-code step when an LSB unit is worth ratio MSB units."""
    return (1 - 31 * ratio) * 1022 / (31 + 30 * ratio) - 1


def bridge_step(delta):
    """32-code step of an array whose bridge is (1 + delta) units and Cpy is zero."""
    return ratio_step((1 + delta) / (32 + delta))


def test_ideal_weights_give_zero_dnl():
    array = SplitArray.from_capacitances(UNIT, UNIT)
    values, steps = systematic(array)
    assert np.abs(values).max() < 1e-9
    bits, termination = weight_errors(array)
    assert np.abs(bits).max() < 1e-9 and abs(termination) < 1e-9


def test_bridge_moves_boundary_steps():
    for delta in (0.01, -0.01):
        _, steps = systematic(SplitArray.from_capacitances(UNIT, UNIT * (1 + delta)))
        assert steps == pytest.approx(np.full(31, bridge_step(delta)), abs=1e-9)
    assert bridge_step(0.01) == pytest.approx(-0.3004, abs=1e-3)
    assert bridge_step(-0.01) == pytest.approx(0.3008, abs=1e-3)


def test_cpy_and_cxy_recovered():
    array = SplitArray.from_capacitances(UNIT, UNIT, cpy=20e-15, cxy=1e-15)
    assert array.cpy == pytest.approx(20e-15)
    assert array.cxy == pytest.approx(1e-15)
    # a bridge that is exactly c (1 + cpy / 31 c) puts the steps back
    _, steps = systematic(SplitArray.from_capacitances(UNIT, UNIT + 20e-15 / 31, cpy=20e-15))
    assert np.abs(steps).max() < 1e-9


def test_msb_bit_weight_error():
    array = SplitArray.from_capacitances(UNIT, UNIT)
    array.msb[0] += 1e-15
    bits, _ = weight_errors(array)
    # 1 fF on bit 9 is 1024 fF / 4252 fF of the sampled total, less the total's own growth
    assert bits[0] == pytest.approx(1024e-15 * (1 - 512 / 1024) / (32 * UNIT + 1e-15), rel=1e-6)
    assert bits[0] > 0 and np.all(bits[1:] < 0)


def test_missing_code_counted():
    weights = 2.0 ** np.arange(9, -1, -1)
    assert missing_codes(dnl(thresholds(weights))) == 0
    weights[0] -= 1.5
    values = dnl(thresholds(weights))
    assert missing_codes(values) == 1
    assert values[511 - 1] < -1


def test_monte_carlo_counts_code_closed_at_three_sigma():
    array = SplitArray.from_capacitances(UNIT, UNIT)
    array.msb[0] -= 0.00185 * 16 * UNIT
    values, _ = systematic(array)
    assert -0.97 < values[511 - 1] < -0.9
    assert monte_carlo(array, UNIT, 0.0, 0.0, draws=200).missing_codes == 0
    assert monte_carlo(array, UNIT, 3e-4, 3e-4, draws=2000).missing_codes == 1


def test_monte_carlo_scale_at_8um():
    array = SplitArray.from_capacitances(UNIT, UNIT)
    sigma = unit_sigma(MISMATCH_UM, "nominal")
    assert sigma == pytest.approx(0.0047 / 8.15)
    result = monte_carlo(array, UNIT, sigma, bridge_sigma(MISMATCH_UM, array, "nominal"), draws=3000)
    assert 0.16 < result.dnl_3sigma < 0.22
    assert result.missing_codes == 0
    # one side alone reads sqrt(2) higher than the converter
    half = monte_carlo(array, UNIT, sigma * np.sqrt(2), bridge_sigma(MISMATCH_UM, array, "nominal") * np.sqrt(2))
    assert half.dnl_3sigma == pytest.approx(result.dnl_3sigma * np.sqrt(2), rel=0.1)


def test_signed_worst_in_both_orders():
    assert signed_worst([0.1, -0.3]) == -0.3
    assert signed_worst([-0.3, 0.1]) == -0.3
    assert signed_worst([0.2, -0.1]) == 0.2
    assert signed_worst([-0.1, 0.2]) == 0.2
    rows = np.array([[0.1, -0.4], [0.5, -0.2]])
    assert list(signed_worst(rows)) == [-0.4, 0.5]


def test_largest_dnl_in_both_orders():
    for high, low in ((100, 700), (700, 100)):
        levels = np.arange(1024.0)
        levels[high + 1 :] += 0.3
        levels[low + 1 :] -= 0.5
        values = dnl(levels)
        assert np.abs(values).max() == pytest.approx(0.5, abs=2e-3)
        assert signed_worst(values) == pytest.approx(-0.5, abs=2e-3)
        assert values[low - 1] < -0.49 and values[high - 1] > 0.29


def test_cap_corner_and_drift():
    for corner in ("low", "nominal", "high"):
        array = SplitArray.from_capacitances(0, mim_capacitance(*BRIDGE, corner), bridge_size=BRIDGE)
        assert cap_corner(array) == corner
    with pytest.raises(ChargeError):
        cap_corner(SplitArray.from_capacitances(UNIT, 1.02 * mim_capacitance(*BRIDGE, "nominal"), bridge_size=BRIDGE))

    # bridge set for cpy at nominal, so only the cap corners move the steps
    cpy = 31e-15
    unit = mim_capacitance(8, 8, "nominal")
    bridge = unit + cpy / 31
    array = SplitArray.from_capacitances(unit, bridge, cpy=cpy, bridge_size=BRIDGE)
    steps = []
    for corner in ("low", "high"):
        scale = mim_capacitance(8, 8, corner) / unit
        bridge_scale = mim_capacitance(*BRIDGE, corner) / mim_capacitance(*BRIDGE, "nominal")
        steps.append(ratio_step(bridge_scale * bridge / (31 * scale * unit + bridge_scale * bridge + cpy)))
    assert steps[0] > 0 > steps[1]
    drift = corner_drift(array, "nominal")
    assert drift == pytest.approx(signed_worst(steps), rel=1e-6)

    # an equal fringe on every unit and on the bridge stays put at the corners
    fringe = 6e-15
    array = SplitArray.from_capacitances(unit + fringe, bridge, cpy=cpy, cxy=fringe, bridge_size=BRIDGE)
    assert corner_drift(array, "nominal") == pytest.approx(drift, rel=0.1)


def test_read_charges_round_trip(tmp_path):
    array = SplitArray.from_capacitances(UNIT, UNIT * 1.004, cpy=20e-15, cxy=0.5e-15, cpx=150e-15)
    write_charges(tmp_path / "c.txt", array, dv=0.998)
    read = SplitArray.from_charges(read_charges(tmp_path / "c.txt"))
    assert read.cpy == pytest.approx(20e-15, rel=1e-6)
    assert read.cxy == pytest.approx(0.5e-15, rel=1e-5)
    assert read.cpx == pytest.approx(150e-15, rel=1e-5)
    assert read.sampled == pytest.approx(32 * UNIT, rel=1e-9)


def test_read_charges_fails(tmp_path):
    with pytest.raises(ChargeError):
        read_charges(tmp_path / "absent.txt")
    write_charges(tmp_path / "c.txt", SplitArray.from_capacitances(UNIT, UNIT))
    text = (tmp_path / "c.txt").read_text()
    cases = {
        "garbled": text.replace("q_b7 = 5", "q_b7 = x5"),
        "short": "\n".join(text.splitlines()[:-1]),
        "empty": re.sub(r"q_b0 = \S+", "q_b0 = ", text),
        "negative": text.replace("q_b3 = ", "q_b3 = -"),
        "no_equals": text + "q_extra 1.0\n",
    }
    for name, body in cases.items():
        (tmp_path / name).write_text(body)
        with pytest.raises(ChargeError):
            read_charges(tmp_path / name)


def run_post(folder):
    return subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "cdac_weights_post.py")],
        env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
        capture_output=True,
        text=True,
    )


def test_post_prints_figures(tmp_path):
    write_charges(tmp_path / "cdac_weights.txt", SplitArray.from_capacitances(UNIT, UNIT * 1.01))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    assert float(figures["dnl_lsb"]) == pytest.approx(0.3004, abs=1e-3)
    assert float(figures["step32_lsb"]) == pytest.approx(-0.3004, abs=1e-3)
    assert float(figures["weight_error_b4_lsb"]) == pytest.approx(16 * (32 * 1.01 / 32.01 - 1), abs=1e-3)
    assert float(figures["weight_error_b9_lsb"]) == 0
    assert float(figures["cpy_ff"]) == pytest.approx(0, abs=1e-3)


def test_post_fails_on_bad_input(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0 and "cdac_weights_post" in result.stderr
    (tmp_path / "cdac_weights.txt").write_text("dv = 1\nq_b9 = nan\n")
    result = run_post(tmp_path)
    assert result.returncode != 0 and result.stdout == ""


def test_deck_bridge_matches_schematic():
    deck = (ROOT / "benches" / "cdac_weights.sp").read_text()
    schematic = (ROOT / "spice" / "cdac.spice").read_text()
    size = re.search(r"^xcb top top_lsb sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=(\S+)", schematic, re.M).groups()
    assert re.search(r"^\.param bridge_w=(\S+) bridge_l=(\S+)", deck, re.M).groups() == size
