import numpy as np
import pytest

from model import agreement
from model.capacitors import SplitArray

UNIT = 133e-15


def ideal_array():
    return SplitArray.from_capacitances(UNIT, UNIT)


def test_code_centres_give_their_codes():
    codes = agreement.model_codes(ideal_array(), np.array(agreement.INPUT_CODES) + 0.5)
    assert list(codes) == agreement.INPUT_CODES


def test_ends_and_over_range():
    codes = agreement.model_codes(ideal_array(), [-3.0, 0.2, 1023.7, 1100.0])
    assert list(codes) == [0, 0, 1023, 1023]


def test_code_edge_is_taken_upwards():
    # a threshold of exactly 509 belongs to code 509, and just below it to 508
    assert list(agreement.model_codes(ideal_array(), [509.0, 508.999])) == [509, 508]


def test_bridge_error_moves_the_model_codes():
    # cpy of 2 % of 31C without a larger bridge makes each LSB bit light by about 2 %, so
    # threshold 511 falls by about 0.3 LSB and an input just below it reads 511
    light = SplitArray.from_capacitances(UNIT, UNIT, cpy=0.02 * 31 * UNIT)
    assert agreement.model_codes(light, [510.9])[0] == 511
    assert agreement.model_codes(ideal_array(), [510.9])[0] == 510


def test_differences_keep_their_sign_in_both_orders():
    assert list(agreement.differences([5, 7], [4, 9])) == [1, -2]
    assert list(agreement.differences([7, 5], [9, 4])) == [-2, 1]
    assert np.abs(agreement.differences([5, 7], [4, 9])).max() == np.abs(agreement.differences([7, 5], [9, 4])).max() == 2


def test_differences_need_equal_counts():
    with pytest.raises(agreement.AgreementError):
        agreement.differences([1, 2, 3], [1, 2])
    with pytest.raises(agreement.AgreementError):
        agreement.differences([], [])


def test_inline_replaces_project_includes(tmp_path):
    (tmp_path / "inner.spice").write_text("r1 a b 1k\n")
    (tmp_path / "deck.sp").write_text("title\n.include inner.spice\n.include /abs/kit.spice\n.end\n")
    lines = agreement.inline(tmp_path / "deck.sp", tmp_path)
    assert lines == ["title", "r1 a b 1k", ".include /abs/kit.spice", ".end"]


def test_missing_include_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.include missing.spice\n")
    with pytest.raises(agreement.AgreementError):
        agreement.inline(tmp_path / "deck.sp", tmp_path)


def test_deck_has_header_netlist_and_root(tmp_path):
    deck = agreement.write_dc_deck(tmp_path, "/h/header.spice", "/n/cells.spice", "/kit").read_text()
    lines = deck.splitlines()
    assert lines[1:4] == [".include /h/header.spice", ".include /n/cells.spice", f".include /kit/{agreement.KIT_CELLS}"]
    assert "$ROOT" not in deck and str(agreement.ROOT / "build" / "sar_logic_cosim.so") in deck
    assert not any(line.startswith(".include spice/") or line.startswith(".include benches/") for line in lines)


def test_main_fails_without_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert agreement.main() == 1
