"""Codes of the eight DC inputs on the transistors against the model's, at one corner."""

import os
import re
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np

from model import bench, capacitors, spice
from model.comparator import Comparator
from model.converter import Parameters, convert

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from sar_codes import WaveformError, read_codes, read_table  # noqa: E402

DC_DECK = ROOT / "benches" / "dc_codes.sp"
DC_TABLE = "dc_codes.txt"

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


def dc_deck(header, netlist, kit_cells):
    title, *body = inline(DC_DECK)
    text = "\n".join(body).replace("$ROOT", str(ROOT))
    return f"{title}\n.include {header}\n.include {netlist}\n.include {kit_cells}\n{text}\n"


def centres(codes, lsb):
    """Differential inputs in V at the ideal centres of the codes."""
    return (np.asarray(codes, dtype=float) + 0.5 - capacitors.CODES // 2) * lsb


def dc_parameters(array, offset, vrefp, vrefn):
    """The model's blocks for DC codes without noise or tracking: weights and the systematic offset.

    The noise, kT/C and tracking parts are left empty, because the DC comparison switches them
    off and so needs neither the comparator noise nor the sampling testbench.
    """
    return Parameters(
        array=array,
        cap_corner=capacitors.cap_corner(array),
        attenuation=array.sampled / array.x_total,
        comparator=Comparator(noise=None, offset=offset),
        ktc_noise=None,
        tracking=None,
        common_mode=(vrefp + vrefn) / 2,
        lsb=2 * (vrefp - vrefn) / capacitors.CODES,
    )


def model_codes(parameters, differential):
    """Codes of the model at the corner for DC inputs in V.

    The weights are the nominal ones of the extracted core and the comparator keeps the
    corner's systematic offset, while mismatch, the random offset, noise and tracking are left
    out, because the transistor testbench runs without them.
    """
    return convert(parameters, differential, seed=1, mismatch=False, offset_draw=False, noise=False, tracking=False)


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
        vrefp, vrefn = float(os.environ["SIGNOFF_VREFP"]), float(os.environ["SIGNOFF_VREFN"])
        text = dc_deck(header, netlist, spice.kit_cells())

        # the converter on transistors, then the model's block decks
        (folder / DC_TABLE).unlink(missing_ok=True)
        spice.run(folder, "dc_codes", text)
        charges = bench.simulate_weights(folder, header, netlist)
        offset = bench.simulate_offset(folder, header, netlist)

        _, transistor = read_codes(read_table(folder / DC_TABLE), vdd)
        if len(transistor) < len(INPUT_CODES):
            raise AgreementError(f"{len(transistor)} conversions, {len(INPUT_CODES)} expected")
        transistor = transistor[: len(INPUT_CODES)]
        parameters = dc_parameters(capacitors.SplitArray.from_charges(charges), offset, vrefp, vrefn)
        model = model_codes(parameters, centres(INPUT_CODES, parameters.lsb))
        difference = differences(transistor, model)
    except KeyError as error:
        print(f"model.agreement: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except (AgreementError, bench.BenchError, spice.SimulationError, WaveformError, OSError, ValueError) as error:
        print(f"model.agreement: {error}", file=sys.stderr)
        return 1

    for code, measured, predicted in zip(INPUT_CODES, transistor, model):
        print(f"transistor_{code} = {measured}")
        print(f"model_{code} = {predicted}")
    print(f"max_difference_lsb = {np.abs(difference).max()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
