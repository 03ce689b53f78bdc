import numpy as np
import pytest

from squall_tank import post_conduction, post_stability, post_start
from squall_tank.measure import MeasureError


# Conduction

def pulses(duty, points=1000, cycles=4):
    phase = np.arange(points * cycles) % points / points
    return np.where(phase < duty, np.sin(np.pi * phase / duty), 0.0) * 1e-3


def test_conduction_share_of_half_sine_pulses():
    ids = pulses(0.3)
    share, triode, margin = post_conduction.conduction(np.full(ids.size, 0.3), np.full(ids.size, 0.1), ids)
    assert share == pytest.approx(0.3 * (1 - 2 * np.arcsin(0.05) / np.pi) * 100, abs=0.3)
    assert triode == 0.0
    assert margin == pytest.approx(0.2)


def test_conduction_counts_triode_only_while_conducting():
    ids = pulses(0.5)
    vds = np.where(ids > 0.5e-3, 0.05, 0.4)
    share, triode, margin = post_conduction.conduction(vds, np.full(ids.size, 0.1), ids)
    assert 0 < triode < share
    assert margin == pytest.approx(-0.05)


def test_conduction_uses_magnitudes_for_pmos():
    ids = pulses(0.3)
    positive = post_conduction.conduction(np.full(ids.size, 0.3), np.full(ids.size, 0.1), ids)
    negative = post_conduction.conduction(np.full(ids.size, -0.3), np.full(ids.size, -0.1), -ids)
    assert positive == pytest.approx(negative)


def test_conduction_refuses_a_device_that_never_conducts():
    with pytest.raises(MeasureError):
        post_conduction.conduction(np.ones(100), np.ones(100), np.zeros(100))


def test_conduction_refuses_unequal_columns():
    with pytest.raises(MeasureError):
        post_conduction.conduction(np.ones(100), np.ones(99), np.ones(100))


# Stability

def test_phasors_find_amplitude_and_phase_of_each_tone():
    tones = post_stability.all_tones()
    low, mid, quiet = post_stability.GRID, 5 * post_stability.GRID, 3 * post_stability.GRID
    time = np.arange(70e-9, 220e-9, 1e-12)
    signal = 2e-3 * np.cos(2 * np.pi * low * time - 0.5) + 1e-3 * np.cos(2 * np.pi * mid * time + 1.0)
    values = post_stability.phasors(time, signal, tones)
    assert abs(values[list(tones).index(low)]) == pytest.approx(2e-3, rel=1e-4)
    assert np.angle(values[list(tones).index(low)]) == pytest.approx(-0.5, abs=1e-4)
    assert abs(values[list(tones).index(mid)]) == pytest.approx(1e-3, rel=1e-4)
    assert abs(values[list(tones).index(quiet)]) < 1e-8


def test_phasors_keep_an_offset_and_a_slope_out_of_the_lowest_tone():
    tones = post_stability.all_tones()
    low = post_stability.GRID
    time = np.arange(70e-9, 220e-9, 1e-12)
    drift = 1e-3 + 2e-3 * (time - 70e-9) / 150e-9
    signal = drift + 1e-4 * np.sin(2 * np.pi * low * time)
    values = post_stability.phasors(time, signal, tones)
    assert abs(values[list(tones).index(low)]) == pytest.approx(1e-4, rel=1e-3)


def test_phasors_refuse_a_tone_off_the_window_grid():
    time = np.arange(0.0, 100e-9, 1e-12)
    with pytest.raises(MeasureError):
        post_stability.phasors(time, np.sin(2 * np.pi * 12e6 * time), np.array([10e6, 12e6, 20e6]))


def test_resample_refuses_a_short_table():
    time = np.linspace(120e-9, 180e-9, 1000)
    with pytest.raises(MeasureError):
        post_stability.resample(time, np.sin(time), 100e-9, 200e-9)


def test_loop_gain_is_exact_when_either_ratio_is_ideal():
    gain = np.array([3.0 - 2.0j])
    assert post_stability.loop_gain(gain, np.array([1e12]))[0] == pytest.approx(gain[0], rel=1e-6)
    assert post_stability.loop_gain(np.array([1e12]), gain)[0] == pytest.approx(gain[0], rel=1e-6)


def single_pole_integrator(tones, crossover, extra_lag_deg):
    gain = crossover / tones * np.exp(-1j * np.pi / 2)
    return gain * np.exp(-1j * np.radians(extra_lag_deg))


TONES = np.array([6e6, 12e6, 24e6, 36e6, 51e6, 78e6, 105e6])


def test_phase_margin_of_integrator_with_extra_lag():
    margin, crossover = post_stability.phase_margin(TONES, single_pole_integrator(TONES, 20e6, 30.0))
    assert margin == pytest.approx(60.0, abs=0.5)
    assert crossover == pytest.approx(20e6, rel=0.02)


def test_phase_margin_tells_lag_apart():
    small, _ = post_stability.phase_margin(TONES, single_pole_integrator(TONES, 20e6, 10.0))
    large, _ = post_stability.phase_margin(TONES, single_pole_integrator(TONES, 20e6, 70.0))
    assert small > large


def test_phase_margin_takes_the_worst_of_several_crossings():
    # A peak lifts the gain back over unity between 36 and 78 MHz with 150 deg of lag at its far side.
    gain = single_pole_integrator(TONES, 20e6, 20.0)
    gain[4] = 1.5 * np.exp(-1j * np.radians(200.0))
    gain[5] = 0.5 * np.exp(-1j * np.radians(240.0))
    margin, crossover = post_stability.phase_margin(TONES, gain)
    assert margin < 0.0
    assert 51e6 < crossover < 78e6
    # the same crossings in the other order of severity
    gain = single_pole_integrator(TONES, 20e6, 150.0)
    gain[4] = 1.5 * np.exp(-1j * np.radians(100.0))
    gain[5] = 0.5 * np.exp(-1j * np.radians(110.0))
    margin, crossover = post_stability.phase_margin(TONES, gain)
    assert margin == pytest.approx(-60.0, abs=1.0)
    assert crossover == pytest.approx(20e6, rel=0.05)


def test_phase_margin_refuses_a_gain_that_never_crosses_unity():
    with pytest.raises(MeasureError):
        post_stability.phase_margin(TONES, np.full(TONES.size, 5.0 + 0j))


def test_phase_margin_is_wrapped_into_one_turn():
    margin, _ = post_stability.phase_margin(TONES, single_pole_integrator(TONES, 20e6, 30.0 - 360.0))
    assert margin == pytest.approx(60.0, abs=0.5)


CROSSOVERS = {"cm": 100e6, "tail": 120e6, "amplitude": 30e6}
# driver impedance against load impedance at each break, far from both ideal limits
IMPEDANCE_RATIOS = {"cm": 8.0, "tail": 0.3, "amplitude": 20.0}


def return_ratios(gain, ratio):
    """Voltage and current return ratios of a break whose driver is ratio times its load's impedance."""
    return gain * (1.0 + ratio) + ratio, gain * (1.0 + 1.0 / ratio) + 1.0 / ratio


def loop_runs(lags, start=60e-9, stop=450e-9):
    """Voltage-injected, current-injected and reference tables of three loops, each an integrator.

    Every run shares a drift and a 20 GHz ripple on every column, and the injected runs drift a little
    further, as the injection moves the loops' operating points. Each loop's tones appear in every other
    loop's columns too, as cross-coupling, which the joint fit must keep apart.
    """
    time = np.arange(start, stop, 2e-12)
    common = 5e-3 * np.exp(-time / 50e-9) + 1e-3 * np.sin(2 * np.pi * 20e9 * time)
    runs = {run: {"time": time} for run in post_stability.RUNS}
    for name, loop in post_stability.LOOPS.items():
        gain = single_pole_integrator(loop["tones"], CROSSOVERS[name], lags[name])
        ratios = return_ratios(gain, IMPEDANCE_RATIOS[name])
        for run, columns, ratio in zip(("voltage", "current"), (loop["columns"][:2], loop["columns"][2:]), ratios):
            amp = np.zeros(time.size)
            core = np.zeros(time.size)
            for tone, value in zip(loop["tones"], ratio):
                # the injected quantity splits as loop side = x / (1 + R) and amplifier side = -R x / (1 + R)
                core_phasor = 1e-3 / (1.0 + value)
                amp_phasor = -value * core_phasor
                amp += np.real(amp_phasor * np.exp(2j * np.pi * tone * time))
                core += np.real(core_phasor * np.exp(2j * np.pi * tone * time))
            for other in post_stability.LOOPS.values():
                if other is not loop:
                    for tone in other["tones"]:
                        amp += 2e-4 * np.cos(2 * np.pi * tone * time + 0.3)
            apart = 3e-4 * np.exp(-time / 120e-9)
            runs[run][columns[0]] = common + apart + amp
            runs[run][columns[1]] = common + apart + core
            other_run = "current" if run == "voltage" else "voltage"
            for column in columns:
                runs[other_run][column] = common + apart
                runs["reference"][column] = common.copy()
    return runs


def test_return_ratios_combine_into_the_loop_gain():
    gain = np.array([3.0 - 2.0j, 0.2 + 0.9j])
    voltage_ratio, current_ratio = return_ratios(gain, 5.0)
    assert post_stability.loop_gain(voltage_ratio, current_ratio) == pytest.approx(gain, rel=1e-9)
    # either ratio alone is off by far more than the margin is worth
    assert abs(np.angle(voltage_ratio[0]) - np.angle(gain[0])) > 0.1


def test_code_gains_recover_each_loop_from_one_run():
    lags = {"cm": 30.0, "tail": 50.0, "amplitude": 10.0}
    runs = loop_runs(lags)
    gains = post_stability.code_gains(runs, post_stability.WINDOWS[0])
    for name, lag in lags.items():
        margin, crossover = post_stability.phase_margin(post_stability.LOOPS[name]["tones"], gains[name])
        assert margin == pytest.approx(90.0 - lag, abs=0.5)
        assert crossover == pytest.approx(CROSSOVERS[name], rel=0.03)


def write_loop_runs(folder, lags_by_code):
    """The three tables, each holding both codes' windows, each code with its own lags."""
    from tables import write_table
    runs = {code: loop_runs(lags) for code, lags in lags_by_code.items()}
    time = runs[0]["reference"]["time"]
    for kind in post_stability.RUNS:
        columns = [time]
        for name in post_stability.COLUMNS[1:]:
            column = np.zeros(time.size)
            for code, (start, stop) in post_stability.WINDOWS.items():
                inside = (time >= start - 5e-9) & (time <= stop + 5e-9)
                column[inside] = runs[code][kind][name][inside]
            columns.append(column)
        write_table(folder / f"stability_{kind}.txt", post_stability.COLUMNS, columns)


def test_stability_body_takes_the_worse_code(tmp_path, monkeypatch, capsys):
    from tables import printed_figures
    write_loop_runs(tmp_path, {0: {"cm": 30.0, "tail": 50.0, "amplitude": 10.0},
                               7: {"cm": 40.0, "tail": 20.0, "amplitude": 25.0}})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post_stability.body()
    figures = printed_figures("\n".join(line for line in capsys.readouterr().out.splitlines()
                                         if not line.startswith("#")))
    assert figures["phase_margin_deg"] == pytest.approx(50.0, abs=0.5)
    assert figures["tail_loop_margin_deg"] == pytest.approx(40.0, abs=0.5)
    assert figures["amplitude_loop_margin_deg"] == pytest.approx(65.0, abs=0.5)


def test_stability_body_fails_without_the_reference_run(tmp_path, monkeypatch):
    write_loop_runs(tmp_path, {0: {"cm": 30.0, "tail": 50.0, "amplitude": 10.0},
                               7: {"cm": 30.0, "tail": 50.0, "amplitude": 10.0}})
    (tmp_path / "stability_reference.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        post_stability.body()


def test_stability_deck_injects_the_tones_of_the_post_script():
    import re
    from pathlib import Path
    deck = (Path(__file__).resolve().parent.parent / "benches" / "stability.sp").read_text()
    deck = deck.replace("\n+", " ")
    for name, loop in post_stability.LOOPS.items():
        line = next(line for line in deck.splitlines() if line.startswith(f".func {name}tones()"))
        omegas = np.array([float(value) for value in re.findall(r"sin\(([0-9.e+]+)\*time\)", line)])
        assert omegas / (2 * np.pi) == pytest.approx(loop["tones"], rel=1e-6)
        for source in ("v", "i"):
            assert re.search(rf"(?m)^B{name}_{source} .*\*{name}tones\(\)$", deck)


# Start margin

def resonator(frequency, core_siemens, loss_siemens=2e-3, inductance=1e-9, capacitance=250e-15):
    """Tank voltage and core current for 1 A into a parallel RLC whose core adds a conductance and 20 fF."""
    omega = 2 * np.pi * frequency
    core = -core_siemens + 1j * omega * 20e-15
    rest = loss_siemens + 1j * omega * capacitance + 1.0 / (1j * omega * inductance)
    tank = 1.0 / (core + rest)
    return tank, core * tank


@pytest.mark.parametrize("core_siemens", [3e-3, 1e-3])
def test_start_margin_of_a_known_resonator(core_siemens):
    frequency = np.linspace(6e9, 14e9, 401)
    tank, core = resonator(frequency, core_siemens)
    margin, resonance = post_start.start_margin(frequency, tank, core)
    assert margin == pytest.approx(core_siemens / 2e-3, rel=1e-6)
    assert resonance == pytest.approx(1.0 / (2 * np.pi * np.sqrt(1e-9 * 270e-15)), rel=1e-4)


def test_start_margin_worst_code_in_both_orders(tmp_path, monkeypatch, capsys):
    from tables import printed_figures, write_table
    frequency = np.linspace(6e9, 14e9, 401)
    for order in ((3e-3, 4e-3), (4e-3, 3e-3)):
        for code, siemens in zip(post_start.CODES, order):
            tank, core = resonator(frequency, siemens)
            write_table(tmp_path / f"start_code{code}.txt", post_start.COLUMNS,
                        [frequency, tank.real, tank.imag, core.real, core.imag])
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        post_start.body()
        assert printed_figures(capsys.readouterr().out)["margin"] == pytest.approx(1.5, rel=1e-6)


def test_start_margin_needs_one_resonance_in_the_sweep():
    frequency = np.linspace(12e9, 14e9, 101)
    tank, core = resonator(frequency, 3e-3)
    with pytest.raises(MeasureError):
        post_start.start_margin(frequency, tank, core)


def test_start_margin_refuses_a_lossless_rest():
    frequency = np.linspace(6e9, 14e9, 401)
    tank, core = resonator(frequency, 3e-3, loss_siemens=0.0)
    with pytest.raises(MeasureError):
        post_start.start_margin(frequency, tank, core)
