"""Shared pieces of the bench post scripts: the run folder, figure lines and settled points."""

import os
import sys
from pathlib import Path

import numpy as np

from squall_tank import measure


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise measure.MeasureError("SIGNOFF_DIR is not set to a run folder")
    return Path(folder)


def report(name, value, digits=6):
    if value is None or not np.isfinite(value):
        raise measure.MeasureError(f"{name} has no finite value")
    print(f"{name} = {value:.{digits}g}")


def main(body):
    """Run a post script's body, turning any measurement failure into a non-zero exit."""
    try:
        body()
    except measure.MeasureError as error:
        print(f"post: {error}", file=sys.stderr)
        sys.exit(1)


def settled_point(time, tank, start, stop):
    """Frequency (Hz), amplitude (V peak) and their drifts (%) over one held point's window [start, stop].

    The frequency is the circuit's own, with the integration's phase error taken out. A drift is the
    change between the two halves of the window.
    """
    middle = 0.5 * (start + stop)
    freq = measure.trapezoidal_frequency(measure.frequency(time, tank, start, stop), time, start, stop)
    halves = [measure.frequency(time, tank, start, middle), measure.frequency(time, tank, middle, stop)]
    _, first = measure.envelope(time, tank, start, middle)
    _, second = measure.envelope(time, tank, middle, stop)
    amplitude = 0.5 * (first.mean() + second.mean())
    freq_drift = 100.0 * abs(halves[1] / halves[0] - 1.0)
    amplitude_drift = 100.0 * abs(second.mean() / first.mean() - 1.0)
    return freq, amplitude, freq_drift, amplitude_drift
