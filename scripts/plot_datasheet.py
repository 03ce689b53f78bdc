#!/usr/bin/env python3
"""Datasheet plots from the tables that a signoff run leaves in its run folders."""

import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from squall_tank import measure  # noqa: E402


def tuning_curves(run, out, netlist):
    rows = list(csv.DictReader(open(run / "tune_curves.csv")))
    figure, axes = plt.subplots(figsize=(6, 4))
    for code in sorted({int(row["code"]) for row in rows}):
        points = [row for row in rows if int(row["code"]) == code]
        axes.plot([float(row["vt_v"]) for row in points], [float(row["f_ghz"]) for row in points], "o-",
                  label=f"code {code}")
    axes.axhspan(9.6, 10.4, color="0.9", zorder=0)
    axes.set_xlabel("VT (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Tuning curves, {run.name}, {netlist}")
    axes.legend(fontsize=7, ncol=2)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def wake_envelope(run, out, netlist):
    table = measure.read_table(run / "wake_code3.txt", ["time", "tank", "pd", "ready"])
    time = table["time"]
    pd_fall = measure.crossings(time, table["pd"], 0.5 * table["pd"].max(), "fall")[0]
    centres, amplitude = measure.envelope(time - pd_fall, table["tank"], 0.0)
    figure, axes = plt.subplots(figsize=(6, 3.5))
    axes.plot(1e9 * centres, amplitude, label="tank amplitude (V peak, differential)")
    axes.plot(1e9 * (time - pd_fall), table["ready"] / table["pd"].max(), label="READY (share of VDD)")
    axes.set_xlim(0, 300)
    axes.set_xlabel("time after PD falls (ns)")
    axes.set_title(f"Wake-up at code 3, VT 0.6 V, {run.name}, {netlist}")
    axes.legend(fontsize=8)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def model_curves(curves, spec, out, netlist):
    """The model's tuning curves at each corner against the tune bench's transistor points."""
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.6), sharey=True)
    for axis, corner in zip(axes, ("typical", "slow", "fast")):
        model = list(csv.DictReader(open(curves / f"{corner}_tuning.csv")))
        points = list(csv.DictReader(open(spec / "tune" / corner / "tune_curves.csv")))
        for code in sorted({int(row["code"]) for row in model}):
            line = [row for row in model if int(row["code"]) == code]
            drawn = axis.plot([float(row["vt_v"]) for row in line], [float(row["f_ghz"]) for row in line],
                              lw=1, label=f"code {code}")
            dots = [row for row in points if int(row["code"]) == code]
            axis.plot([float(row["vt_v"]) for row in dots], [float(row["f_ghz"]) for row in dots], "o", ms=3,
                      color=drawn[0].get_color())
        axis.axhspan(9.6, 10.4, color="0.9", zorder=0)
        axis.set_title(corner)
        axis.set_xlabel("VT (V)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("frequency (GHz)")
    axes[0].legend(fontsize=6, ncol=2)
    figure.suptitle(f"Model (lines) against the tune bench, {netlist} (points)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="the run's spec folder, e.g. build/signoff/squall_tank/spec")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--netlist", default="extracted core", help="what the run simulated, for the titles")
    parser.add_argument("--model-curves", type=Path, help="build/model_curves of make model-curves, for the model plot")
    parser.add_argument("--model-tune", type=Path, help="spec folder of the tune runs for the model plot, if another")
    arguments = parser.parse_args()
    if arguments.model_curves:
        model_curves(arguments.model_curves, arguments.model_tune or arguments.spec, arguments.out / "model_curves.png",
                     arguments.netlist)
    tuning_curves(arguments.spec / "tune" / arguments.corner, arguments.out / "tuning_curves.png", arguments.netlist)
    wake_envelope(arguments.spec / "wake" / arguments.corner, arguments.out / "wake_envelope.png", arguments.netlist)


if __name__ == "__main__":
    main()
