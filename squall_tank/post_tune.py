"""Tuning curves of every code: covered span, overlap, code step and settling of each point."""

import numpy as np

from squall_tank import bench, measure

# schedule of benches/tune.sp
FIRST, SETTLE, STEP, MEASURE = 90e-9, 24e-9, 10e-9, 2e-9
VT_POINTS = (0.2, 0.35, 0.45, 0.55, 0.65, 0.75, 0.85, 1.0)
PERIOD = SETTLE + len(VT_POINTS) * STEP
CODES = range(8)
# largest error of the VT pin against its point while the point is read, in 0.2 ns means
PIN_TOLERANCE = 1e-3


def point_windows(code):
    """VT and read window of each point of a code in the order they run: up at even codes, down at odd ones."""
    order = VT_POINTS if code % 2 == 0 else VT_POINTS[::-1]
    for index, vt in enumerate(order):
        stop = FIRST + code * PERIOD + SETTLE + (index + 1) * STEP
        yield vt, stop - MEASURE, stop


def body():
    folder = bench.run_folder()
    curves, freq_drifts, amplitude_drifts, pin_errors = {}, [], [], []
    lines = ["code,vt_v,f_ghz,tank_vpk,freq_drift_pct,amplitude_drift_pct,pin_error_mv"]
    table = measure.read_table(folder / "tune.txt", ["time", "tank", "vt_pin"])
    for code in CODES:
        points = {}
        for vt, start, stop in point_windows(code):
            # the VT edge at the end of the window takes 0.1 ns
            pin_error = measure.held_error(table["time"], table["vt_pin"], vt, start, stop - 0.1e-9)
            if pin_error > PIN_TOLERANCE:
                raise measure.MeasureError(
                    f"the VT pin is {1e3 * pin_error:.2f} mV off {vt} V in the window of code {code}")
            freq, amplitude, freq_drift, amplitude_drift = bench.settled_point(table["time"], table["tank"], start, stop)
            freq_drifts.append(freq_drift)
            amplitude_drifts.append(amplitude_drift)
            pin_errors.append(pin_error)
            points[vt] = (freq / 1e9, f"{code},{vt},{freq / 1e9:.6f},{amplitude:.4f},{freq_drift:.4f},"
                                      f"{amplitude_drift:.4f},{1e3 * pin_error:.3f}")
        lines.extend(points[vt][1] for vt in VT_POINTS)
        curves[code] = (np.array(VT_POINTS), np.array([points[vt][0] for vt in VT_POINTS]))
    (folder / "tune_curves.csv").write_text("\n".join(lines) + "\n")

    low, high = measure.covered_span(curves, 10.0)
    bench.report("f_low_ghz", low)
    bench.report("f_high_ghz", high)
    bench.report("overlap_pct", measure.overlap_pct(curves, vt_span=0.8))
    bench.report("code_step_mhz", 1e3 * measure.code_step(curves))
    bench.report("freq_drift_pct", max(freq_drifts))
    bench.report("amplitude_drift_pct", max(amplitude_drifts))
    bench.report("pin_error_mv", 1e3 * max(pin_errors))
    for code in (0, 3, 7):
        vt, freq = curves[code]
        bench.report(f"kvco_code{code}_ghz_per_v", float(np.polyfit(vt, freq, 1)[0]))


if __name__ == "__main__":
    bench.main(body)
