import math

import numpy as np
import pytest

import convert_post
import dc_codes_post
from sar_codes import WaveformError, endpoint_errors, fit_sine, read_codes, read_table

VDD = 1.8
PERIOD = 1e-6


def write_codes(path, codes, vdd=VDD, step=5e-9):
    """A wrdata-style table with one valid pulse per conversion carrying the code."""
    points = int(len(codes) * PERIOD / step) + 40
    time = np.arange(points) * step
    columns = {"time": time, "v(valid)": np.zeros(points)}
    for bit in range(10):
        columns[f"v(data{bit})"] = np.zeros(points)
    for index, code in enumerate(codes):
        start = (index + 1) * PERIOD
        pulse = (time > start) & (time < start + 70e-9)
        hold = time > start
        columns["v(valid)"][pulse] = vdd
        for bit in range(10):
            columns[f"v(data{bit})"][hold] = vdd * ((code >> bit) & 1)
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def test_read_codes_known_answer(tmp_path):
    codes = [1, 512, 4, 1020, 0, 1023]
    write_codes(tmp_path / "t.txt", codes)
    times, found = read_codes(read_table(tmp_path / "t.txt"), VDD)
    assert list(found) == codes
    assert np.allclose(np.diff(times), PERIOD, rtol=1e-2)


def test_read_table_missing(tmp_path):
    with pytest.raises(WaveformError):
        read_table(tmp_path / "absent.txt")


def test_read_table_garbled(tmp_path):
    write_codes(tmp_path / "t.txt", [3, 5])
    text = (tmp_path / "t.txt").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "bad.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(WaveformError):
        read_table(tmp_path / "bad.txt")
    (tmp_path / "short.txt").write_text("\n".join(text[:3] + [text[3].rsplit(" ", 1)[0]]) + "\n")
    with pytest.raises(WaveformError):
        read_table(tmp_path / "short.txt")


def test_read_codes_half_level_fails(tmp_path):
    write_codes(tmp_path / "t.txt", [7], vdd=VDD)
    table = read_table(tmp_path / "t.txt")
    table["data3"] = np.full_like(table["data3"], VDD / 2)
    with pytest.raises(WaveformError):
        read_codes(table, VDD)


def sine_codes(count=16, amplitude=455.0, offset=511.5, frequency=100e3):
    times = np.arange(count) * PERIOD + 0.3e-6
    return times, np.round(offset + amplitude * np.sin(2 * math.pi * frequency * times + 0.4))


def test_fit_sine_clean():
    times, codes = sine_codes()
    fitted, amplitude, offset = fit_sine(times, codes, 100e3)
    assert np.max(np.abs(codes - fitted)) < 0.6
    assert amplitude == pytest.approx(455, abs=1)
    assert offset == pytest.approx(511.5, abs=0.5)


def test_fit_sine_catches_one_bad_code():
    times, codes = sine_codes()
    codes[7] += 2
    fitted, _, _ = fit_sine(times, codes, 100e3)
    error = np.max(np.abs(codes - fitted))
    assert 1.3 < error < 2.5


def test_fit_sine_wrong_frequency_shows():
    times, codes = sine_codes()
    fitted, _, _ = fit_sine(times, codes, 200e3)
    assert np.max(np.abs(codes - fitted)) > 50


IDEAL = [4, 1020, 161, 862, 302, 701, 509, 514]


def test_endpoint_ideal_is_zero():
    assert np.max(np.abs(endpoint_errors(IDEAL, IDEAL))) == 0


def test_endpoint_gain_and_offset_removed():
    measured = [2 * code + 7 for code in IDEAL]
    assert np.max(np.abs(endpoint_errors(IDEAL, measured))) < 1e-9


@pytest.mark.parametrize("first, second", [(1.5, -0.75), (-0.75, 1.5)])
def test_endpoint_worst_in_both_orders(first, second):
    measured = np.array(IDEAL, dtype=float)
    measured[2] += first
    measured[3] += second
    errors = endpoint_errors(IDEAL, measured)
    assert np.max(np.abs(errors)) == pytest.approx(1.5)
    assert errors[2] == pytest.approx(first)


def test_endpoint_stuck_low_bit():
    measured = [code & ~1 for code in IDEAL]
    assert np.max(np.abs(endpoint_errors(IDEAL, measured))) == pytest.approx(1.0)


def test_endpoint_falling_codes_fail():
    with pytest.raises(WaveformError):
        endpoint_errors(IDEAL, [1023 - code for code in IDEAL])


def test_dc_post_known_answer(tmp_path, monkeypatch, capsys):
    measured = list(IDEAL)
    measured[4] += 3
    write_codes(tmp_path / "dc_codes.txt", measured)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dc_codes_post.main(["--ideal", ",".join(map(str, IDEAL)), "--vdd", "1.8"]) == 0
    out = capsys.readouterr().out
    assert "max_error_lsb = 3.0000" in out
    assert "code_302 = 305" in out


CM_IDEAL = [4, 1019, 161, 862, 4, 1019, 161, 862]


@pytest.mark.parametrize("shift", [2, -2])
def test_cm_post_common_mode_shift_counts(tmp_path, monkeypatch, capsys, shift):
    measured = CM_IDEAL[:4] + [code + shift for code in CM_IDEAL[4:]]
    write_codes(tmp_path / "cm_codes.txt", measured)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    ideal = ",".join(map(str, CM_IDEAL))
    assert dc_codes_post.main(["--table", "cm_codes.txt", "--ideal", ideal, "--vdd", "1.8"]) == 0
    out = capsys.readouterr().out
    assert "max_error_lsb = 2.0000" in out
    assert "code_1019_1 = 1019" in out
    assert f"code_1019_2 = {1019 + shift}" in out


@pytest.mark.parametrize("low_group", [True, False])
def test_cm_post_worst_in_either_group(tmp_path, monkeypatch, capsys, low_group):
    measured = list(CM_IDEAL)
    measured[2 if low_group else 6] -= 3
    write_codes(tmp_path / "cm_codes.txt", measured)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    ideal = ",".join(map(str, CM_IDEAL))
    assert dc_codes_post.main(["--table", "cm_codes.txt", "--ideal", ideal, "--vdd", "1.8"]) == 0
    assert "max_error_lsb = 3.0000" in capsys.readouterr().out


def test_cm_post_skips_warm_up(tmp_path, monkeypatch, capsys):
    write_codes(tmp_path / "cm_codes.txt", [0, 1023, 7] + CM_IDEAL[:6] + [163, 862])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    ideal = ",".join(map(str, CM_IDEAL))
    args = ["--table", "cm_codes.txt", "--skip", "3", "--ideal", ideal, "--vdd", "1.8"]
    assert dc_codes_post.main(args) == 0
    out = capsys.readouterr().out
    assert "code_4_1 = 4" in out
    assert "code_161_2 = 163" in out
    assert "max_error_lsb = 2.0000" in out


def test_cm_post_skip_past_the_end_fails(tmp_path, monkeypatch, capsys):
    write_codes(tmp_path / "cm_codes.txt", [0, 1023] + CM_IDEAL)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    ideal = ",".join(map(str, CM_IDEAL))
    for skip in ["3", "-1"]:
        args = ["--table", "cm_codes.txt", "--skip", skip, "--ideal", ideal, "--vdd", "1.8"]
        assert dc_codes_post.main(args) == 1
    assert "max_error_lsb" not in capsys.readouterr().out


def test_code_names_unique_and_repeated():
    assert dc_codes_post.code_names([4, 1020]) == ["code_4", "code_1020"]
    assert dc_codes_post.code_names([4, 9, 4]) == ["code_4_1", "code_9", "code_4_2"]


def test_dc_post_missing_table(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dc_codes_post.main(["--ideal", "4,509,1020", "--vdd", "1.8"]) == 1
    assert "max_error_lsb" not in capsys.readouterr().out


def test_dc_post_too_few_conversions(tmp_path, monkeypatch, capsys):
    write_codes(tmp_path / "dc_codes.txt", IDEAL[:5])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dc_codes_post.main(["--ideal", ",".join(map(str, IDEAL)), "--vdd", "1.8"]) == 1
    assert "max_error_lsb" not in capsys.readouterr().out


def test_convert_post_known_answer(tmp_path, monkeypatch, capsys):
    _, codes = sine_codes()
    codes[3] -= 3
    write_codes(tmp_path / "convert_codes.txt", [int(code) for code in codes])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert convert_post.main(["--frequency", "100e3", "--conversions", "16", "--vdd", "1.8"]) == 0
    out = capsys.readouterr().out
    value = float(out.split("max_error_lsb = ")[1].split()[0])
    assert 2.0 < value < 3.5


def test_convert_post_garbled(tmp_path, monkeypatch, capsys):
    (tmp_path / "convert_codes.txt").write_text("time v(valid)\n0 0\n1e-9 nonsense\n2e-9 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert convert_post.main(["--frequency", "100e3", "--conversions", "16", "--vdd", "1.8"]) == 1
    assert "max_error_lsb" not in capsys.readouterr().out
