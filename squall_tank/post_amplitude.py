"""Differential tank amplitude at the band ends, codes 0 and 7 at VT 0.2 and 1.0 V."""

from squall_tank import bench, measure

# VT points of benches/endpoints.sp: (VT, window start, window stop)
POINTS = ((0.2, 62e-9, 68e-9), (1.0, 70e-9, 76e-9))


def amplitudes(folder, code):
    table = measure.read_table(folder / f"ends_code{code}.txt", ["time", "tank"])
    return [bench.settled_point(table["time"], table["tank"], start, stop)[1] for _, start, stop in POINTS]


def body():
    folder = bench.run_folder()
    lowest = amplitudes(folder, 7)
    bench.report("tank_vpk", min(lowest))
    bench.report("code7_vpk", min(lowest))
    bench.report("code0_vpk", min(amplitudes(folder, 0)))


if __name__ == "__main__":
    bench.main(body)
