#!/usr/bin/env python3
"""Run one block bench by hand at one corner, outside sign-off (design runs and the corner crossings)."""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
SPICEINIT = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit"

# process, supply, temperature, and the passive and bipolar corners
CORNERS = {
    "typical": ("tt", 1.2, 27, "typ", "typ"),
    "slow": ("ss", 1.08, 0, "wcs", "wcs"),
    "fast": ("ff", 1.32, 85, "bcs", "bcs"),
    # crossings that the specification's ranges allow
    "slow_hot": ("ss", 1.08, 85, "wcs", "wcs"),
    "fast_cold_low": ("ff", 1.08, 0, "bcs", "bcs"),
    "fast_hot_low": ("ff", 1.08, 85, "bcs", "bcs"),
    "capwcs_ff": ("ff", 1.32, 85, "bcs", "wcs"),
    "capbcs_ss": ("ss", 1.08, 0, "wcs", "bcs"),
}


def header(corner, params):
    process, vdd, temp, res, cap = CORNERS[corner]
    diode = {"tt": "tt", "ss": "ss", "ff": "ff"}[process]
    lines = [
        f"* {corner}: {process}, {vdd} V, {temp} C, res {res}, cap {cap}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{res}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}",
        f".lib {MODELS}/cornerHBT.lib hbt_{res}",
        f".lib {MODELS}/cornerDIO.lib dio_{diode}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    lines += [f".param {name}={value}" for name, value in params]
    return lines


def expand(text):
    text = text.replace("$ROOT", str(ROOT))
    return os.path.expandvars(text)


def build(deck, corner, folder, params, circuits):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(expand(Path(expand(SPICEINIT)).read_text()) + "set num_threads=1\nset ng_nomodcheck\nset norefvalue\n")
    body = Path(deck).read_text().splitlines()
    lines = [body[0]] + header(corner, params)
    lines += [f".include {ROOT / 'circuits' / name}.spice" for name in circuits]
    # every circuit is already included above, so the deck's own includes of them are dropped
    lines += [line for line in body[1:] if not line.lower().startswith(".include $root/circuits/")]
    (folder / "run.sp").write_text(expand("\n".join(lines)) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="typical", choices=sorted(CORNERS))
    parser.add_argument("--out", help="run folder (default build/blocks/DECK/CORNER)")
    parser.add_argument("--param", action="append", default=[], help="name=value, added after the header")
    parser.add_argument("--circuits", default="all", help="comma-separated circuit names, or all")
    args = parser.parse_args()
    os.environ["PDK"] = "ihp-sg13g2"
    os.environ["ROOT"] = str(ROOT)

    deck = Path(args.deck)
    folder = Path(args.out) if args.out else ROOT / "build" / "blocks" / deck.stem / args.corner
    if args.circuits == "all":
        circuits = sorted(path.stem for path in (ROOT / "circuits").glob("*.spice"))
    else:
        circuits = [name for name in args.circuits.split(",") if name]
    params = [tuple(item.split("=", 1)) for item in args.param]
    build(deck, args.corner, folder, params, circuits)

    start = time.process_time()
    began = time.time()
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    child = os.times()
    cpu = child.children_user + child.children_system
    text = (folder / "run.log").read_text(errors="replace")
    for line in text.splitlines():
        if re.match(r"^\s*[a-z_][a-z0-9_.]*\s*=\s*[-+0-9.eE]+", line) or line.startswith("#"):
            print(line.strip())
    print(f"# {deck.name} at {args.corner}: exit {result.returncode}, cpu {cpu:.1f} s, wall {time.time() - began:.1f} s")
    fatal = re.search(r"(?im)^\s*error\b.*$|^.*timestep too small.*$|^.*simulation aborted.*$", text)
    if result.returncode != 0 or fatal:
        print(f"# failed: {fatal.group(0).strip() if fatal else 'ngspice exit ' + str(result.returncode)}")
        sys.exit(1)


if __name__ == "__main__":
    main()
