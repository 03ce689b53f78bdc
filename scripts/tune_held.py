#!/usr/bin/env python3
"""Compare the tune bench's code-3 curve and its interpolation with a run of held points."""

import argparse
import csv
from pathlib import Path

import numpy as np

from squall_tank import bench, measure, post_tune

FIRST, HOLD, READ = 60e-9, 25e-9, 5e-9
HELD_VT = np.round(np.arange(0.2, 1.0001, 0.05), 3)


def held_curve(table):
    freqs = []
    for index, vt in enumerate(HELD_VT):
        stop = FIRST + index * HOLD
        start = stop - READ
        freqs.append(bench.settled_point(table["time"], table["tank"], start, stop)[0] / 1e9)
    return np.array(freqs)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("held", type=Path, help="tune_held.txt of benches/blocks/tune_held.sp")
    parser.add_argument("--tune", type=Path, help="tune_curves.csv of a tune run at the same corner")
    args = parser.parse_args()

    held = held_curve(measure.read_table(args.held, ["time", "tank", "vt_pin"]))
    points = np.isin(HELD_VT, post_tune.VT_POINTS)
    between = measure.monotone(HELD_VT[points], held[points])(HELD_VT)
    error = 100.0 * np.max(np.abs(between / held - 1.0))
    print(f"interpolation_error_pct = {error:.4g}")
    if args.tune:
        rows = [row for row in csv.DictReader(args.tune.open()) if int(row["code"]) == 3]
        tune = {round(float(row["vt_v"]), 3): float(row["f_ghz"]) for row in rows}
        errors = [abs(tune[vt] / held[list(HELD_VT).index(vt)] - 1.0) for vt in tune]
        print(f"point_error_pct = {100.0 * max(errors):.4g}")
        curve = measure.monotone(np.array(sorted(tune)), np.array([tune[vt] for vt in sorted(tune)]))(HELD_VT)
        print(f"curve_error_pct = {100.0 * np.max(np.abs(curve / held - 1.0)):.4g}")


if __name__ == "__main__":
    main()
