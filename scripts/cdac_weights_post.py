"""Bit weights, parasitics and systematic DNL of one cdac from the charges of benches/cdac_weights.sp."""

import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from model.capacitors import ChargeError, SplitArray, read_charges, signed_worst, systematic, weight_errors

BIT_NAMES = ["b9", "b8", "b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0"]


def report(array):
    dnl_values, steps = systematic(array)
    bits, termination = weight_errors(array)
    lines = [f"dnl_lsb = {np.abs(dnl_values).max():.4f}"]
    lines.append(f"step32_lsb = {signed_worst(steps):.4f}")
    for name, error in zip(BIT_NAMES, bits):
        lines.append(f"weight_error_{name}_lsb = {error:.4f}")
    lines.append(f"weight_error_bt_lsb = {termination:.4f}")
    lines.append(f"unit_ff = {array.unit * 1e15:.3f}")
    lines.append(f"bridge_ff = {array.bridge * 1e15:.3f}")
    lines.append(f"cxy_ff = {array.cxy * 1e15:.3f}")
    lines.append(f"cpy_ff = {array.cpy * 1e15:.3f}")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / (argv[0] if argv else "cdac_weights.txt")
    try:
        array = SplitArray.from_charges(read_charges(path))
    except ChargeError as error:
        print(f"cdac_weights_post: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(array)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
