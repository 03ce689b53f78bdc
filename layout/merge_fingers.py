"""Merges the parallel fingers and capacitors of an extracted netlist.

Magic gives every finger of a multi-finger MOS a device of its own. Fingers with the same gate, bulk,
model, length and pair of source and drain nets become one device with the summed width, finger count
and junctions, and parasitic capacitors between the same two nets become one. A coupling capacitor under
COUPLING_MIN goes to ground at both of its nets, as parasitic extractors do with a coupling threshold: Magic
couples almost every pair of the core's 145 nets, mostly by hundredths of a femtofarad, and that dense
matrix doubled the simulator's time a nanosecond against the schematic. Each net keeps its whole
capacitance. Everything else, the port order and the net names are kept.
"""

import argparse
import re
import sys
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
AREAS = ("ad", "as")
LENGTHS = ("pd", "ps")
COUPLING_MIN = 0.5e-15  # couplings of 0.5 fF and more stay; about 700 of Magic's 2,600 in vco_core
GROUND = "vss"


def number(text):
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def joined(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def scaled(value, unit):
    return f"{value / SCALE[unit]:.6g}{unit}"


class Finger:
    def __init__(self, words):
        self.name = words[0]
        self.d, self.g, self.s, self.b, self.model = words[1:6]
        self.params = dict(word.split("=", 1) for word in words[6:])
        self.l = number(self.params["l"])

    def key(self):
        fixed = tuple(sorted((k, v) for k, v in self.params.items()
                             if k not in ("w", "ng", *AREAS, *LENGTHS)))
        return self.model, self.g, self.b, frozenset((self.d, self.s)), fixed


def swapped(params):
    params = dict(params)
    for drain, source in (("ad", "as"), ("pd", "ps")):
        params[drain], params[source] = params.get(source, "0"), params.get(drain, "0")
    return params


def merge_mos(fingers):
    first = fingers[0]
    if sum(f.d == first.s for f in fingers) > sum(f.d == first.d for f in fingers):
        # name the drain as most fingers do
        first.d, first.s = first.s, first.d
        for finger in fingers:
            finger.d, finger.s, finger.params = finger.s, finger.d, swapped(finger.params)
    width = sum(number(f.params["w"]) for f in fingers)
    count = sum(int(number(f.params.get("ng", "1"))) for f in fingers)
    sums = {}
    for kind, (drain, source) in ((AREAS, ("ad", "as")), (LENGTHS, ("pd", "ps"))):
        at = {first.d: 0.0, first.s: 0.0}
        for finger in fingers:
            at[finger.d] += number(finger.params.get(drain, "0"))
            at[finger.s] += number(finger.params.get(source, "0"))
        if first.d == first.s:
            # both sides on one net: split the total evenly
            total = sum(number(f.params.get(drain, "0")) + number(f.params.get(source, "0")) for f in fingers)
            sums[drain] = sums[source] = total / 2
        else:
            sums[drain], sums[source] = at[first.d], at[first.s]
    params = dict(first.params)
    params["w"] = scaled(width, "u")
    params["ng"] = str(count)
    for key in AREAS:
        params[key] = scaled(sums[key], "p")
    for key in LENGTHS:
        params[key] = scaled(sums[key], "u")
    order = ["ad", "pd", "as", "ps", "w", "l", "ng"]
    words = [f"{k}={params[k]}" for k in order] + [f"{k}={v}" for k, v in params.items() if k not in order]
    return " ".join([first.name, first.d, first.g, first.s, first.b, first.model, *words])


def lumped(capacitors):
    """Capacitors by net pair, with couplings under COUPLING_MIN moved to ground at both ends."""
    kept = {}
    to_ground = {}
    for (a, b), (name, value) in capacitors.items():
        if GROUND in (a, b) or value >= COUPLING_MIN:
            kept[(a, b)] = (name, value)
        else:
            for net in (a, b):
                to_ground[net] = to_ground.get(net, 0.0) + value
    for net, value in sorted(to_ground.items()):
        pair = tuple(sorted((net, GROUND)))
        name, total = kept.get(pair, (f"Clumped_{net}", 0.0))
        kept[pair] = (name, total + value)
    return kept


def merge(text):
    """The merged netlist, and the device and capacitor counts before and after."""
    lines = joined(text)
    groups = {}
    capacitors = {}
    out = []
    counts = {"mos": [0, 0], "capacitors": [0, 0]}
    inside = False
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            inside = True
        elif head == ".ends":
            for fingers in groups.values():
                out.append(merge_mos(fingers))
            kept = lumped(capacitors)
            for (a, b), (name, value) in kept.items():
                out.append(f"{name} {a} {b} {value:.6g}")
            counts["mos"][1] = len(groups)
            counts["capacitors"][1] = len(kept)
            groups, capacitors, inside = {}, {}, False
        elif inside and head.startswith("x") and len(words) > 5 and words[5] in MOS:
            finger = Finger(words)
            groups.setdefault(finger.key(), []).append(finger)
            counts["mos"][0] += 1
            continue
        elif inside and head.startswith("c") and len(words) == 4:
            a, b = sorted(words[1:3])
            value = number(words[3])
            name, total = capacitors.get((a, b), (words[0], 0.0))
            capacitors[(a, b)] = (name, total + value)
            counts["capacitors"][0] += 1
            continue
        out.append(line)
    if inside:
        raise ValueError("the netlist ends inside a subcircuit")
    if not counts["mos"][0]:
        raise ValueError("no MOS device in the netlist")
    if out and out[0].startswith("*"):
        out[0] += ", parallel fingers and capacitors merged"
    return "\n".join(out) + "\n", counts


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", type=Path)
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args()
    text, counts = merge(arguments.extracted.read_text())
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    for kind, (before, after) in counts.items():
        print(f"{kind}: {before} -> {after}", file=sys.stderr)


if __name__ == "__main__":
    main()
