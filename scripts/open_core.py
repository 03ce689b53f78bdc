#!/usr/bin/env python3
"""Write vco_core as core_open: the same blocks with each loop, the core's tank pins and every supply opened."""

import argparse
import sys
from pathlib import Path

# (block, its node) -> the bench-side name
SPLITS = {
    ("core", "tankp"): "core_tankp",
    ("core", "tankn"): "core_tankn",
    ("core", "vbn"): "vbn_core",
    ("core", "vbp"): "vbp_core",
    ("gate_bias", "vbn"): "vbn_amp",
    ("gate_bias", "vbp"): "vbp_amp",
    ("gate_bias", "tailref"): "tailref_load",
    ("tail_mirror", "tailref"): "tailref_load",
    ("amplitude_loop", "tailref"): "tailref_amp",
    ("core_wires", "vbn"): "vbn_core",
    ("core_wires", "vbp"): "vbp_core",
    ("core_wires", "tailref"): "tailref_load",
}
# blocks that may be left out of vco_core, such as the wire estimates once the core is drawn
OPTIONAL = {"core_wires"}
SPLIT_PORTS = ["core_tankp", "core_tankn", "vbn_amp", "vbn_core", "vbp_amp", "vbp_core", "tailref_amp",
               "tailref_load"]


def read_subckt(path, name):
    """Ports and instance lines of one subcircuit, with continuation lines joined."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    ports, body, inside = None, [], False
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt" and fields[1] == name:
            ports, inside = fields[2:], True
        elif fields[0].lower() == ".ends" and inside:
            inside = False
        elif inside:
            body.append(fields)
    if ports is None:
        raise ValueError(f"{path} has no subcircuit {name}")
    return ports, body


def port_names(path, name):
    return read_subckt(path, name)[0]


def open_core(folder):
    ports, body = read_subckt(folder / "vco_core.spice", "vco_core")
    if "vdd" not in ports:
        raise ValueError("vco_core has no vdd port")
    lines = []
    supplies = []
    used = set()
    for fields in body:
        if not fields[0].upper().startswith("X"):
            raise ValueError(f"vco_core holds a line that is not an instance: {' '.join(fields)}")
        instance, nodes, block = fields[0], fields[1:-1], fields[-1]
        block_ports = port_names(folder / f"{block}.spice", block)
        if len(block_ports) != len(nodes):
            raise ValueError(f"{instance} gives {len(nodes)} nodes to {block}, which has {len(block_ports)} ports")
        renamed = []
        for port, node in zip(block_ports, nodes):
            if (block, port) in SPLITS:
                used.add((block, port))
                node = SPLITS[(block, port)]
            elif node == "vdd":
                node = f"vdd_{instance[1:].lower()}"
                if node not in supplies:
                    supplies.append(node)
            renamed.append(node)
        lines.append(" ".join([instance] + renamed + [block]))
    missing = {split for split in set(SPLITS) - used if split[0] not in OPTIONAL}
    if missing:
        raise ValueError(f"vco_core no longer joins {sorted(missing)}")
    outer = [port for port in ports if port != "vdd" and port != "vss"]
    header = ".subckt core_open " + " ".join(outer + SPLIT_PORTS + supplies + ["vss"])
    return "\n".join(["* vco_core with its loops, the core's tank pins and every supply opened, written by "
                      "scripts/open_core.py from circuits/vco_core.spice", header] + lines + [".ends core_open", ""])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    parser.add_argument("--circuits", default=str(Path(__file__).resolve().parent.parent / "circuits"))
    args = parser.parse_args()
    try:
        text = open_core(Path(args.circuits))
    except ValueError as error:
        print(f"open_core: {error}", file=sys.stderr)
        sys.exit(1)
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)


if __name__ == "__main__":
    main()
