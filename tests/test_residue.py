import numpy as np
import pytest

import residue
from sar_codes import WaveformError

VDD = 1.8
LSB = 2.0 / 1024
PERIOD = 1 / 14e6
STEP = 0.25e-9
FREQUENCY = 100e3
AMPLITUDE = 400 * LSB


def waveform(path, delay=2e-9, attenuation=0.9, residual=None, conversions=12, flip=False):
    """A converter's waveform table: conversion n samples at the rising clock edge of cycle 3 of its
    14 cycles, decides at the falling edges of cycles 4 to 13 and shows its code in the
    valid pulse of the next cycle 0. The held input is the source from delay before that
    edge plus residual[n] LSB."""
    residual = np.zeros(conversions) if residual is None else np.asarray(residual)
    cycles = 14 * (conversions + 1)
    time = np.arange(0, cycles * PERIOD, STEP)
    phase = (time / PERIOD) % 1
    cycle = np.floor(time / PERIOD).astype(int)
    # 1 ns edges, so the clock crosses half the supply 0.5 ns after each cycle starts
    within = phase * PERIOD
    clock = VDD * np.clip(np.minimum(within / 1e-9, (PERIOD / 2 + 1e-9 - within) / 1e-9), 0, 1)
    source = AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * time)
    latch = np.zeros_like(time)
    difference = np.zeros_like(time)
    valid = np.zeros_like(time)
    data = np.zeros((10, time.size))
    for n in range(conversions):
        start = 14 * n
        edge = (start + 3) * PERIOD + 0.5e-9
        held = np.interp(edge - delay, time, source) / LSB + 512 + residual[n]
        code = 0
        for k, bit in enumerate(range(9, -1, -1)):
            trial = code | (1 << bit)
            level = attenuation * LSB * (trial - held)
            window = (cycle == start + 4 + k) & (phase >= 0.5)
            latch[window] = VDD
            difference[cycle == start + 4 + k] = -level if flip else level
            if level < 0:
                code = trial
        pulse = cycle == start + 14
        valid[pulse] = VDD
        for bit in range(10):
            data[bit, pulse] = VDD * ((code >> bit) & 1)
    columns = {"valid": valid, "clk": clock, "lclk": latch, "xp": 0.9 + difference / 2,
               "xn": 0.9 - difference / 2, "vinp_s": 0.9 + source / 2, "vinn_s": 0.9 - source / 2}
    for bit in range(10):
        columns[f"data{bit}"] = data[bit]
    names = ["time"] + list(columns)
    rows = np.column_stack([time] + list(columns.values()))
    np.savetxt(path, rows, header=" ".join(names), comments="", fmt="%.9e")
    return path


def run(path, capsys):
    status = residue.main(["--table", str(path), "--vdd", str(VDD)])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures, captured.err


def test_known_delay_and_attenuation(tmp_path, capsys):
    status, figures, _ = run(waveform(tmp_path / "r.txt", delay=2e-9, attenuation=0.9), capsys)
    assert status == 0
    assert figures["sampling_delay_ns"] == pytest.approx(2.0, abs=0.05)
    assert figures["attenuation"] == pytest.approx(0.9, rel=1e-3)
    assert figures["held_error_rms_lsb"] < 0.005
    assert figures["kept_x_max_mv"] < 0 < figures["cleared_x_min_mv"]


def test_negative_delay(tmp_path, capsys):
    _, figures, _ = run(waveform(tmp_path / "r.txt", delay=-1e-9), capsys)
    assert figures["sampling_delay_ns"] == pytest.approx(-1.0, abs=0.05)


def test_residual_left_after_the_fit(tmp_path, capsys):
    pattern = 0.1 * np.array([1, -1, -1, 1, 1, 1, -1, 1, -1, -1, 1, -1])
    _, figures, _ = run(waveform(tmp_path / "r.txt", residual=pattern), capsys)
    assert figures["held_error_rms_lsb"] == pytest.approx(0.1, abs=0.02)
    assert figures["held_error_max_lsb"] < 0.2


def test_swapped_top_plates_fail(tmp_path, capsys):
    status, _, error = run(waveform(tmp_path / "r.txt", flip=True), capsys)
    assert status == 1 and "residue" in error


@pytest.mark.parametrize("kept, cleared, bounds", [([-1e-3, -2e-4], [3e-4, 1e-3], (-2e-4, 3e-4)),
                                                   ([-2e-4, -1e-3], [1e-3, 3e-4], (-2e-4, 3e-4))])
def test_threshold_bounds_in_both_orders(kept, cleared, bounds):
    # code 0b11 kept bits 1 and 0; code 0 cleared them
    conversions = [(3, 0.0, np.array([2, 1]), np.array(kept)), (0, 0.0, np.array([2, 1]), np.array(cleared))]
    assert residue.threshold_bounds(conversions) == bounds


def test_missing_column_fails(tmp_path, capsys):
    path = waveform(tmp_path / "r.txt")
    text = path.read_text().replace(" lclk ", " other ", 1)
    path.write_text(text)
    status, _, error = run(path, capsys)
    assert status == 1 and "lclk" in error


def test_garbled_table_fails(tmp_path, capsys):
    path = waveform(tmp_path / "r.txt")
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    status, _, _ = run(path, capsys)
    assert status == 1


def test_missing_table_fails(tmp_path, capsys):
    status, _, error = run(tmp_path / "none.txt", capsys)
    assert status == 1 and "cannot read" in error
