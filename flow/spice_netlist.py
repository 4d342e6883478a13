#!/usr/bin/env python3
"""Gate-level SPICE netlist of a Yosys JSON netlist, on the kit's standard cells."""

import argparse
import json
import re
import sys
from pathlib import Path


def cell_ports(library):
    """Pin order of each .subckt in the kit's SPICE library."""
    ports = {}
    for line in Path(library).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    return ports


def net_names(module):
    """A readable SPICE name for every bit number, from the module's own net names."""
    names = {}
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                label = name.lstrip("\\$").replace("$", "_")
                label = re.sub(r"[^\w]", "_", label)
                names[bit] = label if len(bits) == 1 else f"{label}_{index}"
    return names


def netlist(design, top, library, power, ground):
    module = design["modules"][top]
    ports = cell_ports(library)
    names = net_names(module)
    constants = {"0": ground, "1": power}

    def node(bit):
        return constants[bit] if isinstance(bit, str) else names[bit]

    order = []
    for name, port in module["ports"].items():
        order += [node(bit) for bit in port["bits"]]
    lines = [f"* {top}: gate-level netlist written by flow/spice_netlist.py from the Yosys netlist",
             f".subckt {top} {' '.join(order + [power, ground])}"]
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in ports:
            raise SystemExit(f"cell {name} is a {kind}, which the kit's SPICE library does not hold")
        nodes = []
        for pin in ports[kind]:
            if pin == "VDD":
                nodes.append(power)
            elif pin == "VSS":
                nodes.append(ground)
            elif pin in cell["connections"]:
                nodes.append(node(cell["connections"][pin][0]))
            else:
                raise SystemExit(f"cell {name} ({kind}) leaves pin {pin} unconnected")
        # name each instance after the net that it drives (the kit lists the output pin first), so
        # a bench can reach a flop's state by its register name
        output = nodes[0] if nodes[0] not in (power, ground) else str(index)
        lines.append(f"x{output} {' '.join(nodes)} {kind}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json")
    parser.add_argument("library", help="the kit's standard-cell SPICE file")
    parser.add_argument("output")
    parser.add_argument("--top", required=True)
    parser.add_argument("--power", default="VDD")
    parser.add_argument("--ground", default="VSS")
    args = parser.parse_args(argv)
    design = json.loads(Path(args.json).read_text())
    if args.top not in design.get("modules", {}):
        raise SystemExit(f"{args.json} has no module {args.top}")
    text = netlist(design, args.top, args.library, args.power, args.ground)
    Path(args.output).write_text(text)
    print(f"wrote {args.output}: {text.count(chr(10)) - 3} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
