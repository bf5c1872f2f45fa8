import numpy as np
import pytest

from model import measure

SAMPLES = 4096
CYCLES = 409
AMPLITUDE = 512 * 10 ** (-1 / 20)
IDEAL_SNDR = 6.02 * 10 + 1.76 - 1


def sine(amplitude=AMPLITUDE, cycles=CYCLES, samples=SAMPLES, phase=0.3):
    return 512 + amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples + phase)


def quantise(position, transitions=None):
    """Codes of an ideal converter, or of one with the given transition levels T(1..1023)."""
    if transitions is None:
        return np.clip(np.floor(position), 0, 1023).astype(int)
    return np.searchsorted(transitions, position, side="right")


def bit_reversed(codes):
    return np.array([int(f"{code:010b}"[::-1], 2) for code in codes])


# ideal quantiser


def test_ideal_quantiser_sndr_from_fft_and_fit():
    codes = quantise(sine())
    assert measure.spectrum(codes, CYCLES).sndr_db == pytest.approx(IDEAL_SNDR, abs=0.1)
    fit = measure.fit_sine(codes, CYCLES)
    assert fit.sndr_db == pytest.approx(IDEAL_SNDR, abs=0.1)
    assert fit.amplitude == pytest.approx(AMPLITUDE, abs=0.05)
    assert fit.offset == pytest.approx(511.5, abs=0.05)
    assert measure.enob(IDEAL_SNDR) == pytest.approx(9.834, abs=0.001)


def test_half_amplitude_loses_6_db():
    codes = quantise(sine(AMPLITUDE / 2))
    assert measure.spectrum(codes, CYCLES).sndr_db == pytest.approx(IDEAL_SNDR - 6.02, abs=0.15)
    assert measure.fit_sine(codes, CYCLES).amplitude == pytest.approx(AMPLITUDE / 2, abs=0.05)


# slips that the measurement must show


def test_double_amplitude_clips():
    codes = quantise(sine(2 * AMPLITUDE))
    assert measure.spectrum(codes, CYCLES).sndr_db < 20
    assert measure.fit_sine(codes, CYCLES).sndr_db < 20


def test_swapped_bit_order_collapses():
    codes = bit_reversed(quantise(sine()))
    assert measure.spectrum(codes, CYCLES).sndr_db < 10
    assert measure.fit_sine(codes, CYCLES).sndr_db < 10


def test_one_sample_slip_collapses():
    codes = quantise(sine())
    slipped = np.concatenate([codes[:2000], codes[2001:], codes[-1:]])
    assert measure.spectrum(slipped, CYCLES).sndr_db < 30
    assert measure.fit_sine(slipped, CYCLES).rms_error > 10 * measure.fit_sine(codes, CYCLES).rms_error


def test_wrong_cycles_collapse():
    codes = quantise(sine())
    assert measure.spectrum(codes, CYCLES + 2).sndr_db < 0
    assert measure.fit_sine(codes, CYCLES + 2).sndr_db < 10


# harmonics and frequency search


@pytest.mark.parametrize("cycles", [409, 1001])
def test_third_harmonic_at_its_aliased_bin(cycles):
    angle = 2 * np.pi * cycles * np.arange(SAMPLES) / SAMPLES + 0.3
    position = 512 + AMPLITUDE * (np.sin(angle) + 1e-3 * np.sin(3 * angle))
    result = measure.spectrum(quantise(position), cycles)
    assert result.hd(3) == pytest.approx(-60, abs=1)
    assert result.hd(2) < -80


def test_alias_bin():
    assert measure.alias_bin(3 * 1001, 4096) == 1093
    assert measure.alias_bin(3 * 409, 4096) == 1227
    assert measure.alias_bin(4096 + 5, 4096) == 5


def test_frequency_search():
    codes = quantise(sine(cycles=409.37))
    assert measure.fit_sine(codes, 409).sndr_db < 30
    fit = measure.fit_sine(codes, 409, search=True)
    assert fit.cycles == pytest.approx(409.37, abs=1e-3)
    assert fit.sndr_db == pytest.approx(IDEAL_SNDR, abs=0.2)


# code density

LONG = 1 << 18
LONG_CYCLES = 10007


def planted(errors):
    """Transition levels T(1..1023) with each code's width changed by the given DNL."""
    widths = np.ones(1022)
    for code, error in errors.items():
        widths[code - 1] += error
    return np.concatenate([[1.0], 1.0 + np.cumsum(widths)])


def density(errors):
    codes = quantise(sine(samples=LONG, cycles=LONG_CYCLES), planted(errors))
    fit = measure.fit_sine(codes, LONG_CYCLES)
    return measure.code_density(codes, fit.amplitude, fit.offset)


@pytest.mark.parametrize("sign", [1, -1])
def test_planted_dnl_comes_back(sign):
    result = density({300: 0.4 * sign, 700: -0.4 * sign})
    dnl = dict(zip(result.codes, result.dnl))
    inl = dict(zip(result.codes, result.inl))
    assert dnl[300] == pytest.approx(0.4 * sign, abs=0.05)
    assert dnl[700] == pytest.approx(-0.4 * sign, abs=0.05)
    others = np.delete(result.dnl, np.searchsorted(result.codes, [300, 700]))
    assert np.abs(others).max() < 0.1
    assert inl[500] == pytest.approx(0.4 * sign, abs=0.05)
    assert abs(inl[800]) < 0.05


def test_ideal_density_is_flat():
    result = density({})
    assert np.abs(result.dnl).max() < 0.1
    assert np.abs(result.inl).max() < 0.1
    assert result.codes[0] > 0 and result.codes[-1] < 1023


@pytest.mark.parametrize("errors", [{300: 0.4, 700: -0.3}, {300: -0.3, 700: 0.4}])
def test_worst_dnl_in_both_orders(errors):
    assert density(errors).worst_dnl() == pytest.approx(0.4, abs=0.05)


@pytest.mark.parametrize("values, worst", [([0.1, -0.5, 0.3], -0.5), ([0.3, -0.5, 0.1], -0.5), ([0.5, -0.2], 0.5), ([-0.2, 0.5], 0.5)])
def test_signed_worst_in_both_orders(values, worst):
    assert measure.signed_worst(values) == worst


# garbled records

GOOD = quantise(sine())


@pytest.mark.parametrize(
    "record",
    [
        [],
        np.where(np.arange(SAMPLES) == 7, np.nan, GOOD),
        GOOD + 0.5,
        np.where(np.arange(SAMPLES) == 7, -1, GOOD),
        np.where(np.arange(SAMPLES) == 7, 1024, GOOD),
        GOOD.reshape(64, 64),
        ["a"] * SAMPLES,
    ],
    ids=["empty", "nan", "fraction", "negative", "above", "two_dimensional", "text"],
)
def test_garbled_record_raises(record):
    with pytest.raises(measure.RecordError):
        measure.check_record(record)
    with pytest.raises(measure.RecordError):
        measure.spectrum(record, CYCLES)
    with pytest.raises(measure.RecordError):
        measure.fit_sine(record, CYCLES)
    with pytest.raises(measure.RecordError):
        measure.code_density(record, AMPLITUDE, 511.5)


def test_wrong_length_raises():
    assert measure.check_record(GOOD, SAMPLES).dtype == np.int64
    with pytest.raises(measure.RecordError):
        measure.check_record(GOOD[:-1], SAMPLES)


def test_bad_settings_raise():
    with pytest.raises(measure.RecordError):
        measure.spectrum(GOOD, 409.5)
    with pytest.raises(measure.RecordError):
        measure.spectrum(GOOD, 512)
    with pytest.raises(measure.RecordError):
        measure.spectrum(GOOD, 2048)
    with pytest.raises(measure.RecordError):
        measure.fit_sine(GOOD, 0)
    with pytest.raises(measure.RecordError):
        measure.code_density(GOOD, 0, 511.5)
    with pytest.raises(measure.RecordError):
        measure.code_density(np.full(SAMPLES, 500), AMPLITUDE, 511.5)
    with pytest.raises(measure.RecordError):
        measure.spectrum(np.full(SAMPLES, 500), CYCLES)
    with pytest.raises(measure.RecordError):
        measure.signed_worst([])
