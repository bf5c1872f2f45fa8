import pytest

from model import bench, spice
from model.capacitors import SplitArray
from model.sampling import TAU_NAMES
from test_capacitors import write_charges

NETLIST = """.subckt cdac top top_lsb bot5 vss
xm5_0 top bot5 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcb top top_lsb sky130_fd_pr__cap_mim_m3_1 w=8.03 l=8.01
.ends cdac
"""


def test_bridge_size_from_netlist():
    assert bench.bridge_size(NETLIST) == ("8.03", "8.01")
    with pytest.raises(bench.BenchError):
        bench.bridge_size(NETLIST.replace("xcb top top_lsb", "xcb top other"))
    with pytest.raises(bench.BenchError):
        bench.bridge_size(NETLIST + "xcb2 top top_lsb sky130_fd_pr__cap_mim_m3_1 w=1 l=1\n")


def test_deck_takes_bridge_and_includes(tmp_path):
    (tmp_path / "cdac.spice").write_text(NETLIST)
    deck = bench.write_deck(tmp_path, "/h/header.spice", tmp_path / "cdac.spice").read_text()
    lines = deck.splitlines()
    assert lines[1] == ".include /h/header.spice" and lines[2] == f".include {tmp_path / 'cdac.spice'}"
    assert ".param bridge_w=8.03 bridge_l=8.01" in lines


def fake_ngspice(tmp_path, monkeypatch, script):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text("#!/bin/sh\n" + script)
    (tools / "ngspice").chmod(0o755)
    (tmp_path / "cdac.spice").write_text(NETLIST)
    cells = tmp_path / "pdk" / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice"
    cells.mkdir(parents=True)
    (cells / "sky130_fd_sc_hd.spice").write_text("* kit cells\n")
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cdac.spice"))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VREFP", "1.4")
    monkeypatch.setenv("SIGNOFF_VREFN", "0.4")


@pytest.mark.parametrize(
    "script",
    [
        "exit 1\n",
        "echo 'Error: no such vector q_b9'\n",
        "echo 'dv = 1' > cdac_weights.txt\n",
        "exit 0\n",
        "echo 'Cannot open shared library /x/sar_logic_cosim.so: No such file'\n",
        "echo 'Instance: alogic   Message: d_cosim failed to load simulation binary /x/sar_logic_cosim.so.'\n",
    ],
)
def test_failed_simulation_fails(tmp_path, monkeypatch, capsys, script):
    fake_ngspice(tmp_path, monkeypatch, script)
    assert bench.main() == 1
    assert "model.bench" in capsys.readouterr().err


def test_unset_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# a simulator that prints what each deck of the bench prints

OUTPUTS = {
    "comp_noise": "input_noise_uv = 214.1\npreamp_gain = 29.1\n",
    "comp_offset": "offset_mv = 0.2\nhysteresis_mv = 0.28\n",
    "sampling": "".join(f"{name} = {tau}\n" for name, tau in zip(TAU_NAMES, [1.64, 1.73, 1.81, 1.82, 1.71]))
    + "spread_ns = 0.28\n",
}


def simulator(tmp_path, outputs):
    array = SplitArray.from_capacitances(132.845e-15, 132.845e-15, cpx=200e-15)
    write_charges(tmp_path / "charges.txt", array)
    lines = ['case "$2" in', f'  cdac_weights.sp) cp {tmp_path / "charges.txt"} cdac_weights.txt ;;']
    for name, text in outputs.items():
        lines.append(f"  {name}.sp) printf '%s' '{text}' ;;")
    lines.append("esac\n")
    return "\n".join(lines)


def run_bench(tmp_path, monkeypatch, capsys, outputs):
    fake_ngspice(tmp_path, monkeypatch, simulator(tmp_path, outputs))
    status = bench.main()
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def test_bench_on_fake_simulator(tmp_path, monkeypatch, capsys):
    status, out, err = run_bench(tmp_path, monkeypatch, capsys, OUTPUTS)
    assert status == 0, err
    lines = dict(line.split(" = ") for line in out.splitlines())
    assert 59 < float(lines["sndr_db"]) <= float(lines["sndr_mean_db"]) < 61
    assert float(lines["sndr_without_noise_db"]) == pytest.approx(60.96, abs=0.2)
    assert float(lines["hd3_dbc"]) < -75
    assert 0.01 < abs(float(lines["histogram_dnl_lsb"])) < 0.3
    assert abs(float(lines["histogram_inl_lsb"])) < 0.5
    assert lines["sndr_draws"] == "32"
    assert float(lines["comparator_noise_estimate_uv"]) == pytest.approx(214.1)
    assert float(lines["comparator_offset_mv"]) == pytest.approx(0.2)
    assert float(lines["tau_113_ns"]) == pytest.approx(1.82)
    assert float(lines["cpx_ff"]) == pytest.approx(200, abs=0.01)
    assert float(lines["ktc_noise_uv"]) == pytest.approx(1e6 * (2 * 1.380649e-23 * 300.15 / (33 * 132.845e-15 + 200e-15)) ** 0.5, abs=0.01)
    table = (tmp_path / "step32.txt").read_text().splitlines()
    assert len(table) == 2 + 31
    assert table[1].split()[:2] == ["code", "step_nominal_lsb"]
    assert [int(row.split()[0]) for row in table[2:]] == list(range(31, 1023, 32))


@pytest.mark.parametrize(
    "deck, text",
    [
        ("comp_noise", "input_noise_uv = abc\n"),
        ("comp_noise", "input_noise_uv = nan\n"),
        ("comp_noise", "input_noise_uv = -5\n"),
        ("comp_offset", "hysteresis_mv = 0.28\n"),
        ("sampling", OUTPUTS["sampling"].replace("tau_135_ns = 1.71\n", "")),
        ("sampling", OUTPUTS["sampling"] + "tau_090_ns = 2.5\n"),
        ("sampling", OUTPUTS["sampling"].replace("tau_045_ns = 1.64", "tau_045_ns = 0")),
        ("sampling", "Error: measurement t40 failed\n" + OUTPUTS["sampling"]),
    ],
    ids=["garbled", "nan", "negative_noise", "no_offset", "missing_tau", "tau_twice", "zero_tau", "error_line"],
)
def test_bad_figures_fail(tmp_path, monkeypatch, capsys, deck, text):
    status, out, err = run_bench(tmp_path, monkeypatch, capsys, OUTPUTS | {deck: text})
    assert status == 1
    assert "model.bench" in err and out == ""


def test_charges_without_x_total_fail(tmp_path, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch, simulator(tmp_path, OUTPUTS))
    charges = tmp_path / "charges.txt"
    charges.write_text("\n".join(line for line in charges.read_text().splitlines() if not line.startswith("q_xtotal")))
    assert bench.main() == 1
    assert "q_xtotal" in capsys.readouterr().err


def test_missing_kit_cells_fail(tmp_path, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch, simulator(tmp_path, OUTPUTS))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert bench.main() == 1
    assert "kit cell" in capsys.readouterr().err


def test_bench_decks_take_absolute_includes(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "exit 0\n")
    sampling = spice.bench_deck("sampling", "/h/header.spice", "/n/cells.spice").splitlines()
    assert sampling[0] == "sar10 sampling time constant against input level"
    assert sampling[1:4] == [
        ".include /h/header.spice",
        ".include /n/cells.spice",
        f".include {tmp_path}/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
    ]
    assert f".include {spice.ROOT}/spice/sar10.spice" in sampling
    noise = spice.bench_deck("comp_noise", "/h/header.spice", "/n/cells.spice")
    assert "$PDK_ROOT" not in noise and noise.count("sky130_fd_sc_hd.spice") == 1


@pytest.mark.parametrize("values, worst", [([60.1, 59.2, 60.5], 1), ([60.5, 59.2, 60.1], 1), ([59.0, 59.5], 0), ([59.5, 59.0], 1)])
def test_worst_draw_in_both_orders(values, worst):
    assert bench.worst_draw(values) == worst


def test_worst_draw_of_nothing_fails():
    with pytest.raises(bench.BenchError):
        bench.worst_draw([])
    with pytest.raises(bench.BenchError):
        bench.worst_draw([60.0, float("nan")])


def test_figures_on_ideal_array():
    unit = 132.845e-15
    lines = dict(line.split(" = ") for line in bench.figures(SplitArray.from_capacitances(unit, unit))[0])
    assert float(lines["systematic_dnl_lsb"]) < 1e-6
    assert 0.16 < float(lines["dnl_lsb"]) < 0.22
    assert 6 * 0.8 < float(lines["dnl_older_models_lsb"]) / float(lines["dnl_lsb"]) < 6 * 1.2
    assert lines["missing_codes"] == "0"
