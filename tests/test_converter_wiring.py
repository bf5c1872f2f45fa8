import pytest

import converter_wiring

CONVERTER = """* sar10, extracted
.subckt sar10 vinp vinn p_pg9 p_ng9 pd sample_top vdd vss
X0 xp vss mim
Cw0 xp vss 20f
Cw1 xn vss 12.5f
Cw2 xp p_pg9_a 0.03f
Cw3 xn p_ng9_a 4e-17
Cw4 xp xn 1f
Cw5 xdac_p_lsb4 xp 2e-18
Cw6 pd xn 0.2f
Cw7 st xp 1.1f
+
Cw8 p_pg9_a xn 0.01f
.ends
"""

SCHEMATIC = """.subckt sar10 vinp vinn p_pg9 p_ng9 pd sample_top vdd vss
xdac_p xp yp vss half
xdac_n xn yn vss half
.ends
"""

BLOCK = """* half
.subckt half top top_lsb vss
Cw0 top vss 4f
Cw1 top top_lsb 1e-15
.ends
"""


def run(tmp_path, capsys, converter=CONVERTER, block=BLOCK, extra=()):
    (tmp_path / "c.spice").write_text(converter)
    (tmp_path / "s.spice").write_text(SCHEMATIC)
    (tmp_path / "b.spice").write_text(block)
    (tmp_path / "c.lef").write_text("MACRO sar10\n  SIZE 300.5 BY 200 ;\nEND sar10\n")
    converter_wiring.main([str(tmp_path / "c.spice"), str(tmp_path / "s.spice"),
                           "--block", f"half={tmp_path / 'b.spice'}", "--lef", str(tmp_path / "c.lef"), *extra])
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, text = line.partition(" = ")
        figures[name] = text
    return figures


def test_known_answer(tmp_path, capsys):
    figures = run(tmp_path, capsys, extra=["--nets", "xp,pd"])
    # xp: 20 + 0.03 + 1 + 0.002 + 1.1 = 22.132 fF in all, less the block's 5 fF on top
    assert float(figures["x_total_p_ff"]) == pytest.approx(22.13, abs=0.01)
    assert float(figures["strap_p_ff"]) == pytest.approx(17.13, abs=0.01)
    # xn: 12.5 + 0.04 + 1 + 0.2 + 0.01 = 13.75 fF, less 5 fF
    assert float(figures["strap_n_ff"]) == pytest.approx(8.75, abs=0.01)
    assert float(figures["strap_mismatch_ff"]) == pytest.approx(8.38, abs=0.01)
    assert float(figures["wire_pd_ff"]) == pytest.approx(0.2, abs=0.001)
    assert float(figures["area_um2"]) == pytest.approx(60100, abs=1)


def test_largest_gate_line_in_both_orders(tmp_path, capsys):
    figures = run(tmp_path, capsys)
    assert figures["gate_to_x_net"] == "p_ng9_a"
    assert float(figures["gate_to_x_ff"]) == pytest.approx(0.04, abs=1e-4)
    swapped = CONVERTER.replace("Cw2 xp p_pg9_a 0.03f", "Cw2 xp p_pg9_a 0.05f")
    figures = run(tmp_path, capsys, converter=swapped)
    assert figures["gate_to_x_net"] == "p_pg9_a"
    assert float(figures["gate_to_x_ff"]) == pytest.approx(0.05, abs=1e-4)
    # the x switches' gates and the static lines stay out of the gate figure
    assert figures["own_gate_to_x_net"] == "st"
    assert figures["static_to_x_net"] == "pd"


def test_missing_and_garbled_inputs_fail(tmp_path, capsys):
    with pytest.raises(SystemExit):
        run(tmp_path, capsys, converter=CONVERTER.replace("xn", "xq"))
    with pytest.raises(ValueError):
        run(tmp_path, capsys, converter=CONVERTER.replace("0.03f", "0.0x3f"))
    with pytest.raises(ValueError):
        run(tmp_path, capsys, block="Cw0 top vss 4f\n")
    with pytest.raises(FileNotFoundError):
        converter_wiring.main([str(tmp_path / "absent.spice"), str(tmp_path / "s.spice")])


def test_value_suffixes():
    assert converter_wiring.value("53.4207f") == pytest.approx(53.4207e-15)
    assert converter_wiring.value("0.10681p") == pytest.approx(0.10681e-12)
    assert converter_wiring.value("2.13381e-14") == pytest.approx(21.3381e-15)
    assert converter_wiring.value("0") == 0.0
