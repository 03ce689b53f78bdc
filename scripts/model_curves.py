#!/usr/bin/env python3
"""Tuning curves and Kvco of every code from the Verilog-A model, one table each a corner."""

import argparse
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCE = ROOT / "model" / "squall_tank_vco.va"
VT_START, VT_STOP, VT_STEP = 0.2, 1.0, 0.01


def fail(message):
    print(f"model_curves: {message}", file=sys.stderr)
    sys.exit(1)


def deck(params, vdd):
    card = " ".join(f"{name}={value:.8g}" for name, value in params.items())
    lines = [
        "squall-tank model: frequency of every code against VT",
        f".model squall_tank_model squall_tank_vco {card}",
        f"Vdd vdd 0 {vdd}", "Vpd pd 0 0", "Vpre pre 0 0", f"Vready ready 0 {vdd}",
        "Vc0 code0 0 0", "Vc1 code1 0 0", "Vc2 code2 0 0", "Vvt vt 0 0.6",
        "Nmodel outp outn tankp tankn code0 code1 code2 vt pd pre ready vdd 0 squall_tank_model",
        ".control", "set wr_vecnames", "set wr_singlescale", "save @nmodel[frequency]",
    ]
    for code in range(8):
        lines += [f"alter Vc{bit} = {vdd * ((code >> bit) & 1)}" for bit in range(3)]
        lines += [f"dc Vvt {VT_START} {VT_STOP + VT_STEP / 2} {VT_STEP}",
                  "let f = @nmodel[frequency]", f"wrdata code{code}.txt f"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def read_curve(path):
    try:
        rows = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        fail(f"cannot read {path}: {error}")
    if rows.ndim != 2 or rows.shape[0] < 2 or not np.all(np.isfinite(rows)):
        fail(f"{path} holds no curve")
    return rows[:, 0], rows[:, 1]


def corner_curves(run, out):
    source = run / "model_parameters.json"
    try:
        saved = json.loads(source.read_text())
        corner, vdd, params = saved["corner"], float(saved["vdd"]), saved["parameters"]
    except (OSError, ValueError, KeyError) as error:
        fail(f"cannot read the parameters in {source}: {error}")
    work = out / corner
    work.mkdir(parents=True, exist_ok=True)
    osdi = work / "squall_tank_vco.osdi"
    compiled = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    if compiled.returncode != 0 or not osdi.is_file():
        fail(f"openvaf failed: {compiled.stderr.strip()}")
    (work / ".spiceinit").write_text(f"set num_threads=1\nosdi '{osdi}'\n")
    (work / "curves.sp").write_text(deck(params, vdd))
    with open(work / "curves.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "curves.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    text = (work / "curves.log").read_text(errors="replace")
    if result.returncode != 0 or "error" in text.lower():
        fail(f"ngspice failed at {corner}, see {work / 'curves.log'}")

    tuning = ["code,vt_v,f_ghz"]
    kvco = ["code,vt_v,kvco_ghz_per_v"]
    for code in range(8):
        vt, freq = read_curve(work / f"code{code}.txt")
        expected = int(round((VT_STOP - VT_START) / VT_STEP)) + 1
        if vt.size != expected:
            fail(f"code {code} at {corner} has {vt.size} points, {expected} expected")
        slope = np.gradient(freq, vt)
        tuning += [f"{code},{v:.3f},{f / 1e9:.6f}" for v, f in zip(vt, freq)]
        kvco += [f"{code},{v:.3f},{k / 1e9:.5f}" for v, k in zip(vt, slope)]
    (out / f"{corner}_tuning.csv").write_text("\n".join(tuning) + "\n")
    (out / f"{corner}_kvco.csv").write_text("\n".join(kvco) + "\n")
    print(f"{corner}: {out / (corner + '_tuning.csv')}, {out / (corner + '_kvco.csv')}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", type=Path,
                        help="model bench run folders, one a corner (each holds model_parameters.json)")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "model_curves")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    for run in args.runs:
        corner_curves(run, args.out)


if __name__ == "__main__":
    main()
