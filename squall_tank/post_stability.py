"""Phase margin of the common-mode loop from the two injections at VBP, codes 0 and 7."""

import numpy as np

from squall_tank import bench, measure

CODES = (0, 7)
TONES = np.array([12.5e6, 25e6, 37.5e6, 50e6, 75e6])
WINDOW = (70e-9, 150e-9)


def phasors(time, signal, tones=TONES, start=WINDOW[0], stop=WINDOW[1]):
    """Complex amplitude of each tone over [start, stop], which must hold whole cycles of every tone.

    The simulator's own time steps are resampled onto an even grid first.
    """
    if time[0] > start + 0.1e-9 or time[-1] < stop - 0.1e-9 or time.size < 100:
        raise measure.MeasureError("the lock-in window is not covered by the table")
    uniform = np.linspace(start, stop, 20001)[:-1]
    signal = np.interp(uniform, time, signal)
    signal, time = signal - signal.mean(), uniform
    weights = np.exp(-2j * np.pi * np.outer(tones, time))
    return 2.0 * (weights * signal).mean(axis=1)


def loop_gain(voltage_ratio, current_ratio):
    """Loop gain from the voltage and current return ratios (Middlebrook's combination)."""
    return (voltage_ratio * current_ratio - 1.0) / (voltage_ratio + current_ratio + 2.0)


def phase_margin(tones, gain):
    """Phase margin (deg) and crossover (Hz), interpolated in log frequency between the tones."""
    magnitude = np.abs(gain)
    below = np.nonzero((magnitude[:-1] >= 1.0) & (magnitude[1:] < 1.0))[0]
    if below.size == 0:
        raise measure.MeasureError("loop gain does not cross unity between the tones")
    k = below[0]
    share = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
    phase = np.unwrap(np.angle(gain))
    crossing_phase = phase[k] + share * (phase[k + 1] - phase[k])
    crossover = np.exp(np.log(tones[k]) + share * (np.log(tones[k + 1]) - np.log(tones[k])))
    margin = (180.0 + np.degrees(crossing_phase) + 180.0) % 360.0 - 180.0
    return margin, crossover


def code_gain(folder, code):
    columns = ["time", "amp", "core", "iamp", "icore"]
    voltage = measure.read_table(folder / f"stability_code{code}_voltage.txt", columns)
    current = measure.read_table(folder / f"stability_code{code}_current.txt", columns)
    voltage_ratio = -phasors(voltage["time"], voltage["amp"]) / phasors(voltage["time"], voltage["core"])
    current_ratio = -phasors(current["time"], current["iamp"]) / phasors(current["time"], current["icore"])
    return loop_gain(voltage_ratio, current_ratio)


def body():
    folder = bench.run_folder()
    margins = {}
    for code in CODES:
        gain = code_gain(folder, code)
        margins[code] = phase_margin(TONES, gain)
        for tone, value in zip(TONES, gain):
            print(f"# code {code} {tone / 1e6:4.0f} MHz |T| {abs(value):8.3f} phase {np.degrees(np.angle(value)):7.1f}")
    bench.report("phase_margin_deg", min(margin for margin, _ in margins.values()))
    for code, (margin, crossover) in margins.items():
        bench.report(f"phase_margin_deg_code{code}", margin)
        bench.report(f"crossover_mhz_code{code}", crossover / 1e6)


if __name__ == "__main__":
    bench.main(body)
