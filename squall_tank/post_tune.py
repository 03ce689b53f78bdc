"""Tuning curves of every code: covered span, overlap, code step and settling of each point."""

import numpy as np

from squall_tank import bench, measure

FIRST, STEP, MEASURE = 100e-9, 16e-9, 8e-9
CODES = range(8)


def point_windows():
    for index, vt in enumerate(bench.VT_POINTS):
        stop = FIRST + (index + 1) * STEP
        yield vt, stop - MEASURE, stop


def body():
    folder = bench.run_folder()
    curves, drifts, lines = {}, [], ["code,vt_v,f_ghz,tank_vpk,drift_pct"]
    for code in CODES:
        table = measure.read_table(folder / f"tune_code{code}.txt", ["time", "tank"])
        freqs = []
        for vt, start, stop in point_windows():
            freq, amplitude, drift = bench.settled_point(table["time"], table["tank"], start, stop)
            freqs.append(freq / 1e9)
            drifts.append(drift)
            lines.append(f"{code},{vt},{freq / 1e9:.6f},{amplitude:.4f},{drift:.4f}")
        curves[code] = (np.array(bench.VT_POINTS), np.array(freqs))
    (folder / "tune_curves.csv").write_text("\n".join(lines) + "\n")

    low, high = measure.covered_span(curves, 10.0)
    bench.report("f_low_ghz", low)
    bench.report("f_high_ghz", high)
    bench.report("overlap_pct", measure.overlap_pct(curves, vt_span=0.8))
    bench.report("code_step_mhz", 1e3 * measure.code_step(curves))
    bench.report("drift_pct", max(drifts))
    for code in (0, 3, 7):
        vt, freq = curves[code]
        bench.report(f"kvco_code{code}_ghz_per_v", float(np.polyfit(vt, freq, 1)[0]))


if __name__ == "__main__":
    bench.main(body)
