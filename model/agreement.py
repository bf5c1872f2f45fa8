"""Codes of the eight DC inputs on the transistors against the model's, at one corner."""

import os
import re
import subprocess
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np

from model import bench, capacitors

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from sar_codes import WaveformError, read_codes, read_table  # noqa: E402

DC_DECK = ROOT / "benches" / "dc_codes.sp"
DC_TABLE = "dc_codes.txt"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# the order in which benches/dc_inputs.spice applies the code centres
INPUT_CODES = [4, 1020, 161, 862, 302, 701, 509, 514]


class AgreementError(Exception):
    pass


def inline(path, root=ROOT, depth=0):
    """The deck's lines with every project include replaced by the included file."""
    if depth > 8:
        raise AgreementError(f"{path}: includes nest too deep")
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise AgreementError(f"cannot read {path}: {error}") from error
    result = []
    for line in lines:
        match = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.I)
        if match and not match.group(1).startswith(("/", "$")):
            result.extend(inline(root / match.group(1), root, depth + 1))
        else:
            result.append(line)
    return result


def write_dc_deck(folder, header, netlist, pdk_root):
    title, *body = inline(DC_DECK)
    text = "\n".join(body).replace("$ROOT", str(ROOT))
    path = Path(folder) / "dc_codes.sp"
    path.write_text(
        f"{title}\n.include {header}\n.include {netlist}\n.include {Path(pdk_root) / KIT_CELLS}\n{text}\n"
    )
    return path


def run(folder, deck, log_name):
    log = Path(folder) / log_name
    handle = open(log, "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    return process, handle, log


def finish(process, handle, log):
    code = process.wait()
    handle.close()
    if code != 0:
        raise AgreementError(f"ngspice exited with {code}, see {log}")
    errors = [line for line in log.read_text().splitlines() if re.match(r"\s*error", line, re.I)]
    if errors:
        raise AgreementError(f"ngspice: {errors[0].strip()}, see {log}")


def model_codes(array, inputs_lsb):
    """Codes of the nominal converter for inputs in LSB above the bottom of the range.

    Both sides take the same weights, without mismatch, noise or offset. The SAR result is
    the highest code whose threshold lies at or below the input, as long as the
    thresholds rise with the code.
    """
    levels = capacitors.thresholds(capacitors.weights(array)[0])
    if np.any(np.diff(levels) <= 0):
        raise AgreementError("the nominal thresholds do not rise with the code")
    codes = np.searchsorted(levels, np.asarray(inputs_lsb, dtype=float), side="right") - 1
    return np.clip(codes, 0, capacitors.CODES - 1)


def differences(transistor_codes, model_codes_values):
    transistor_codes = np.asarray(transistor_codes)
    model_codes_values = np.asarray(model_codes_values)
    if transistor_codes.shape != model_codes_values.shape or transistor_codes.size == 0:
        raise AgreementError(f"{transistor_codes.size} transistor codes against {model_codes_values.size} model codes")
    return transistor_codes - model_codes_values


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")

        # both simulations at once
        weights_deck = bench.write_deck(folder, header, netlist)
        dc_deck = write_dc_deck(folder, header, netlist, pdk_root)
        (folder / DC_TABLE).unlink(missing_ok=True)
        dc_run = run(folder, dc_deck, "dc_codes.log")
        array = capacitors.SplitArray.from_charges(bench.simulate(folder, weights_deck))
        finish(*dc_run)

        _, transistor = read_codes(read_table(folder / DC_TABLE), vdd)
        if len(transistor) < len(INPUT_CODES):
            raise AgreementError(f"{len(transistor)} conversions, {len(INPUT_CODES)} expected")
        transistor = transistor[: len(INPUT_CODES)]
        model = model_codes(array, np.array(INPUT_CODES) + 0.5)
        difference = differences(transistor, model)
    except KeyError as error:
        print(f"model.agreement: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except (AgreementError, bench.BenchError, capacitors.ChargeError, WaveformError, OSError, ValueError) as error:
        print(f"model.agreement: {error}", file=sys.stderr)
        return 1

    for code, measured, predicted in zip(INPUT_CODES, transistor, model):
        print(f"transistor_{code} = {measured}")
        print(f"model_{code} = {predicted}")
    print(f"max_difference_lsb = {np.abs(difference).max()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
