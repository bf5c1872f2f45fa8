"""ngspice runs of the model bench: decks built from the project's benches, and their figures."""

import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# ngspice carries on after a d_cosim library fails to load, with the logic's outputs frozen at
# their initial state, so these lines count as errors too
ERROR_LINE = re.compile(r"\s*error|.*cannot open shared library|.*failed to load simulation binary", re.I)


class SimulationError(Exception):
    pass


def kit_cells():
    """The sky130_fd_sc_hd SPICE netlist, which signoff supplies to decks but not to commands."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise SimulationError(f"no kit cell netlist at {path}")
    return path


def bench_deck(name, header, netlist):
    """A bench deck with the run's header and netlist, the kit cells and absolute includes.

    The deck's own include of the kit cells is replaced, and spice/sar10.spice is included by
    its absolute path, because a command runs its decks in $SIGNOFF_DIR.
    """
    source = BENCHES / f"{name}.sp"
    title, body = source.read_text().split("\n", 1)
    cells = kit_cells()
    lines = []
    for line in body.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include":
            target = fields[1]
            if target.endswith("sky130_fd_sc_hd.spice"):
                continue
            if not target.startswith("/"):
                target = str(ROOT / target)
                if not Path(target).is_file():
                    raise SimulationError(f"{source} includes {fields[1]}, which is not in the project")
            line = f".include {target}"
        lines.append(line)
    return "\n".join([title, f".include {header}", f".include {netlist}", f".include {cells}"] + lines) + "\n"


def run(folder, name, text):
    """Write name.sp into folder, run it in batch mode there and return its log."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} on {name}.sp, see {log}")
    text = log.read_text()
    errors = [line for line in text.splitlines() if ERROR_LINE.match(line)]
    if errors:
        raise SimulationError(f"ngspice: {errors[0].strip()}, see {log}")
    return text


def read_figures(text, names, source="log"):
    """The values printed as 'name = number' for every one of names.

    A name printed twice with different values, a value that is not a finite number or a
    name not printed at all fails.
    """
    values = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text_value = match.groups()
        try:
            value = float(text_value)
        except ValueError:
            raise SimulationError(f"{source}: cannot read '{line.strip()}'") from None
        if not math.isfinite(value):
            raise SimulationError(f"{source}: {name} is {text_value}")
        if name in values and values[name] != value:
            raise SimulationError(f"{source}: {name} is printed twice, as {values[name]} and {value}")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"{source}: no value for {', '.join(missing)}")
    return values
