import numpy as np
import pytest

from model import capacitors, measure
from model.capacitors import SplitArray
from model.comparator import Comparator
from model.converter import Parameters, convert, draw_thresholds
from model.sampling import LEVELS, Tracking, ktc_noise

UNIT = 132.845e-15
LSB = 2.0 / 1024
ARRAY = SplitArray.from_capacitances(UNIT, UNIT, cpx=200e-15)
GAIN = ARRAY.sampled / ARRAY.x_total
QUIET = dict(mismatch=False, offset_draw=False, noise=False, tracking=False)


def parameters(noise=214e-6, offset=0.0, ktc=40e-6, tracking=None):
    return Parameters(
        array=ARRAY,
        cap_corner="nominal",
        attenuation=GAIN,
        comparator=Comparator(noise=noise, offset=offset),
        ktc_noise=ktc,
        tracking=tracking or Tracking.constant(1.8e-9),
    )


def volts(position):
    return (np.asarray(position) - 512) * LSB


def test_quiet_converter_is_an_ideal_quantiser():
    position = np.concatenate([np.arange(1024) + 0.5, np.arange(1024) + 0.05, np.arange(1024) + 0.95, [-3.0, 1030.0]])
    expected = np.clip(np.floor(position), 0, 1023)
    assert np.array_equal(convert(parameters(), volts(position), **QUIET), expected)


def test_attenuation_and_parasitic():
    assert ARRAY.cpx == pytest.approx(200e-15)
    assert GAIN == pytest.approx(32 / (33 + 200e-15 / UNIT))


def test_offset_raises_every_transition():
    centres = np.arange(1, 1023) + 0.5
    codes = convert(parameters(offset=GAIN * LSB), volts(centres), **QUIET)
    assert np.array_equal(codes, np.arange(1, 1023) - 1)
    codes = convert(parameters(offset=-GAIN * LSB), volts(centres), **QUIET)
    assert np.array_equal(codes, np.arange(1, 1023) + 1)


def test_offset_draw_is_about_its_sigma():
    centres = np.full(1, 600.5)
    shifts = [convert(parameters(), volts(centres), seed=seed, **(QUIET | dict(offset_draw=True)))[0] - 600 for seed in range(400)]
    sigma = Comparator(1e-6, 0).offset_sigma / GAIN / LSB
    assert np.std(shifts) == pytest.approx(sigma, rel=0.15)


def test_same_seed_same_codes():
    record = volts(np.linspace(20.2, 1000.7, 3000))
    first = convert(parameters(), record, seed=5)
    assert np.array_equal(first, convert(parameters(), record, seed=5))
    assert not np.array_equal(first, convert(parameters(), record, seed=6))


def test_switches_keep_the_other_draws():
    record = volts(np.linspace(20.2, 1000.7, 3000))
    with_noise = convert(parameters(noise=1e-9, ktc=1e-9), record, seed=5, tracking=False)
    without = convert(parameters(), record, seed=5, noise=False, tracking=False)
    assert np.array_equal(with_noise, without)


@pytest.mark.parametrize("sigma", [1.0, 2.0])
def test_comparator_noise_spreads_the_codes(sigma):
    position = np.full(20000, 300.5)
    codes = convert(parameters(noise=sigma * GAIN * LSB, ktc=0.0), volts(position), seed=3, **(QUIET | dict(noise=True)))
    spread = np.std(codes - 300)
    assert 0.75 * sigma < spread < 1.1 * sigma


def test_noise_flips_a_decision_at_its_threshold():
    position = np.full(4000, 700.0 + 1e-6)
    codes = convert(parameters(), volts(position), seed=2, **(QUIET | dict(noise=True)))
    assert set(np.unique(codes)) <= {699, 700}
    assert 0.35 < np.mean(codes == 700) < 0.65


def test_ktc_noise():
    assert ktc_noise(125, 4.5e-12) == pytest.approx(49.4e-6, rel=0.01)
    assert ktc_noise(-40, 4.5e-12) == pytest.approx(ktc_noise(125, 4.5e-12) * np.sqrt(233.15 / 398.15))


def test_tracking_error_per_side():
    tracking = Tracking(np.array(LEVELS), np.array([1.0, 2.0, 3.0, 4.0, 5.0]) * 1e-9)
    assert tracking.tau(0.7875) == pytest.approx(2.5e-9)
    held = tracking.held(1.35, 0.45, 1e6, -1e6)
    assert held == pytest.approx(0.9 - 5e-9 * 1e6 - 1e-9 * 1e6)
    assert tracking.spread == pytest.approx(0.0)


def test_even_tracking_gives_the_third_harmonic():
    stretch = 1e-7
    levels = np.array(LEVELS)
    tracking = Tracking(levels, 1.8e-9 + stretch * (levels - 0.9) ** 2)
    amplitude = 10 ** (-1 / 20)
    angle = 2 * np.pi * 409 * np.arange(4096) / 4096 + 0.3
    rate = 2 * np.pi * 409e6 / 4096
    codes = convert(parameters(tracking=tracking), amplitude * np.sin(angle), amplitude * rate * np.cos(angle), **(QUIET | dict(tracking=True)))
    side = amplitude / 2
    expected = 20 * np.log10(stretch * side**2 * rate / 4)
    assert measure.spectrum(codes, 409).hd(3) == pytest.approx(expected, abs=0.5)


def test_mismatch_draw_moves_the_codes_a_little():
    ideal = np.arange(1, 1023)
    for position in (ideal + 0.02, ideal + 0.98):
        codes = convert(parameters(), volts(position), seed=9, offset_draw=False, noise=False, tracking=False)
        assert 10 < np.count_nonzero(codes != ideal) < 500
        assert np.abs(codes - ideal).max() <= 1
        assert np.array_equal(convert(parameters(), volts(position), seed=9, **QUIET), ideal)


@pytest.mark.parametrize("record", [[np.nan], np.zeros((2, 2)), [0.0, np.inf]])
def test_bad_inputs_raise(record):
    with pytest.raises(ValueError):
        convert(parameters(), record)


def test_bad_slopes_raise():
    with pytest.raises(ValueError):
        convert(parameters(), [0.0, 0.1], slope=[1.0])


def test_code_density_reads_the_drawn_dnl():
    samples, cycles = 1 << 20, 104729
    angle = 2 * np.pi * cycles * np.arange(samples) / samples + 0.3
    amplitude = 10 ** (-1 / 20)
    codes = convert(parameters(), amplitude * np.sin(angle), seed=4, offset_draw=False, noise=False, tracking=False)
    fit = measure.fit_sine(codes, cycles)
    linearity = measure.code_density(codes, fit.amplitude, fit.offset)
    mismatch_stream = np.random.default_rng(np.random.SeedSequence(4).spawn(4)[0])
    drawn = capacitors.dnl(draw_thresholds(parameters(), mismatch_stream))
    inner = drawn[linearity.codes - 1]
    assert np.abs(linearity.dnl - inner).max() < 0.03
    assert linearity.worst_dnl() == pytest.approx(capacitors.signed_worst(inner), abs=0.02)
