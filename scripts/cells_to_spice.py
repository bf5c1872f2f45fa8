#!/usr/bin/env python3
"""Write a synthesised netlist (Yosys JSON) as a SPICE subcircuit of kit cells.

A vector port becomes one pin a bit, named by the port and its index (p_pg[5] is
p_pg5), in the module's port order, and the supply pins vdd and vss come last.
"""

import argparse
import json
import re
import sys

SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


def read_subckt_pins(path):
    pins = {}
    text = open(path).read()
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    return pins


def port_pins(module):
    pins = []
    names = {}
    for name, port in module["ports"].items():
        offset = port.get("offset", 0)
        width = len(port["bits"])
        if port.get("upto", 0):
            sys.exit(f"port {name}: ascending ranges are not supported")
        for index, bit in enumerate(port["bits"]):
            pin = name if width == 1 else f"{name}{offset + index}"
            if not isinstance(bit, int):
                sys.exit(f"port {pin} is tied to a constant; map it to a tie cell first")
            if bit in names:
                sys.exit(f"ports {names[bit]} and {pin} share one net; buffer one of them")
            names[bit] = pin
            pins.append(pin)
    return pins, names


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("cells", help="SPICE file of the kit's cells")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", required=True)
    args = parser.parse_args()

    design = json.load(open(args.netlist))
    if args.top not in design["modules"]:
        sys.exit(f"no module {args.top} in {args.netlist}")
    module = design["modules"][args.top]
    kit_pins = read_subckt_pins(args.cells)
    pins, names = port_pins(module)

    def net(bit):
        if not isinstance(bit, int):
            sys.exit(f"constant {bit} left on a cell pin; map it to a tie cell first")
        return names.get(bit, f"n{bit}")

    lines = [f".subckt {args.top} {' '.join(pins)} vdd vss"]
    for number, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in kit_pins:
            sys.exit(f"cell {name} of type {kind} is not in {args.cells}")
        instance = f"x{number}"
        nodes = []
        for pin in kit_pins[kind]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pin in cell["connections"] and cell["connections"][pin]:
                nodes.append(net(cell["connections"][pin][0]))
            elif design["modules"].get(kind, {}).get("ports", {}).get(pin, {}).get("direction") == "output":
                # an unused output, such as the spare side of a tie cell, gets a net of its own
                nodes.append(f"{instance}_{pin.lower()}")
            else:
                sys.exit(f"input {pin} of cell {name} ({kind}) is not connected")
        lines.append(f"{instance} {' '.join(nodes)} {kind}")
    lines.append(f".ends {args.top}")

    with open(args.output, "w") as output:
        output.write("\n".join(lines) + "\n")
    print(f"{args.output}: {len(module['cells'])} cells")


if __name__ == "__main__":
    main()
