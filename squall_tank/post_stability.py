"""Phase margins of the three bias loops in settled oscillation, from tones injected at their break points."""

import numpy as np

from squall_tank import bench, measure

CODES = (0, 7)
# lock-in windows of benches/stability.sp, one a code
WINDOWS = {0: (70e-9, 220e-9), 7: (290e-9, 440e-9)}
GRID = 1.0 / 150e-9
# Each loop has tones of its own, so all three are injected in one run. Every break is read twice, once
# with a voltage in series and once with a current into it, and the two return ratios are combined.
LOOPS = {
    "cm": {"columns": ("cm_amp_v", "cm_loop_v", "cm_amp_i", "cm_loop_i"), "figure": "phase_margin_deg",
           "tones": GRID * np.array([2, 5, 9, 15, 27])},
    "tail": {"columns": ("tail_amp_v", "tail_loop_v", "tail_amp_i", "tail_loop_i"),
             "figure": "tail_loop_margin_deg", "tones": GRID * np.array([3, 6, 11, 18, 33])},
    "amplitude": {"columns": ("amplitude_amp_v", "amplitude_loop_v", "amplitude_amp_i", "amplitude_loop_i"),
                  "figure": "amplitude_loop_margin_deg", "tones": GRID * np.array([1, 4, 8, 14, 24])},
}
COLUMNS = ["time"] + [column for loop in LOOPS.values() for column in loop["columns"]]
RUNS = ("voltage", "current", "reference")
GRID_STEP = 1e-12


def all_tones():
    tones = np.concatenate([loop["tones"] for loop in LOOPS.values()])
    if np.unique(tones).size != tones.size:
        raise measure.MeasureError("two loops share a tone")
    return tones


def resample(time, signal, start, stop):
    if time[0] > start or time[-1] < stop or time.size < 100:
        raise measure.MeasureError("the lock-in window is not covered by the table")
    grid = np.arange(start, stop, GRID_STEP)
    return grid, np.interp(grid, time, signal)


def phasors(time, signal, tones):
    """Complex amplitude of each tone, by a least-squares fit of all tones together with a straight line.

    Each tone must fit a whole number of cycles into the window, so that the tones are orthogonal to each
    other and nearly so to the line. The run without injection has been subtracted, but the two runs drift
    apart slowly (the injection moves the loops' operating points a little), so an offset and a slope are
    fitted with the tones. A cubic took up part of the one-cycle tone and moved its phase by some 60 deg.
    """
    span = time[-1] - time[0] + (time[1] - time[0])
    cycles = tones * span
    if np.any(np.abs(cycles - np.round(cycles)) > 1e-3) or np.any(np.round(cycles) < 1):
        raise measure.MeasureError("a tone does not fit whole cycles into the lock-in window")
    if np.unique(np.round(cycles)).size != tones.size:
        raise measure.MeasureError("two tones fall in one bin of the lock-in window")
    phase = 2 * np.pi * np.outer(time - time[0], tones)
    reach = (time - time[0]) / span * 2.0 - 1.0
    basis = np.column_stack([np.cos(phase), np.sin(phase)] + [reach ** k for k in range(2)])
    solution, *_ = np.linalg.lstsq(basis, signal, rcond=None)
    count = tones.size
    start = np.exp(-2j * np.pi * tones * time[0])
    return (solution[:count] - 1j * solution[count:2 * count]) * start


def loop_gain(voltage_ratio, current_ratio):
    """Loop gain from the voltage and current return ratios (Middlebrook's combination)."""
    return (voltage_ratio * current_ratio - 1.0) / (voltage_ratio + current_ratio + 2.0)


def phase_margin(tones, gain):
    """Worst phase margin (deg) over every unity crossing, and its crossover (Hz), in log frequency."""
    magnitude = np.abs(gain)
    phase = np.unwrap(np.angle(gain))
    worst = None
    for k in np.nonzero((magnitude[:-1] - 1.0) * (magnitude[1:] - 1.0) <= 0.0)[0]:
        if magnitude[k] == magnitude[k + 1]:
            continue
        share = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
        crossing_phase = phase[k] + share * (phase[k + 1] - phase[k])
        crossover = np.exp(np.log(tones[k]) + share * (np.log(tones[k + 1]) - np.log(tones[k])))
        margin = (180.0 + np.degrees(crossing_phase) + 180.0) % 360.0 - 180.0
        if worst is None or margin < worst[0]:
            worst = (margin, crossover)
    if worst is None:
        raise measure.MeasureError("loop gain does not cross unity between the tones")
    return worst


def responses(injected, reference, column, window):
    """Phasors of every tone in one column, from the injected run less the run without injection."""
    grid, with_tones = resample(injected["time"], injected[column], *window)
    _, without = resample(reference["time"], reference[column], *window)
    return phasors(grid, with_tones - without, all_tones())


def code_gains(runs, window):
    """Loop gain of each loop at its own tones, from its voltage and current return ratios."""
    tones = all_tones()
    gains = {}
    for name, loop in LOOPS.items():
        own = np.isin(tones, loop["tones"])
        amp_v, loop_v, amp_i, loop_i = loop["columns"]
        voltage_ratio = -(responses(runs["voltage"], runs["reference"], amp_v, window)[own]
                          / responses(runs["voltage"], runs["reference"], loop_v, window)[own])
        current_ratio = -(responses(runs["current"], runs["reference"], amp_i, window)[own]
                          / responses(runs["current"], runs["reference"], loop_i, window)[own])
        gains[name] = loop_gain(voltage_ratio, current_ratio)
    return gains


def body():
    folder = bench.run_folder()
    runs = {run: measure.read_table(folder / f"stability_{run}.txt", COLUMNS) for run in RUNS}
    gains = {code: code_gains(runs, WINDOWS[code]) for code in CODES}
    for code in CODES:
        for name, gain in gains[code].items():
            for tone, value in zip(LOOPS[name]["tones"], gain):
                print(f"# code {code} {name} {tone / 1e6:5.1f} MHz |T| {abs(value):8.3f} "
                      f"phase {np.degrees(np.angle(value)):7.1f}")
    margins = {name: [] for name in LOOPS}
    for code in CODES:
        for name, gain in gains[code].items():
            margin, crossover = phase_margin(LOOPS[name]["tones"], gain)
            margins[name].append(margin)
            bench.report(f"{name}_margin_deg_code{code}", margin)
            bench.report(f"{name}_crossover_mhz_code{code}", crossover / 1e6)
    for name, loop in LOOPS.items():
        bench.report(loop["figure"], min(margins[name]))


if __name__ == "__main__":
    bench.main(body)
