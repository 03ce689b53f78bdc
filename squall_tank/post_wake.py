"""Wake-up from power-down: settling, ripple, READY and the output at the divider input."""

import os
import sys

import numpy as np

from squall_tank import bench, measure

CODES = (3, 0, 7)
# benches/wake_ends.sp: code 0 before the split, code 7 after it, each read to 240 ns after PD falls
ENDS_SPLIT = 270e-9
ENDS_FINAL = (200e-9, 230e-9)
ENDS_RIPPLE = (150e-9, 200e-9)
FINAL = (250e-9, 300e-9)
ERRORS_FROM = 150e-9
RIPPLE = (150e-9, 250e-9)
WINDOW = 10e-9


def settling(since, tank, final=FINAL, ripple=RIPPLE):
    """Settling of one wake-up, with times counted from PD's fall, read up to the end of the final window.

    Returns the final amplitude and frequency, the settled time (s) and the error and ripple figures (%).
    """
    centres, amplitude = measure.envelope(since, tank, 0.0, final[1])
    final_amplitude = amplitude[(centres >= final[0]) & (centres <= final[1])].mean()
    final_freq = measure.trapezoidal_frequency(measure.frequency(since, tank, *final), since, *final)
    window_centres, window_freq = measure.windowed_frequency(since, tank, WINDOW, 0.0, final[1], trapezoidal=True)

    settled_amplitude = measure.settled_time(centres, amplitude, final_amplitude, 0.10)
    settled_freq = measure.settled_time(window_centres, window_freq, final_freq, 0.002)
    if settled_amplitude is None or settled_freq is None:
        raise measure.MeasureError("the oscillator never settles")
    return {
        "final_vpk": final_amplitude,
        "final_hz": final_freq,
        "settled": max(settled_amplitude, settled_freq),
        "amplitude_error_pct": measure.largest_error_pct(centres, amplitude, final_amplitude, ERRORS_FROM),
        "frequency_error_pct": measure.largest_error_pct(window_centres, window_freq, final_freq, ERRORS_FROM),
        "ripple_pct": measure.ripple_pct(centres, amplitude, *ripple),
    }


def wake_figures(table, vdd, final=FINAL, ripple=RIPPLE):
    """Figures of one wake-up; times are taken from PD's fall at the macro pin."""
    time = table["time"]
    pd_fall = measure.crossings(time, table["pd"], 0.5 * vdd, "fall")
    ready_rise = measure.crossings(time, table["ready"], 0.5 * vdd, "rise")
    if pd_fall.size != 1:
        raise measure.MeasureError(f"PD falls {pd_fall.size} times, once expected")
    if ready_rise.size != 1:
        raise measure.MeasureError(f"READY rises {ready_rise.size} times, once expected")
    since = time - pd_fall[0]
    settle = settling(since, table["tank"], final, ripple)
    settled = settle["settled"]
    ready = ready_rise[0] - pd_fall[0]

    before_ready = (since >= 0.0) & (since < ready)
    parked = max(float(np.max(np.abs(table[name][before_ready]))) for name in ("outp", "outn"))

    after_ready = (since >= ready) & (since <= final[1])
    output = table["outp"] - table["outn"]
    swings = []
    for name in ("outp", "outn"):
        held = table[name][after_ready]
        _, half_swing = measure.envelope(since[after_ready], held - held.mean())
        swings.append(2.0 * half_swing.mean())
    return {
        "amplitude_error_pct": settle["amplitude_error_pct"],
        "frequency_error_pct": settle["frequency_error_pct"],
        "ripple_pct": settle["ripple_pct"],
        "ready_ns": 1e9 * ready,
        "ready_after_settle_ns": 1e9 * (ready - settled),
        "settled_ns": 1e9 * settled,
        "output_ghz": 1e-9 * measure.trapezoidal_frequency(measure.frequency(since[after_ready], output[after_ready]),
                                                           since, ready, final[1]),
        "output_swing_pct": 100.0 * min(swings) / vdd,
        "parked_before_ready_mv": 1e3 * parked,
        "final_vpk": settle["final_vpk"],
    }


WORST = {"amplitude_error_pct": max, "frequency_error_pct": max, "ripple_pct": max, "ready_ns": max,
         "ready_after_settle_ns": min, "output_swing_pct": min, "settled_ns": max, "parked_before_ready_mv": max}


COLUMNS = ["time", "tank", "outp", "outn", "pd", "ready"]


def supply():
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        raise measure.MeasureError("SIGNOFF_VDD is not set")
    return vdd


def split_ends(table, split=ENDS_SPLIT):
    """The two wake-ups of benches/wake_ends.sp, code 0 before split and code 7 after it."""
    early = table["time"] < split
    return {0: {name: column[early] for name, column in table.items()},
            7: {name: column[~early] for name, column in table.items()}}


def body(codes=CODES):
    folder = bench.run_folder()
    vdd = supply()
    tables = {code: measure.read_table(folder / f"wake_code{code}.txt", COLUMNS) for code in codes}
    report_runs({code: wake_figures(table, vdd) for code, table in tables.items()})


def body_ends():
    vdd = supply()
    tables = split_ends(measure.read_table(bench.run_folder() / "wake_ends.txt", COLUMNS))
    report_runs({code: wake_figures(table, vdd, ENDS_FINAL, ENDS_RIPPLE) for code, table in tables.items()})


def report_runs(runs):
    for name, pick in WORST.items():
        bench.report(name, pick(run[name] for run in runs.values()))
    # the function row is held at mid code, where the band is placed
    if 3 in runs:
        bench.report("output_ghz", runs[3]["output_ghz"])
    for code, run in runs.items():
        for name in ("settled_ns", "final_vpk", "output_ghz"):
            bench.report(f"code{code}_{name}", run[name])


if __name__ == "__main__":
    if sys.argv[1:] == ["ends"]:
        bench.main(body_ends)
    else:
        bench.main(lambda: body(tuple(int(code) for code in sys.argv[1:]) or CODES))
