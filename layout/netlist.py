"""Reads the block netlists and flattens a subcircuit into kit devices."""

import re
from dataclasses import dataclass, field
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

KIT_DEVICES = {
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "cap_cmim": ("top", "bottom"),
    "rppd": ("a", "b", "bulk"),
}


def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


@dataclass
class Instance:
    name: str
    nodes: list
    ref: str
    params: dict


@dataclass
class Subckt:
    name: str
    ports: list
    instances: list = field(default_factory=list)


@dataclass
class Device:
    path: str
    model: str
    nets: dict
    params: dict

    @property
    def block(self):
        return self.path.split(".")[0]

    @property
    def leaf(self):
        return self.path.split(".")[-1]


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[;$]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_circuits(folder):
    circuits = {}
    for path in sorted(Path(folder).glob("*.spice")):
        current = None
        for line in logical_lines(path.read_text()):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = Subckt(words[1].lower(), [w.lower() for w in words[2:] if "=" not in w])
                circuits[current.name] = current
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword.startswith("x"):
                plain = [w.lower() for w in words[1:] if "=" not in w]
                params = {}
                for word in words[1:]:
                    if "=" in word:
                        key, text = word.split("=", 1)
                        params[key.lower()] = text
                current.instances.append(Instance(words[0].lower(), plain[:-1], plain[-1], params))
    return circuits


def flatten(circuits, top):
    """Kit devices of subcircuit top, with hierarchical paths and net names."""
    devices = []

    def walk(subckt, prefix, mapping):
        for inst in subckt.instances:
            nets = [mapping.get(node) or f"{prefix}{node}" for node in inst.nodes]
            path = f"{prefix}{inst.name}"
            if inst.ref in KIT_DEVICES:
                terminals = KIT_DEVICES[inst.ref]
                if len(nets) != len(terminals):
                    raise ValueError(f"{path}: {len(nets)} nodes for {inst.ref}")
                params = {key: text for key, text in inst.params.items()}
                devices.append(Device(path, inst.ref, dict(zip(terminals, nets)), params))
            elif inst.ref in circuits:
                child = circuits[inst.ref]
                if len(nets) != len(child.ports):
                    raise ValueError(f"{path}: {len(nets)} nodes for {len(child.ports)} ports of {inst.ref}")
                walk(child, f"{path}.", dict(zip(child.ports, nets)))
            else:
                raise ValueError(f"{path}: unknown subcircuit {inst.ref}")

    root = circuits[top]
    walk(root, "", {port: port for port in root.ports})
    return root.ports, devices
