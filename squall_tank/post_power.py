"""Active supply power at the band's two ends, averaged over a settled window."""

from squall_tank import bench, measure
from squall_tank.post_pd import time_mean

WINDOW = (100e-9, 116e-9)
LOGIC_SPAN = 200e-9
CODES = (0, 7)
MIN_SWING = 0.1


def running_power_mw(table, window=WINDOW):
    """Mean supply power in mW over the window, refused when the tank is not oscillating or the sign is wrong."""
    time = table["time"]
    _, amplitude = measure.envelope(time, table["tank"], *window)
    if amplitude.min() < MIN_SWING:
        raise measure.MeasureError(f"the tank swings only {amplitude.min():.3g} V peak, so the power is not the running one")
    power = 1e3 * time_mean(time, table["power"], *window)
    if power <= 0.0:
        raise measure.MeasureError(f"the supply power comes out negative ({power:.4g} mW), check the source signs")
    return power


def logic_power_mw(table, span=LOGIC_SPAN):
    """Mean power in mW of the sequencer cells over the span after PD falls, through precharge, count and READY."""
    time = table["time"]
    pd_fall = measure.crossings(time, table["pd"], 0.5 * table["pd"].max(), "fall")
    if pd_fall.size != 1:
        raise measure.MeasureError(f"PD falls {pd_fall.size} times in the logic run, once expected")
    if measure.crossings(time, table["ready"], 0.5 * table["pd"].max(), "rise").size != 1:
        raise measure.MeasureError("READY does not rise once in the logic run")
    power = 1e3 * time_mean(time, table["power"], pd_fall[0], pd_fall[0] + span)
    if power <= 0.0:
        raise measure.MeasureError(f"the logic power comes out negative ({power:.4g} mW), check the source signs")
    return power


def body():
    folder = bench.run_folder()
    powers = {}
    for code in CODES:
        table = measure.read_table(folder / f"power_code{code}.txt", ["time", "tank", "power"])
        powers[code] = running_power_mw(table)
        bench.report(f"code{code}_mw", powers[code])
    logic = logic_power_mw(measure.read_table(folder / "power_logic.txt", ["time", "power", "pd", "ready"]))
    bench.report("logic_mw", logic)
    bench.report("active_mw", max(powers.values()) + logic)


if __name__ == "__main__":
    bench.main(body)
