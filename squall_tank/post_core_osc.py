"""Wake of the core, tail and gate bias on the stand-in tank: settling, ripple and final point."""

from squall_tank import bench, measure

PD_FALL = 5e-9
FINAL = (200e-9, 250e-9)
ERRORS_FROM = 150e-9
RIPPLE = (150e-9, 250e-9)
WINDOW = 10e-9


def body():
    folder = bench.run_folder()
    table = measure.read_table(folder / "core_osc.txt", ["time", "tank", "idd"])
    since = table["time"] - PD_FALL
    tank = table["tank"]

    centres, amplitude = measure.envelope(since, tank, 0.0)
    final_amplitude = amplitude[(centres >= FINAL[0]) & (centres <= FINAL[1])].mean()
    final_freq = measure.frequency(since, tank, *FINAL)
    window_centres, window_freq = measure.windowed_frequency(since, tank, WINDOW, 0.0)
    settled_amplitude = measure.settled_time(centres, amplitude, final_amplitude, 0.10)
    settled_freq = measure.settled_time(window_centres, window_freq, final_freq, 0.002)
    if settled_amplitude is None or settled_freq is None:
        raise measure.MeasureError("the oscillator never settles")
    held = (since >= FINAL[0]) & (since <= FINAL[1])

    bench.report("f_ghz", final_freq / 1e9)
    bench.report("tank_vpk", final_amplitude)
    bench.report("idd_ma", 1e3 * table["idd"][held].mean())
    bench.report("settled_ns", 1e9 * max(settled_amplitude, settled_freq))
    bench.report("amplitude_error_pct", measure.largest_error_pct(centres, amplitude, final_amplitude, ERRORS_FROM))
    bench.report("frequency_error_pct", measure.largest_error_pct(window_centres, window_freq, final_freq, ERRORS_FROM))
    bench.report("ripple_pct", measure.ripple_pct(centres, amplitude, *RIPPLE))


if __name__ == "__main__":
    bench.main(body)
