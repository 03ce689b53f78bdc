"""Wake of the core, tail and gate bias on the stand-in tank: settling, ripple and final point."""

from squall_tank import bench, measure
from squall_tank.post_wake import settling

PD_FALL = 5e-9
FINAL = (200e-9, 250e-9)
RIPPLE = (150e-9, 250e-9)


def body():
    folder = bench.run_folder()
    table = measure.read_table(folder / "core_osc.txt", ["time", "tank", "idd"])
    since = table["time"] - PD_FALL
    settle = settling(since, table["tank"], FINAL, RIPPLE)
    held = (since >= FINAL[0]) & (since <= FINAL[1])

    bench.report("f_ghz", settle["final_hz"] / 1e9)
    bench.report("tank_vpk", settle["final_vpk"])
    bench.report("idd_ma", 1e3 * table["idd"][held].mean())
    bench.report("settled_ns", 1e9 * settle["settled"])
    for name in ("amplitude_error_pct", "frequency_error_pct", "ripple_pct"):
        bench.report(name, settle[name])


if __name__ == "__main__":
    bench.main(body)
