import numpy as np
import pytest

from model import agreement
from model.capacitors import SplitArray
from model.comparator import Comparator
from model.converter import Parameters
from model.sampling import Tracking

UNIT = 133e-15
LSB = 2.0 / 1024


def parameters(array=None, offset=0.0, tau=2e-9):
    array = array or SplitArray.from_capacitances(UNIT, UNIT, cpx=200e-15)
    return Parameters(
        array=array,
        cap_corner="nominal",
        attenuation=array.sampled / array.x_total,
        comparator=Comparator(noise=1e-3, offset=offset),
        ktc_noise=1e-3,
        tracking=Tracking.constant(tau),
    )


def test_centres_are_half_a_code_above_each_code():
    assert agreement.centres([512, 0], LSB) == pytest.approx([0.5 * LSB, -511.5 * LSB])


def test_code_centres_give_their_codes():
    inputs = agreement.centres(agreement.INPUT_CODES, LSB)
    assert list(agreement.model_codes(parameters(), inputs)) == agreement.INPUT_CODES


def test_ends_and_over_range():
    inputs = agreement.centres([-4, 0, 1023, 1100], LSB)
    assert list(agreement.model_codes(parameters(), inputs)) == [0, 0, 1023, 1023]


def test_noise_and_tracking_are_left_out():
    # 1 mV of noise on every decision would move some of 200 centres by a code
    inputs = agreement.centres(np.arange(400, 600), LSB)
    assert list(agreement.model_codes(parameters(tau=1e-6), inputs)) == list(range(400, 600))


def test_systematic_offset_is_kept():
    # an offset of 0.6 LSB at the top plates, referred to the input, moves a centre up by a code
    gain = parameters().attenuation
    shifted = parameters(offset=-0.6 * LSB * gain)
    assert agreement.model_codes(shifted, agreement.centres([509], LSB))[0] == 510
    lowered = parameters(offset=0.6 * LSB * gain)
    assert agreement.model_codes(lowered, agreement.centres([509], LSB))[0] == 508


def test_bridge_error_moves_the_model_codes():
    # cpy of 2 % of 31C without a larger bridge makes each LSB bit light by about 2 %, so
    # threshold 511 falls by about 0.3 LSB and an input just below it reads 511
    light = SplitArray.from_capacitances(UNIT, UNIT, cpy=0.02 * 31 * UNIT, cpx=200e-15)
    just_below = (510.9 - 512) * LSB
    assert agreement.model_codes(parameters(light), [just_below])[0] == 511
    assert agreement.model_codes(parameters(), [just_below])[0] == 510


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


def test_deck_has_header_netlist_and_root():
    deck = agreement.dc_deck("/h/header.spice", "/n/cells.spice", "/kit/cells.spice")
    lines = deck.splitlines()
    assert lines[1:4] == [".include /h/header.spice", ".include /n/cells.spice", ".include /kit/cells.spice"]
    assert "$ROOT" not in deck and str(agreement.ROOT / "build" / "sar_logic_cosim.so") in deck
    assert not any(line.startswith(".include spice/") or line.startswith(".include benches/") for line in lines)


def test_main_fails_without_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert agreement.main() == 1
