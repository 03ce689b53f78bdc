"""Conduction share, triode share and saturation margin of the four core devices."""

import numpy as np

from squall_tank import bench, measure

CODES = (0, 3, 7)
DEVICES = ("mn1", "mn2", "mp1", "mp2")
CONDUCTING = 0.05


def conduction(vds, vdsat, ids, threshold=CONDUCTING):
    """Conducting share (%), triode share while conducting (%) and least Vds - Vdsat while conducting (V).

    Magnitudes are used, so NMOS and PMOS values go in as the simulator gives them. The samples must
    be evenly spaced in time over whole cycles.
    """
    vds, vdsat, ids = (np.abs(np.asarray(values, float)) for values in (vds, vdsat, ids))
    if not (vds.shape == vdsat.shape == ids.shape) or ids.size < 10:
        raise measure.MeasureError("device columns are empty or of unequal length")
    peak = ids.max()
    if peak <= 0.0:
        raise measure.MeasureError("device never conducts")
    on = ids > threshold * peak
    margin = vds - vdsat
    return 100.0 * on.mean(), 100.0 * (on & (margin < 0.0)).mean(), margin[on].min()


def whole_cycles(time, tank, step=0.25e-12):
    """An even time grid over the whole cycles of the tank signal."""
    edges = measure.crossings(time, tank, 0.0)
    if edges.size < 4:
        raise measure.MeasureError("fewer than three whole cycles")
    return np.arange(edges[0], edges[-1], step)


def code_figures(table):
    grid = whole_cycles(table["time"], table["tank"])
    duty, margin, triode_any = [], [], np.zeros(grid.size, bool)
    for device in DEVICES:
        vds, vdsat, ids = (np.interp(grid, table["time"], table[f"{device}_{name}"]) for name in ("vds", "vdss", "ids"))
        share, _, least = conduction(vds, vdsat, ids)
        duty.append(share)
        margin.append(least)
        on = np.abs(ids) > CONDUCTING * np.abs(ids).max()
        triode_any |= on & (np.abs(vds) < np.abs(vdsat))
    return max(duty), 100.0 * triode_any.mean(), min(margin)


def body():
    folder = bench.run_folder()
    columns = ["time", "tank"] + [f"{device}_{name}" for device in DEVICES for name in ("vds", "vdss", "ids")]
    figures = {code: code_figures(measure.read_table(folder / f"conduction_code{code}.txt", columns)) for code in CODES}
    bench.report("duty_pct", max(figure[0] for figure in figures.values()))
    bench.report("triode_pct_code0", figures[0][1])
    bench.report("triode_pct_code7", figures[7][1])
    bench.report("sat_margin_v", min(figure[2] for figure in figures.values()))
    for code in CODES:
        bench.report(f"duty_pct_code{code}", figures[code][0])


if __name__ == "__main__":
    bench.main(body)
