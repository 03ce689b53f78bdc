"""Phase margins of the three bias loops in settled oscillation, from tones injected at their break points."""

import numpy as np

from squall_tank import bench, measure

CODES = (0, 7)
# lock-in windows of benches/stability.sp, one a code
WINDOWS = {0: (100e-9, 200e-9), 7: (270e-9, 370e-9)}
# Each loop has tones of its own, so all three are injected in one run. The voltage breaks drive rppd into
# gates and the tail break drives a diode, so each is read by the one injection that suits it.
LOOPS = {
    "cm": {"injection": "voltage", "columns": ("cm_amp", "cm_core"), "figure": "phase_margin_deg",
           "tones": np.array([12e6, 36e6, 60e6, 90e6])},
    "tail": {"injection": "voltage", "columns": ("tail_amp", "tail_core"), "figure": "tail_loop_margin_deg",
             "tones": np.array([15e6, 33e6, 51e6, 78e6, 105e6])},
    "amplitude": {"injection": "current", "columns": ("amplitude_amp", "amplitude_load"),
                  "figure": "amplitude_loop_margin_deg", "tones": np.array([6e6, 24e6, 42e6, 66e6])},
}
COLUMNS = ["time"] + [column for loop in LOOPS.values() for column in loop["columns"]]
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
    """Complex amplitude of each tone, by a least-squares fit of all tones together.

    The tones need not fit whole cycles into the window, but they must lie far enough apart to be told apart.
    The run without injection has been subtracted, so no offset or drift is left to fit.
    """
    basis = []
    for tone in tones:
        basis += [np.cos(2 * np.pi * tone * time), np.sin(2 * np.pi * tone * time)]
    basis = np.column_stack(basis)
    if np.linalg.cond(basis) > 1e5:
        raise measure.MeasureError("the tones are too close together for the window")
    solution, *_ = np.linalg.lstsq(basis, signal, rcond=None)
    return solution[0::2] - 1j * solution[1::2]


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


def code_gains(injected, reference, window):
    """Return ratio of each loop at its own tones, from the injected run less the run without injection."""
    tones = all_tones()
    gains = {}
    for name, loop in LOOPS.items():
        responses = []
        for column in loop["columns"]:
            grid, with_tones = resample(injected["time"], injected[column], *window)
            _, without = resample(reference["time"], reference[column], *window)
            values = phasors(grid, with_tones - without, tones)
            responses.append(values[np.isin(tones, loop["tones"])])
        gains[name] = -responses[0] / responses[1]
    return gains


def body():
    folder = bench.run_folder()
    margins = {name: [] for name in LOOPS}
    injected = measure.read_table(folder / "stability_injected.txt", COLUMNS)
    reference = measure.read_table(folder / "stability_reference.txt", COLUMNS)
    for code in CODES:
        for name, gain in code_gains(injected, reference, WINDOWS[code]).items():
            tones = LOOPS[name]["tones"]
            margin, crossover = phase_margin(tones, gain)
            margins[name].append(margin)
            for tone, value in zip(tones, gain):
                print(f"# code {code} {name} {tone / 1e6:5.1f} MHz |T| {abs(value):8.3f} "
                      f"phase {np.degrees(np.angle(value)):7.1f}")
            bench.report(f"{name}_margin_deg_code{code}", margin)
            bench.report(f"{name}_crossover_mhz_code{code}", crossover / 1e6)
    for name, loop in LOOPS.items():
        bench.report(loop["figure"], min(margins[name]))


if __name__ == "__main__":
    bench.main(body)
