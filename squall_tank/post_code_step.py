"""Envelope through a band switch: its lowest point and how long it stays off its settled level."""

import numpy as np

from squall_tank import bench, measure

STEP = 150e-9
BEFORE = (140e-9, 150e-9)
# READY rises at 180 ns and moves the envelope by itself, so the settled level is read before it
AFTER = (170e-9, 180e-9)
BAND = 0.1


def recovery(centres, amplitude, step, settled, band=BAND):
    """Time from the step until the envelope stays within band of its settled level (s)."""
    off = np.nonzero((centres >= step) & (np.abs(amplitude / settled - 1.0) > band))[0]
    if off.size == 0:
        return 0.0
    if off[-1] == centres.size - 1:
        raise measure.MeasureError("the envelope has not come back by the end of the run")
    return centres[off[-1] + 1] - step


def body():
    folder = bench.run_folder()
    table = measure.read_table(folder / "code_step.txt", ["time", "tank"])
    centres, amplitude = measure.envelope(table["time"], table["tank"], BEFORE[0], AFTER[1])
    before = amplitude[(centres >= BEFORE[0]) & (centres < BEFORE[1])]
    after = amplitude[(centres >= AFTER[0]) & (centres < AFTER[1])]
    if before.size == 0 or after.size == 0:
        raise measure.MeasureError("the run does not cover the windows before and after the step")
    during = amplitude[(centres >= STEP) & (centres < AFTER[0])]
    bench.report("before_vpk", before.mean())
    bench.report("after_vpk", after.mean())
    bench.report("lowest_vpk", during.min())
    bench.report("recovery_ns", 1e9 * recovery(centres, amplitude, STEP, after.mean()))


if __name__ == "__main__":
    bench.main(body)
