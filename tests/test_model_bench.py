import pytest

from model import bench
from model.capacitors import SplitArray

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
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cdac.spice"))


@pytest.mark.parametrize(
    "script",
    ["exit 1\n", "echo 'Error: no such vector q_b9'\n", "echo 'dv = 1' > cdac_weights.txt\n", "exit 0\n"],
)
def test_failed_simulation_fails(tmp_path, monkeypatch, capsys, script):
    fake_ngspice(tmp_path, monkeypatch, script)
    assert bench.main() == 1
    assert "model.bench" in capsys.readouterr().err


def test_unset_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_figures_on_ideal_array():
    unit = 132.845e-15
    lines = dict(line.split(" = ") for line in bench.figures(SplitArray.from_capacitances(unit, unit)))
    assert float(lines["systematic_dnl_lsb"]) < 1e-6
    assert 0.16 < float(lines["dnl_lsb"]) < 0.22
    assert 6 * 0.8 < float(lines["dnl_older_models_lsb"]) / float(lines["dnl_lsb"]) < 6 * 1.2
    assert lines["missing_codes"] == "0"
