"""Spread of the macro's power-down levels after 2 us, between copies started from different states."""

import re
import sys
from pathlib import Path

import numpy as np

from squall_tank import bench, measure

DECK = Path("benches/pd_levels.sp")
HOLD = 2e-6
CASES = ("xop", "xlow", "xhigh")
# each forced copy and the level that its .ic lines set, against which the start is checked
FORCED = {"xlow": "ground", "xhigh": "supply"}
START_TOLERANCE = 0.01
MACRO = "xmacro."


def forced_nodes(deck_text):
    """Nodes that the deck's .ic lines force in each copy, as {copy: [node, ...]}."""
    lines = []
    for raw in deck_text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    forced = {}
    for line in lines:
        if line.lower().startswith(".ic"):
            for case, node in re.findall(r"v\((\w+)\.([^)\s]+)\)\s*=", line):
                forced.setdefault(case, []).append(node)
    if set(forced) != set(FORCED) or len({tuple(sorted(nodes)) for nodes in forced.values()}) != 1:
        raise measure.MeasureError(f"the deck must force the same nodes in {' and '.join(FORCED)}, not {forced}")
    return forced


def copies(names, data):
    """Time, supply and every macro node of each copy, as (time, vdd, {copy: {node: waveform}})."""
    if not names or names[0] != "time" or "v(vdd)" not in names:
        raise measure.MeasureError("the raw file has no time or no v(vdd)")
    nodes = {case: {} for case in CASES}
    for index, name in enumerate(names):
        match = re.fullmatch(r"v\((\w+)\.(.+)\)", name)
        if match and "#" not in name and match.group(1) in nodes and match.group(2).startswith(MACRO):
            nodes[match.group(1)][match.group(2)] = data[:, index]
    listed = {case: set(values) for case, values in nodes.items()}
    if not listed["xop"] or any(names_ != listed["xop"] for names_ in listed.values()):
        raise measure.MeasureError("the three copies do not hold the same macro nodes")
    return data[:, 0], data[:, names.index("v(vdd)")], nodes


def spread_figures(names, data, forced):
    """Largest spread between the copies at the end of the hold, in mV, the node that has it, and the
    spread of each forced node."""
    time, vdd, nodes = copies(names, data)
    if time[-1] < HOLD * (1 - 1e-6):
        raise measure.MeasureError(f"the run ends at {time[-1]:.4g} s, before the {HOLD:.4g} s hold")
    for case, level in FORCED.items():
        target = 0.0 if level == "ground" else vdd[0]
        for node in forced[case]:
            if node not in nodes[case]:
                raise measure.MeasureError(f"{case} has no node {node} to force")
            if abs(nodes[case][node][0] - target) > START_TOLERANCE:
                raise measure.MeasureError(f"{case}.{node} starts at {nodes[case][node][0]:.4g} V, not at the {level}")
    spreads = {}
    for node in nodes["xop"]:
        final = [nodes[case][node][-1] for case in CASES]
        spreads[node] = 1e3 * (max(final) - min(final))
    widest = max(spreads, key=spreads.get)
    figures = {"spread_mv": spreads[widest]}
    for node in forced["xlow"]:
        figures[f"{node.rsplit('.', 1)[-1]}_spread_mv"] = spreads[node]
    return figures, widest


def body():
    folder = bench.run_folder()
    try:
        forced = forced_nodes(DECK.read_text())
    except OSError as error:
        raise measure.MeasureError(f"cannot read {DECK}: {error}") from None
    names, data = measure.read_raw(folder / "pd_levels.raw")
    figures, widest = spread_figures(names, data, forced)
    print(f"post: widest spread on {widest}", file=sys.stderr)
    for name, value in figures.items():
        bench.report(name, value)


if __name__ == "__main__":
    bench.main(body)
