import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import capacitors
from model.logic_weights import WeightError, expected_code, extracted_array, levels, main, stimuli

ROOT = Path(__file__).resolve().parent.parent
IDEAL = capacitors.IDEAL_WEIGHTS


def test_ideal_weights_give_the_code_of_each_centre():
    thresholds = levels(IDEAL, IDEAL)
    for code in (0, 1, 4, 161, 302, 509, 514, 701, 862, 1020, 1023):
        assert expected_code(thresholds, code + 0.5) == code


def test_threshold_belongs_to_the_code_above():
    thresholds = levels(IDEAL, IDEAL)
    assert expected_code(thresholds, 512.0) == 512
    assert expected_code(thresholds, 511.999) == 511


def test_over_range_inputs_give_the_end_codes():
    thresholds = levels(IDEAL, IDEAL)
    assert expected_code(thresholds, -0.001) == 0
    assert expected_code(thresholds, -300.0) == 0
    assert expected_code(thresholds, 1024.0) == 1023
    assert expected_code(thresholds, 5000.0) == 1023


def test_a_heavy_bit_moves_its_threshold():
    heavy = IDEAL.copy()
    heavy[4] = 32.4
    thresholds = levels(heavy, heavy)
    assert thresholds[32] == pytest.approx(32.4)
    assert expected_code(thresholds, 32.2) == 31
    assert expected_code(levels(IDEAL, IDEAL), 32.2) == 32


def test_thresholds_average_both_sides_in_either_order():
    light = IDEAL.copy()
    light[9] = 0.8
    heavy = IDEAL.copy()
    heavy[9] = 1.2
    for pair in ((light, heavy), (heavy, light)):
        thresholds = levels(*pair)
        assert thresholds[1] == pytest.approx(1.0)
        assert thresholds[3] == pytest.approx(3.0)


@pytest.mark.parametrize(
    "change",
    [
        lambda weights: weights[:9],
        lambda weights: np.where(np.arange(10) == 3, np.nan, weights),
        lambda weights: np.where(np.arange(10) == 0, -512.0, weights),
        lambda weights: np.where(np.arange(10) == 4, 40.0, weights),
    ],
    ids=["nine bits", "nan", "negative", "non-monotonic"],
)
def test_garbled_weights_fail(change):
    with pytest.raises(WeightError):
        levels(change(IDEAL.copy()), IDEAL)
    with pytest.raises(WeightError):
        levels(IDEAL, change(IDEAL.copy()))


def test_non_finite_input_fails():
    with pytest.raises(WeightError):
        expected_code(levels(IDEAL, IDEAL), float("nan"))


def test_extracted_weights_are_close_to_ideal():
    weights, termination = capacitors.weights(extracted_array())
    assert np.abs(weights - IDEAL).max() < 0.05
    assert termination == pytest.approx(32.0, abs=0.01)
    steps = capacitors.systematic(extracted_array())[1]
    assert abs(capacitors.signed_worst(steps)) < 0.05


def test_stimuli_hold_the_dc_codes_and_straddle_thresholds():
    thresholds = levels(*[capacitors.weights(extracted_array())[0]] * 2)
    inputs = stimuli(thresholds)
    codes = [expected_code(thresholds, value) for value in inputs]
    assert codes[:8] == [4, 1020, 161, 862, 302, 701, 509, 514]
    assert codes[8:14] == [0, 1023, 1023, 1023, 0, 0]
    assert codes[14:16] == [1, 0]
    assert inputs == stimuli(thresholds)


def test_include_is_written(tmp_path):
    include = tmp_path / "logic_weights.svh"
    assert main([str(include)]) == 0
    text = include.read_text()
    assert "localparam int STIMULI = " in text
    assert "    expected[6] = 509;" in text
    values = dict(re.findall(r"^    (weight_[pn]\[\d\]) = (\S+);$", text, re.M))
    assert float(values["weight_p[9]"]) == pytest.approx(512.0, abs=0.05)
    assert float(values["weight_n[0]"]) == pytest.approx(1.0, abs=0.01)
    assert len(values) == 20


def test_garbled_charges_fail(tmp_path):
    charges = tmp_path / "cdac_weights.txt"
    charges.write_text("dv = 1.0\nq_b9 = oops\n")
    include = tmp_path / "logic_weights.svh"
    result = subprocess.run(
        [sys.executable, "-m", "model.logic_weights", str(include), "--charges", str(charges)],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert not include.exists()


def test_missing_charges_fail(tmp_path):
    assert main([str(tmp_path / "logic_weights.svh"), "--charges", str(tmp_path / "none.txt")]) != 0
