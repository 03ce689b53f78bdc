"""Differential tank amplitude at the band ends, codes 0 and 7 at VT 1.0 and 0.2 V."""

from squall_tank import bench, measure

# VT points of benches/endpoints.sp: (VT, window start, window stop)
POINTS = ((1.0, 234e-9, 240e-9), (0.2, 344e-9, 350e-9))
PIN_TOLERANCE = 1e-3


def points(folder, code):
    """Amplitude (V peak) and amplitude drift (%) of each VT point of one code."""
    table = measure.read_table(folder / f"ends_code{code}.txt", ["time", "tank", "vt_pin"])
    figures = []
    for vt, start, stop in POINTS:
        if measure.held_error(table["time"], table["vt_pin"], vt, start, stop) > PIN_TOLERANCE:
            raise measure.MeasureError(f"the VT pin is not held at {vt} V in the window of code {code}")
        _, amplitude, _, drift = bench.settled_point(table["time"], table["tank"], start, stop)
        figures.append((amplitude, drift))
    return figures


def body():
    folder = bench.run_folder()
    codes = {code: points(folder, code) for code in (0, 7)}
    bench.report("tank_vpk", min(amplitude for amplitude, _ in codes[7]))
    bench.report("code0_vpk", min(amplitude for amplitude, _ in codes[0]))
    bench.report("amplitude_drift_pct", max(drift for figures in codes.values() for _, drift in figures))
    for code, figures in codes.items():
        for (vt, _, _), (amplitude, _) in zip(POINTS, figures):
            bench.report(f"code{code}_vt{int(round(10 * vt)):02d}_vpk", amplitude)


if __name__ == "__main__":
    bench.main(body)
