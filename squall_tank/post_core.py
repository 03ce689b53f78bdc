"""Tank frequency and amplitude of the drawn core alone, settled, and their drift over the window."""

from squall_tank import bench, measure

# window of benches/core.sp, after the wake and the amplitude loop have settled
WINDOW = (110e-9, 130e-9)


def body():
    table = measure.read_table(bench.run_folder() / "core.txt", ["time", "tank"])
    freq, amplitude, freq_drift, amplitude_drift = bench.settled_point(table["time"], table["tank"], *WINDOW)
    bench.report("frequency_ghz", freq / 1e9)
    bench.report("tank_vpk", amplitude)
    bench.report("freq_drift_pct", freq_drift)
    bench.report("amplitude_drift_pct", amplitude_drift)


if __name__ == "__main__":
    bench.main(body)
