import numpy as np
import pytest

import dc_codes_post
import pd_wake_post
from sar_codes import WaveformError, ideal_errors, read_table

VDD = 1.8
STEP = 5e-9
PULSE = 70e-9


def write_table(path, pulses, end, pd=None, vdd=VDD):
    """A wrdata-style table with a valid pulse at each (time, code) and, if given, one pd pulse."""
    time = np.arange(int(end / STEP) + 1) * STEP
    columns = {"time": time}
    if pd is not None:
        columns["v(pd)"] = np.where((time > pd[0]) & (time < pd[1]), vdd, 0.0)
    columns["v(valid)"] = np.zeros_like(time)
    for bit in range(10):
        columns[f"v(data{bit})"] = np.zeros_like(time)
    for start, code in pulses:
        columns["v(valid)"][(time > start) & (time < start + PULSE)] = vdd
        for bit in range(10):
            columns[f"v(data{bit})"][time > start] = vdd * ((code >> bit) & 1)
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def figures_of(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


# pd_wake

PD = (1.625e-6, 6.625e-6)


def wake_table(path, after=(862, 862), during=(), wake=4.3e-6, pd=PD):
    pulses = [(1.036e-6, 161)] + [(time, 161) for time in during]
    pulses += [(PD[1] + wake + index * 1e-6, code) for index, code in enumerate(after)]
    write_table(path, pulses, 12.25e-6, pd)


def run_wake(folder, monkeypatch, capsys, args=("--ideal", "862", "--vdd", str(VDD))):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = pd_wake_post.main(list(args))
    return status, figures_of(capsys.readouterr().out)


def test_wake_known_answer(tmp_path, monkeypatch, capsys):
    wake_table(tmp_path / "pd_wake.txt", after=(862, 863))
    status, figures = run_wake(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["wake_error_lsb"] == 1.0
    assert figures["wake_us"] == pytest.approx(4.3, abs=0.01)
    assert figures["valid_during_pd"] == 0
    assert figures["code_1"] == 862
    assert figures["code_2"] == 863
    assert "code_3" not in figures


def test_wake_time_from_the_fall_of_pd(tmp_path, monkeypatch, capsys):
    wake_table(tmp_path / "pd_wake.txt", wake=0.6e-6)
    _, figures = run_wake(tmp_path, monkeypatch, capsys)
    assert figures["wake_us"] == pytest.approx(0.6, abs=0.01)


@pytest.mark.parametrize("first, second", [(3, -1), (-1, 3), (-3, 1), (1, -3)])
def test_wake_worst_code_in_both_orders(tmp_path, monkeypatch, capsys, first, second):
    wake_table(tmp_path / "pd_wake.txt", after=(862 + first, 862 + second))
    _, figures = run_wake(tmp_path, monkeypatch, capsys)
    assert figures["wake_error_lsb"] == 3.0


def test_wake_codes_before_pd_not_judged(tmp_path, monkeypatch, capsys):
    wake_table(tmp_path / "pd_wake.txt", during=(2.0e-6,))
    _, figures = run_wake(tmp_path, monkeypatch, capsys)
    assert figures["wake_error_lsb"] == 0.0


def test_wake_counts_valid_during_pd(tmp_path, monkeypatch, capsys):
    wake_table(tmp_path / "pd_wake.txt", during=(2.0e-6, 3.0e-6, 4.0e-6))
    _, figures = run_wake(tmp_path, monkeypatch, capsys)
    assert figures["valid_during_pd"] == 3


def test_wake_valid_just_outside_pd_not_counted():
    table = {"time": np.arange(0, 4e-6, STEP)}
    table["pd"] = np.where((table["time"] > 1e-6) & (table["time"] < 2e-6), VDD, 0.0)
    table["valid"] = np.zeros_like(table["time"])
    for start in (0.95e-6, 2.02e-6, 3.0e-6):
        table["valid"][(table["time"] > start) & (table["time"] < start + PULSE)] = VDD
    for bit in range(10):
        table[f"data{bit}"] = np.zeros_like(table["time"])
    result = pd_wake_post.wake(table, 0, VDD)
    assert result["valid_during_pd"] == 0
    assert len(result["codes"]) == 2
    assert result["wake_s"] == pytest.approx(0.02e-6, abs=2 * STEP)


def test_wake_no_valid_after_release_fails(tmp_path, monkeypatch, capsys):
    wake_table(tmp_path / "pd_wake.txt", after=(), during=(2.0e-6,))
    status, figures = run_wake(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert not figures


def test_wake_missing_table_fails(tmp_path, monkeypatch, capsys):
    status, figures = run_wake(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert not figures


def test_wake_garbled_table_fails(tmp_path, monkeypatch, capsys):
    wake_table(tmp_path / "pd_wake.txt")
    lines = (tmp_path / "pd_wake.txt").read_text().splitlines()
    lines[40] = lines[40].replace("e", "q", 1)
    (tmp_path / "pd_wake.txt").write_text("\n".join(lines) + "\n")
    status, figures = run_wake(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert not figures


@pytest.mark.parametrize("pd", [None, (1e-6, 20e-6), (-1e-6, 6e-6)])
def test_wake_without_one_pd_pulse_fails(tmp_path, monkeypatch, capsys, pd):
    wake_table(tmp_path / "pd_wake.txt", pd=pd)
    status, figures = run_wake(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert not figures


def test_wake_two_pd_pulses_fail(tmp_path):
    wake_table(tmp_path / "pd_wake.txt")
    table = read_table(tmp_path / "pd_wake.txt")
    table["pd"][(table["time"] > 8e-6) & (table["time"] < 9e-6)] = VDD
    with pytest.raises(WaveformError):
        pd_wake_post.power_down(table, VDD)


def test_wake_unknown_supply_fails(tmp_path, monkeypatch, capsys):
    wake_table(tmp_path / "pd_wake.txt")
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    status, figures = run_wake(tmp_path, monkeypatch, capsys, args=("--ideal", "862"))
    assert status == 1
    assert not figures


# pd_wake, codes after the supply ramp and before pd rises

POWER_UP_ARGS = ("--ideal", "161", "--power-up", "862", "--vdd", str(VDD))


def power_up_table(path, first=(862, 862)):
    pulses = [(0.5e-6 + index * 0.5e-6, code) for index, code in enumerate(first)]
    pulses += [(PD[1] + 4.3e-6, 161)]
    write_table(path, pulses, 12.25e-6, PD)


def test_power_up_known_answer(tmp_path, monkeypatch, capsys):
    power_up_table(tmp_path / "pd_wake.txt", first=(864, 862))
    status, figures = run_wake(tmp_path, monkeypatch, capsys, args=POWER_UP_ARGS)
    assert status == 0
    assert figures["power_up_error_lsb"] == 2.0
    assert figures["power_up_code_1"] == 864
    assert figures["power_up_code_2"] == 862
    assert figures["wake_error_lsb"] == 0.0
    assert figures["code_1"] == 161


@pytest.mark.parametrize("first, second", [(159, -1), (-1, 159), (-159, 1), (1, -159)])
def test_power_up_worst_code_in_both_orders(tmp_path, monkeypatch, capsys, first, second):
    power_up_table(tmp_path / "pd_wake.txt", first=(862 + first, 862 + second))
    _, figures = run_wake(tmp_path, monkeypatch, capsys, args=POWER_UP_ARGS)
    assert figures["power_up_error_lsb"] == 159.0


def test_power_up_codes_after_pd_not_judged(tmp_path, monkeypatch, capsys):
    power_up_table(tmp_path / "pd_wake.txt")
    _, figures = run_wake(tmp_path, monkeypatch, capsys, args=POWER_UP_ARGS)
    assert figures["power_up_error_lsb"] == 0.0
    assert "power_up_code_3" not in figures


def test_power_up_too_few_codes_fails(tmp_path, monkeypatch, capsys):
    power_up_table(tmp_path / "pd_wake.txt", first=(862,))
    status, figures = run_wake(tmp_path, monkeypatch, capsys, args=POWER_UP_ARGS)
    assert status == 1
    assert not figures


def test_power_up_not_asked_prints_nothing_of_it(tmp_path, monkeypatch, capsys):
    power_up_table(tmp_path / "pd_wake.txt")
    status, figures = run_wake(tmp_path, monkeypatch, capsys, args=("--ideal", "161", "--vdd", str(VDD)))
    assert status == 0
    assert "power_up_error_lsb" not in figures


# recovery_codes, through dc_codes_post against the ideal codes

RECOVERY = [383, 767, 895]


def run_recovery(folder, monkeypatch, capsys, codes):
    write_table(folder / "recovery_codes.txt", [(0.9e-6 + index * 1e-6, code) for index, code in enumerate(codes)], 3.15e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    args = ["--table", "recovery_codes.txt", "--ideal", "383,767,895", "--against", "ideal", "--vdd", str(VDD)]
    status = dc_codes_post.main(args)
    return status, figures_of(capsys.readouterr().out)


def test_recovery_known_answer(tmp_path, monkeypatch, capsys):
    status, figures = run_recovery(tmp_path, monkeypatch, capsys, [383, 768, 895])
    assert status == 0
    assert figures["max_error_lsb"] == 1.0
    assert figures["code_767"] == 768


def test_recovery_against_ideal_codes_not_a_line(tmp_path, monkeypatch, capsys):
    _, figures = run_recovery(tmp_path, monkeypatch, capsys, [code + 2 for code in RECOVERY])
    assert figures["max_error_lsb"] == 2.0


@pytest.mark.parametrize("first, second", [(2, -1), (-1, 2), (-2, 1), (1, -2)])
def test_recovery_worst_in_both_orders(tmp_path, monkeypatch, capsys, first, second):
    _, figures = run_recovery(tmp_path, monkeypatch, capsys, [383 + first, 767, 895 + second])
    assert figures["max_error_lsb"] == 2.0


def test_recovery_too_few_conversions_fails(tmp_path, monkeypatch, capsys):
    status, figures = run_recovery(tmp_path, monkeypatch, capsys, RECOVERY[:2])
    assert status == 1
    assert not figures


def test_ideal_errors_sign_and_length():
    assert list(ideal_errors([383, 767], [384, 765])) == [1.0, -2.0]
    with pytest.raises(WaveformError):
        ideal_errors([383, 767, 895], [383, 767])
    with pytest.raises(WaveformError):
        ideal_errors([], [])
