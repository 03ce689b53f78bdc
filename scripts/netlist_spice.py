#!/usr/bin/env python3
"""Write a Yosys JSON gate netlist as a SPICE subcircuit of kit standard cells."""

import argparse
import json
import re
import sys


def cell_pins(spice_path):
    pins = {}
    with open(spice_path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) > 2 and fields[0].lower() == ".subckt":
                pins[fields[1]] = fields[2:]
    return pins


def net_names(module):
    names = {}
    # prefer port and user names over generated ones
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, str) or bit in names:
                continue
            label = name if len(net["bits"]) == 1 else f"{name}[{index}]"
            label = re.sub(r"[^A-Za-z0-9_]", "_", label.strip("\\")).strip("_")
            # SPICE takes a bare number for a node, so keep generated names apart from them
            names[bit] = label if label and not label[0].isdigit() else f"n{label or bit}"
    return names


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys write_json output")
    parser.add_argument("cells", help="kit standard-cell SPICE")
    parser.add_argument("output")
    parser.add_argument("--top", required=True)
    parser.add_argument("--name", required=True, help="name of the written subcircuit")
    parser.add_argument("--rename", action="append", default=[], help="PORT=PIN, to rename a port")
    args = parser.parse_args()

    with open(args.netlist) as handle:
        module = json.load(handle)["modules"][args.top]
    pins = cell_pins(args.cells)
    names = net_names(module)
    renames = dict(item.split("=", 1) for item in args.rename)
    for name, port in module["ports"].items():
        if len(port["bits"]) != 1:
            sys.exit(f"port {name} is a bus; only single-bit ports are written")
        names[port["bits"][0]] = renames.get(name, name)

    lines = [f"* {args.name}, written from the {args.top} gate netlist",
             f".subckt {args.name} " + " ".join(renames.get(name, name) for name in module["ports"]) + " vdd vss"]
    for instance, cell in module["cells"].items():
        if cell["type"] not in pins:
            sys.exit(f"cell {cell['type']} is not in {args.cells}")
        nodes = []
        for pin in pins[cell["type"]]:
            if pin == "VDD":
                nodes.append("vdd")
            elif pin == "VSS":
                nodes.append("vss")
            else:
                bits = cell["connections"].get(pin)
                if not bits:
                    sys.exit(f"{instance}: pin {pin} of {cell['type']} is unconnected")
                if isinstance(bits[0], str):
                    sys.exit(f"{instance}: pin {pin} is tied to constant {bits[0]}; map constants to tie cells")
                nodes.append(names[bits[0]])
        label = re.sub(r"[^A-Za-z0-9_]", "_", instance.strip("\\"))
        lines.append(f"X{label} " + " ".join(nodes) + f" {cell['type']}")
    lines.append(f".ends {args.name}")
    with open(args.output, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
