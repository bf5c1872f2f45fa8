"""Capacitor figures of the converter model at one corner, from the cdac's simulated bit weights."""

import os
import re
import subprocess
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

from model import capacitors

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "cdac_weights.sp"
DRAWS = 3000
SEED = 1


class BenchError(Exception):
    pass


def bridge_size(netlist):
    """w and l of the one MIM between top and top_lsb in the cdac netlist."""
    sizes = []
    for line in netlist.splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[1:4] == ["top", "top_lsb", "sky130_fd_pr__cap_mim_m3_1"]:
            values = dict(field.split("=", 1) for field in fields[4:] if "=" in field)
            sizes.append((values.get("w"), values.get("l")))
    if len(sizes) != 1 or None in sizes[0]:
        raise BenchError(f"expected one bridge MIM from top to top_lsb with w and l, found {sizes}")
    return sizes[0]


def write_deck(folder, header, netlist):
    title, body = DECK.read_text().split("\n", 1)
    width, length = bridge_size(Path(netlist).read_text())
    body, count = re.subn(
        r"^\.param bridge_w=\S+ bridge_l=\S+$", f".param bridge_w={width} bridge_l={length}", body, flags=re.M
    )
    if count != 1:
        raise BenchError(f"{DECK} has no bridge size line")
    path = folder / "cdac_weights.sp"
    path.write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    return path


def simulate(folder, deck):
    charges = folder / "cdac_weights.txt"
    charges.unlink(missing_ok=True)
    log = folder / "cdac_weights.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {log}")
    errors = [line for line in log.read_text().splitlines() if re.match(r"\s*error", line, re.I)]
    if errors:
        raise BenchError(f"ngspice: {errors[0].strip()}, see {log}")
    return capacitors.read_charges(charges)


def figures(array):
    corner = capacitors.cap_corner(array)
    unit_mim = capacitors.mim_capacitance(capacitors.UNIT_UM, capacitors.UNIT_UM, corner)
    dnl_values, steps = capacitors.systematic(array)
    runs = {}
    for name, coefficient in (("combined", capacitors.MISMATCH_UM), ("older", capacitors.OLDER_MISMATCH_UM)):
        runs[name] = capacitors.monte_carlo(
            array,
            unit_mim,
            capacitors.unit_sigma(coefficient, corner),
            capacitors.bridge_sigma(coefficient, array, corner),
            draws=DRAWS,
            seed=SEED,
        )
    result = runs["combined"]
    return [
        f"dnl_lsb = {result.dnl_3sigma:.4f}",
        f"missing_codes = {result.missing_codes}",
        f"dnl_worst_code_lsb = {result.worst_code:.4f}",
        f"step32_lsb = {capacitors.signed_worst(steps):.4f}",
        f"step32_drift_lsb = {capacitors.corner_drift(array, corner):.4f}",
        f"step32_3sigma_lsb = {result.step_3sigma:.4f}",
        f"systematic_dnl_lsb = {abs(dnl_values).max():.4f}",
        f"dnl_older_models_lsb = {runs['older'].dnl_3sigma:.4f}",
        f"missing_codes_older_models = {runs['older'].missing_codes}",
        f"unit_sigma_percent = {100 * capacitors.unit_sigma(capacitors.MISMATCH_UM, corner):.4f}",
        f"cpy_ff = {array.cpy * 1e15:.3f}",
        f"cxy_ff = {array.cxy * 1e15:.3f}",
        f"unit_parasitic_ff = {(array.unit - unit_mim) * 1e15:.3f}",
        f"draws = {DRAWS}",
    ]


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        deck = write_deck(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        array = capacitors.SplitArray.from_charges(simulate(folder, deck))
        lines = figures(array)
    except KeyError as error:
        print(f"model.bench: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except (BenchError, capacitors.ChargeError, OSError) as error:
        print(f"model.bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
