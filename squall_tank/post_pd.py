"""Power-down supply current over whole REF cycles, its split by block, and the parked output levels."""

import numpy as np

from squall_tank import bench, measure

SETTLED = 100e-9
MIN_CYCLES = 10
BLOCKS = ("core", "tail", "amplitude", "bias", "bank", "varactor", "buffer", "logic")


def time_mean(time, value, start, stop):
    """Time-weighted mean of a waveform sampled at uneven steps, over [start, stop]."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not time[0] <= start < stop <= time[-1]:
        raise measure.MeasureError(f"the table does not cover {start:.4g} to {stop:.4g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)) / (stop - start))


def cycle_window(time, ref, settled=SETTLED, min_cycles=MIN_CYCLES):
    """First and last rising REF edge after settled, spanning at least min_cycles whole cycles."""
    level = 0.5 * (ref.max() + ref.min())
    if ref.max() - ref.min() < 0.5 * ref.max():
        raise measure.MeasureError("REF is not toggling")
    edges = measure.crossings(time, ref, level, "rise")
    edges = edges[edges >= settled]
    if edges.size < min_cycles + 1:
        raise measure.MeasureError(f"only {max(edges.size - 1, 0)} whole REF cycles after settling, {min_cycles} needed")
    return float(edges[0]), float(edges[-1])


def idle_figures(table):
    """Supply current of each block and in all, in uA, and the largest parked output level in mV."""
    time = table["time"]
    start, stop = cycle_window(time, table["ref"])
    figures = {f"{block}_ua": 1e6 * time_mean(time, table[block], start, stop) for block in BLOCKS}
    total = sum(figures.values())
    if total <= 0.0:
        raise measure.MeasureError(f"the power-down current comes out negative ({total:.4g} uA), check the source signs")
    keep = (time >= start) & (time <= stop)
    parked = 1e3 * max(float(np.max(np.abs(table[name][keep]))) for name in ("outp", "outn", "ready"))
    return {"idd_ua": total, **figures, "parked_mv": parked}


def body():
    folder = bench.run_folder()
    table = measure.read_table(folder / "pd_idle.txt", ["time", "ref", *BLOCKS, "outp", "outn", "ready"])
    for name, value in idle_figures(table).items():
        bench.report(name, value)


if __name__ == "__main__":
    bench.main(body)
