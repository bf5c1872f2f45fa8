import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"


def copy_tree(destination):
    for part in ("tb", "rtl", "model", "scripts"):
        shutil.copytree(ROOT / part, destination / part, ignore=shutil.ignore_patterns("__pycache__"))
    return destination


def plant(tree, fault):
    subprocess.run(["patch", "-p1", "-i", str(FAULTS / f"{fault}.patch")], cwd=tree, check=True, capture_output=True)


def run(tree, bench, path=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(tree / "run"))
    if path is not None:
        environment["PATH"] = path
    return subprocess.run(
        ["bash", "scripts/logic_sim.sh", bench], cwd=tree, env=environment, capture_output=True, text=True
    )


def figure(output, name):
    values = re.findall(rf"^{name} = (\d+)$", output, re.M)
    assert len(values) == 1, output
    return int(values[0])


def test_bench_passes_on_the_logic(tmp_path):
    result = run(copy_tree(tmp_path), "bench")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "failures") == 0
    assert figure(result.stdout, "conversions") == 130
    assert figure(result.stdout, "abandoned") == 12
    assert figure(result.stdout, "wake_ups") == 16


def test_bench_gives_the_wake_up_at_both_rates(tmp_path):
    result = run(copy_tree(tmp_path), "bench")
    samples = re.findall(r"^wake-up \d+ at (\d+) MHz: first sample on rising edge (\d+) after the release", result.stdout, re.M)
    valids = re.findall(r"^wake-up \d+ at (\d+) MHz: first valid on rising edge (\d+) after the release", result.stdout, re.M)
    assert {rate for rate, _ in samples} == {"14", "28"}
    assert {edge for _, edge in samples} == {"48"}
    assert {edge for _, edge in valids} == {"59"}


def test_bench_catches_the_result_fault(tmp_path):
    tree = copy_tree(tmp_path)
    plant(tree, "logic_result_before_decision")
    result = run(tree, "bench")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "failures") > 0
    assert "expected 1020" in result.stdout


def test_bench_catches_the_skipped_wake_count(tmp_path):
    tree = copy_tree(tmp_path)
    plant(tree, "logic_skip_wake_count")
    result = run(tree, "bench")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "failures") > 0
    assert "first sample on rising edge 6 after the release, expected 48" in result.stdout


def test_bench_catches_a_reset_without_the_count(tmp_path):
    tree = copy_tree(tmp_path)
    source = tree / "rtl" / "sar_logic.sv"
    text = source.read_text()
    for old, new in (("assign sleep = pd | ~rst_n;", "assign sleep = pd;"),
                     ("assign sequence_rst_n = ~waking;", "assign sequence_rst_n = rst_n & ~waking;")):
        assert old in text
        text = text.replace(old, new)
    source.write_text(text)
    result = run(tree, "bench")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "failures") > 0
    assert re.search(r"first sample on rising edge [1-5] after the release, expected 48", result.stdout)


def test_reset_passes_on_the_logic(tmp_path):
    result = run(copy_tree(tmp_path), "reset")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "unknown_outputs") == 0


def test_reset_counts_a_register_without_reset(tmp_path):
    tree = copy_tree(tmp_path)
    source = tree / "rtl" / "sar_logic.sv"
    text = source.read_text()
    assert "            data  <= '0;\n" in text
    source.write_text(text.replace("            data  <= '0;\n", ""))
    result = run(tree, "reset")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "unknown_outputs") > 0


@pytest.mark.parametrize("bench", ["bench", "reset"])
def test_compile_error_fails(tmp_path, bench):
    tree = copy_tree(tmp_path)
    source = tree / "rtl" / "sar_logic.sv"
    source.write_text(source.read_text().replace("endmodule", ""))
    result = run(tree, bench)
    assert result.returncode != 0
    assert "compile failed" in result.stderr


@pytest.mark.parametrize("bench", ["bench", "reset"])
def test_missing_iverilog_fails(tmp_path, bench):
    tree = copy_tree(tmp_path)
    tools = tmp_path / "bin"
    tools.mkdir()
    for tool in ("python3", "vvp", "grep", "cat", "mkdir", "bash"):
        os.symlink(shutil.which(tool), tools / tool)
    result = run(tree, bench, path=str(tools))
    assert result.returncode != 0
    assert "iverilog not found" in result.stderr


def test_missing_testbench_fails(tmp_path):
    tree = copy_tree(tmp_path)
    (tree / "tb" / "sar_logic_bench.sv").unlink()
    assert run(tree, "bench").returncode != 0


def test_unknown_bench_fails(tmp_path):
    assert run(copy_tree(tmp_path), "flow").returncode != 0
