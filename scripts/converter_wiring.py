import argparse
import re
import sys

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*$")

# lines of the logic that switch during a conversion, by net name in the converter
SWITCHING = re.compile(r"^([pn]_(pg|ng|d)\w+|latch_clk|lclk|comp|latch_[pn]|sample_bottom\w*|sb|sbb_[pn])$")
# the top-plate switches' own gates and the static mode lines, reported apart
OWN_GATES = ("sample_top", "sample_top_b", "st", "stb")
STATIC = ("pd", "fast", "fast_a", "fast_b")


def value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(f"not a capacitance: {text}")
    number = float(match.group(1))
    return number * SUFFIXES.get(match.group(2), 1.0)


def joined_lines(path):
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
    return lines


# ports and capacitors of one extracted subcircuit
def read_extraction(path):
    ports = None
    couplings = {}
    for line in joined_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0][0] in "cC" and len(words) >= 4:
            first, second = words[1], words[2]
            key = tuple(sorted((first, second)))
            couplings[key] = couplings.get(key, 0.0) + value(words[3])
    if ports is None:
        raise ValueError(f"{path}: no subcircuit")
    if not couplings:
        raise ValueError(f"{path}: no capacitors")
    return ports, couplings


def total(couplings, net):
    return sum(c for pair, c in couplings.items() if net in pair and pair[0] != pair[1])


def between(couplings, first, second):
    return couplings.get(tuple(sorted((first, second))), 0.0)


# for every top-level net, the block pins that it joins: (block, pin) pairs
def block_pins(schematic, blocks):
    pins = {}
    for line in joined_lines(schematic):
        words = line.split()
        if words[0][0] not in "xX":
            continue
        block = words[-1]
        if block not in blocks:
            continue
        ports = blocks[block][0]
        nets = words[1:1 + len(ports)]
        if len(nets) != len(ports):
            raise ValueError(f"{words[0]}: {len(nets)} nets for {len(ports)} ports of {block}")
        for port, net in zip(ports, nets):
            pins.setdefault(net, []).append((block, port))
    return pins


# capacitance that the top level adds to a net: all of it in the converter, less what each block
# that the net reaches carries on that pin in the block's own extraction
def top_level(net, converter, pins, blocks):
    own = sum(total(blocks[block][1], port) for block, port in pins.get(net, []))
    return total(converter, net) - own


def lef_area(path):
    with open(path) as handle:
        for line in handle:
            words = line.replace(";", " ").split()
            if len(words) >= 4 and words[0] == "SIZE" and words[2] == "BY":
                return float(words[1]) * float(words[3])
    raise ValueError(f"{path}: no SIZE")


def main(argv=None):
    parser = argparse.ArgumentParser(description="top-level wiring of the extracted converter: x straps, "
                                                 "gate lines to x and the wire loads of the top-level nets")
    parser.add_argument("converter", help="extracted converter netlist")
    parser.add_argument("schematic", help="the converter's schematic, for the blocks that each net reaches")
    parser.add_argument("--block", action="append", default=[], metavar="CELL=NETLIST",
                        help="a block's own extraction, whose wiring on its pins is not the top level's")
    parser.add_argument("--lef", help="the converter's abstract, for its area")
    parser.add_argument("--nets", default="", help="comma-separated nets whose top-level load is printed")
    arguments = parser.parse_args(argv)

    ports, converter = read_extraction(arguments.converter)
    blocks = {}
    for entry in arguments.block:
        name, _, path = entry.partition("=")
        if not path:
            parser.error(f"--block {entry}: give CELL=NETLIST")
        blocks[name] = read_extraction(path)
    pins = block_pins(arguments.schematic, blocks)
    nets = {net for pair in converter for net in pair}
    for net in ("xp", "xn"):
        if net not in nets:
            raise SystemExit(f"{arguments.converter}: no net {net}")

    strap = {side: top_level(f"x{side}", converter, pins, blocks) * 1e15 for side in "pn"}
    print(f"x_total_p_ff = {total(converter, 'xp') * 1e15:.2f}")
    print(f"x_total_n_ff = {total(converter, 'xn') * 1e15:.2f}")
    print(f"strap_p_ff = {strap['p']:.2f}")
    print(f"strap_n_ff = {strap['n']:.2f}")
    print(f"strap_mismatch_ff = {abs(strap['p'] - strap['n']):.2f}")

    def to_x(net):
        return max(between(converter, net, "xp"), between(converter, net, "xn")) * 1e15

    switching = sorted((to_x(net), net) for net in nets if SWITCHING.match(net))
    if not switching:
        raise SystemExit(f"{arguments.converter}: no gate or logic line found")
    worst, worst_net = switching[-1]
    print(f"gate_to_x_ff = {worst:.4f}")
    print(f"gate_to_x_net = {worst_net}")
    for group, names in (("own_gate", OWN_GATES), ("static", STATIC)):
        present = [(to_x(net), net) for net in names if net in nets]
        if present:
            largest, net = max(present)
            print(f"{group}_to_x_ff = {largest:.4f}")
            print(f"{group}_to_x_net = {net}")

    for net in filter(None, arguments.nets.split(",")):
        if net not in nets:
            raise SystemExit(f"{arguments.converter}: no net {net}")
        print(f"wire_{net}_ff = {top_level(net, converter, pins, blocks) * 1e15:.2f}")

    if arguments.lef:
        print(f"area_um2 = {lef_area(arguments.lef):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
