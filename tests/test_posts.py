import math

import numpy as np
import pytest

from squall_tank import bench, post_amplitude, post_core, post_tune, post_wake
from squall_tank.measure import MeasureError
from tables import printed_figures, write_table

VDD = 1.2

# Every waveform here is sampled at 4 ps, the oscillator benches' step.
STEP = 4e-12


def tone(time, freq, amplitude):
    """Sine whose frequency and amplitude may change from sample to sample, with continuous phase.

    The phase turns 2 atan(pi f h) a step, as a trapezoidal-rule run of an oscillator at frequency f records it.
    """
    phase = np.cumsum(2.0 * np.arctan(np.pi * np.broadcast_to(freq, time.shape) * STEP))
    return amplitude * np.sin(phase)


# Settled points

def test_settled_point_gives_frequency_and_peak_amplitude():
    time = np.arange(0.0, 20e-9, STEP)
    freq, amplitude, freq_drift, amplitude_drift = bench.settled_point(time, tone(time, 10.3e9, 0.45), 4e-9, 12e-9)
    assert freq == pytest.approx(10.3e9, rel=1e-5)
    assert amplitude == pytest.approx(0.45, rel=3e-3)
    assert freq_drift < 1e-3
    assert amplitude_drift < 1e-3


def test_settled_point_ignores_what_lies_outside_its_window():
    time = np.arange(0.0, 20e-9, STEP)
    inside = (time >= 4e-9) & (time < 12e-9)
    signal = tone(time, np.where(inside, 9.8e9, 10.6e9), np.where(inside, 0.35, 0.7))
    freq, amplitude, _, _ = bench.settled_point(time, signal, 4e-9, 12e-9)
    assert freq == pytest.approx(9.8e9, rel=1e-4)
    assert amplitude == pytest.approx(0.35, rel=3e-3)


@pytest.mark.parametrize("change", [1e-3, -1e-3])
def test_settled_point_drift_of_a_frequency_step(change):
    time = np.arange(0.0, 20e-9, STEP)
    signal = tone(time, np.where(time < 8e-9, 10.3e9, 10.3e9 * (1.0 + change)), 0.5)
    freq, _, freq_drift, amplitude_drift = bench.settled_point(time, signal, 4e-9, 12e-9)
    assert freq_drift == pytest.approx(0.1, abs=2e-3)
    assert amplitude_drift < 0.01
    assert freq == pytest.approx(10.3e9 * (1.0 + 0.5 * change), rel=1e-4)


def test_settled_point_drift_of_an_amplitude_step():
    time = np.arange(0.0, 20e-9, STEP)
    signal = tone(time, 10e9, np.where(time < 8e-9, 0.5, 0.49))
    _, amplitude, freq_drift, amplitude_drift = bench.settled_point(time, signal, 4e-9, 12e-9)
    assert amplitude_drift == pytest.approx(2.0, abs=0.01)
    assert freq_drift < 1e-3
    assert amplitude == pytest.approx(0.495, rel=3e-3)


# Wake-up

PD_FALL = 12e-9
TIME_CONSTANT = 10e-9
FINAL_VPK = 0.6


def wake_table(freq=10e9, ready_at=80e-9, ripple=0.0, bump=0.0, chirp=0.0, swings=(0.8, 0.7), stop=320e-9,
               early=(0.0, 0.0)):
    """One wake-up with every time counted from PD's fall.

    The envelope rises as 1 - exp(-t / 10 ns) and holds from 100 ns. On request it carries a 40 MHz AM ripple
    from 100 ns, a frequency bump from 160 to 200 ns, or a frequency error that decays with 20 ns. Before READY
    the outputs sit at the early levels (parked low by default), and swing by the given amounts after it.
    """
    time = np.arange(0.0, stop, STEP)
    since = time - PD_FALL
    running = since >= 0.0
    held = np.clip(since, 0.0, None)

    amplitude = FINAL_VPK * np.where(held < 100e-9, 1.0 - np.exp(-held / TIME_CONSTANT), 1.0)
    amplitude *= 1.0 + np.where(held >= 100e-9, ripple * np.sin(2.0 * np.pi * 40e6 * (held - 100e-9)), 0.0)
    bumped = (held >= 160e-9) & (held < 200e-9)
    instant = freq * (1.0 + bump * bumped + chirp * np.exp(-held / 20e-9))
    wave = tone(time, np.where(running, instant, 0.0), 1.0)
    table = {"time": time, "tank": np.where(running, amplitude, 0.0) * wave}

    # 50 ps edges, centred on the nominal times
    table["pd"] = VDD * np.clip(0.5 - since / 50e-12, 0.0, 1.0)
    table["ready"] = VDD * np.clip(0.5 + (since - ready_at) / 50e-12, 0.0, 1.0)

    square = np.tanh(4.0 * wave) / np.tanh(4.0)
    after_ready = since >= ready_at
    for name, swing, sign, level in (("outp", swings[0], 1.0, early[0]), ("outn", swings[1], -1.0, early[1])):
        table[name] = np.where(after_ready, 0.5 * VDD + sign * 0.5 * swing * square, level)
    return table


def test_wake_of_a_clean_start():
    figures = post_wake.wake_figures(wake_table(), VDD)
    settle = TIME_CONSTANT * math.log(10.0)
    assert figures["final_vpk"] == pytest.approx(FINAL_VPK, rel=3e-3)
    assert figures["settled_ns"] == pytest.approx(1e9 * settle, abs=0.15)
    assert figures["ready_ns"] == pytest.approx(80.0, abs=1e-3)
    assert figures["ready_after_settle_ns"] == pytest.approx(80.0 - 1e9 * settle, abs=0.15)
    assert figures["amplitude_error_pct"] < 0.05
    assert figures["frequency_error_pct"] < 1e-3
    assert figures["ripple_pct"] < 0.05
    assert figures["output_ghz"] == pytest.approx(10.0, rel=1e-5)
    # the smaller of the two single-ended swings, never the differential one
    assert figures["output_swing_pct"] == pytest.approx(100.0 * 0.7 / VDD, rel=1e-3)


@pytest.mark.parametrize("early", [(0.7, 0.02), (0.02, 0.7)])
def test_wake_outputs_before_ready_take_the_higher(early):
    figures = post_wake.wake_figures(wake_table(early=early), VDD)
    assert figures["parked_before_ready_mv"] == pytest.approx(700.0, abs=1e-6)


def test_wake_outputs_parked_until_ready():
    assert post_wake.wake_figures(wake_table(), VDD)["parked_before_ready_mv"] < 1e-6


def test_wake_ready_before_settling_is_negative():
    figures = post_wake.wake_figures(wake_table(ready_at=15e-9), VDD)
    assert figures["ready_ns"] == pytest.approx(15.0, abs=1e-3)
    assert figures["ready_after_settle_ns"] == pytest.approx(15.0 - 1e9 * TIME_CONSTANT * math.log(10.0), abs=0.15)


def test_wake_ripple_and_amplitude_error():
    # 1% AM gives 2% peak to peak over the mean, and 1% against the final value
    figures = post_wake.wake_figures(wake_table(ripple=0.01), VDD)
    assert figures["ripple_pct"] == pytest.approx(2.0, abs=0.02)
    assert figures["amplitude_error_pct"] == pytest.approx(1.0, abs=0.02)


def test_wake_frequency_error_and_output_frequency():
    figures = post_wake.wake_figures(wake_table(bump=1e-3), VDD)
    assert figures["frequency_error_pct"] == pytest.approx(0.1, abs=1e-3)
    # The output is counted over whole cycles from READY (80 ns) to the end of the record (308 ns), so the 40 ns
    # bump adds 0.1% x 40 / 228.
    assert figures["output_ghz"] == pytest.approx(10.0 * (1.0 + 1e-3 * 40.0 / 228.0), rel=2e-5)
    # the frequency bump alone shifts the sampled peaks of a 2 ps record by up to 0.2%
    assert figures["ripple_pct"] < 0.3


def test_wake_settling_set_by_frequency():
    # A 1% error decaying with 20 ns, averaged over 10 ns windows, is within 0.2% from about 32.4 ns; the next
    # window centre comes at most 10 ns later.
    figures = post_wake.wake_figures(wake_table(chirp=0.01), VDD)
    assert 32.4 < figures["settled_ns"] <= 42.5
    assert figures["ready_after_settle_ns"] == pytest.approx(80.0 - figures["settled_ns"])


def test_wake_output_swing_after_ready_only():
    figures = post_wake.wake_figures(wake_table(swings=(0.9, 1.0)), VDD)
    assert figures["output_swing_pct"] == pytest.approx(75.0, rel=1e-3)


def test_wake_without_ready():
    table = wake_table()
    table["ready"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        post_wake.wake_figures(table, VDD)


def test_wake_with_pd_falling_twice():
    table = wake_table()
    pulse = (table["time"] > 200e-9) & (table["time"] < 201e-9)
    table["pd"] = np.where(pulse, VDD, table["pd"])
    with pytest.raises(MeasureError):
        post_wake.wake_figures(table, VDD)


@pytest.mark.filterwarnings("ignore:Mean of empty slice", "ignore:invalid value")
def test_wake_too_short_for_the_final_window():
    with pytest.raises(MeasureError):
        post_wake.wake_figures(wake_table(stop=250e-9), VDD)


def test_wake_body_takes_the_worst_code(tmp_path, monkeypatch, capsys):
    names = ["time", "tank", "outp", "outn", "pd", "ready"]
    setups = {3: dict(freq=10.0e9, ready_at=60e-9, swings=(0.8, 0.8)),
              0: dict(freq=10.4e9, ready_at=90e-9, swings=(0.75, 0.8)),
              7: dict(freq=9.6e9, ready_at=40e-9, swings=(0.8, 0.85))}
    for code, setup in setups.items():
        table = wake_table(stop=314e-9, **setup)
        write_table(tmp_path / f"wake_code{code}.txt", names, [table[name] for name in names])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))

    post_wake.body()
    figures = printed_figures(capsys.readouterr().out)
    settle = 1e9 * TIME_CONSTANT * math.log(10.0)
    assert figures["ready_ns"] == pytest.approx(90.0, abs=1e-3)
    assert figures["ready_after_settle_ns"] == pytest.approx(40.0 - settle, abs=0.15)
    assert figures["output_swing_pct"] == pytest.approx(100.0 * 0.75 / VDD, rel=1e-3)
    assert figures["output_ghz"] == pytest.approx(10.0, rel=1e-5)
    assert figures["code0_output_ghz"] == pytest.approx(10.4, rel=1e-5)
    assert figures["code7_output_ghz"] == pytest.approx(9.6, rel=1e-5)
    assert figures["code3_final_vpk"] == pytest.approx(FINAL_VPK, rel=3e-3)


def test_wake_body_needs_vdd(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(SystemExit) as stop:
        bench.main(post_wake.body)
    assert stop.value.code != 0


# Tuning curves

def tune_top_ghz(code):
    return 10.9 - 0.15 * code


KVCO_GHZ_PER_V = -0.25
DRIFT_CODE, DRIFT_VT = 5, 0.65


def write_tune_tables(folder, vt_slip=None, slip=0.2):
    """Eight codes in one record, each a line of -0.25 GHz/V falling 0.15 GHz a code, 0.2 GHz over VT 0.2 to 1.0 V.

    The part of each VT step before its measurement window runs 50 MHz high at 1.2 times the amplitude, so a
    window taken too early shows. One point steps its amplitude up by 1% halfway through its window.
    """
    time = np.arange(post_tune.FIRST + post_tune.SETTLE - 2e-9, post_tune.FIRST + 8 * post_tune.PERIOD, STEP)
    freq = np.full(time.shape, 10e9)
    amplitude = np.full(time.shape, 0.5)
    vt_column = np.full(time.shape, 0.2)
    for code in range(8):
        for index, (vt, start, stop) in enumerate(post_tune.point_windows(code)):
            # a point's steps take effect just after its window closes, so the sample at stop is its own
            segment = (time >= stop - post_tune.STEP + 0.5 * STEP) & (time < stop + 0.5 * STEP)
            early = segment & (time < start)
            level = 0.5 + 0.01 * code
            settled_freq = 1e9 * (tune_top_ghz(code) + KVCO_GHZ_PER_V * (vt - 0.2))
            freq[segment] = settled_freq + np.where(early[segment], 50e6, 0.0)
            amplitude[segment] = np.where(early[segment], 1.2 * level, level)
            vt_column[segment] = vt
            if (code, vt) == (DRIFT_CODE, DRIFT_VT):
                late = segment & (time >= stop - 0.5 * post_tune.MEASURE)
                amplitude[late] = 1.01 * level
    if vt_slip is not None:
        # the pin slips for 0.9 ns, as a VT step that has not settled would
        vt_column[(time >= vt_slip) & (time < vt_slip + 0.9e-9)] += slip
    write_table(folder / "tune.txt", ["time", "tank", "vt_pin"], [time, tone(time, freq, amplitude), vt_column])


def test_tune_body_figures(tmp_path, monkeypatch, capsys):
    write_tune_tables(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    post_tune.body()
    figures = printed_figures(capsys.readouterr().out)
    assert figures["f_high_ghz"] == pytest.approx(10.9, abs=1e-4)
    assert figures["f_low_ghz"] == pytest.approx(tune_top_ghz(7) - 0.2, abs=1e-4)
    # each code spans 0.2 GHz and the next starts 0.15 GHz lower, so a quarter is shared
    assert figures["overlap_pct"] == pytest.approx(25.0, abs=0.2)
    assert figures["code_step_mhz"] == pytest.approx(150.0, abs=0.1)
    assert figures["amplitude_drift_pct"] == pytest.approx(1.0, abs=0.01)
    assert figures["freq_drift_pct"] < 0.01
    for code in (0, 3, 7):
        assert figures[f"kvco_code{code}_ghz_per_v"] == pytest.approx(KVCO_GHZ_PER_V, abs=1e-4)

    rows = (tmp_path / "tune_curves.csv").read_text().split()
    assert rows[0] == "code,vt_v,f_ghz,tank_vpk,freq_drift_pct,amplitude_drift_pct,pin_error_mv"
    assert len(rows) == 1 + 8 * len(post_tune.VT_POINTS)
    index = post_tune.VT_POINTS.index(DRIFT_VT)
    code, vt, freq, amplitude, _, drift, _ = (float(word) for word in rows[1 + 8 * DRIFT_CODE + index].split(","))
    assert (code, vt) == (DRIFT_CODE, DRIFT_VT)
    assert freq == pytest.approx(tune_top_ghz(DRIFT_CODE) + KVCO_GHZ_PER_V * (DRIFT_VT - 0.2), abs=1e-4)
    assert amplitude == pytest.approx(0.5 * (0.55 + 1.01 * 0.55), rel=3e-3)
    assert drift == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("slip_mv, fails", [(1.5, True), (-1.5, True), (0.5, False)])
def test_tune_holds_the_vt_pin_within_a_millivolt(tmp_path, monkeypatch, capsys, slip_mv, fails):
    _, start, stop = list(post_tune.point_windows(6))[4]
    write_tune_tables(tmp_path, vt_slip=0.5 * (start + stop), slip=1e-3 * slip_mv)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    if fails:
        with pytest.raises(MeasureError):
            post_tune.body()
        return
    post_tune.body()
    assert printed_figures(capsys.readouterr().out)["pin_error_mv"] == pytest.approx(slip_mv, abs=1e-6)


def test_tune_refuses_a_window_where_vt_is_not_held(tmp_path, monkeypatch):
    _, start, stop = list(post_tune.point_windows(4))[2]
    write_tune_tables(tmp_path, vt_slip=0.5 * (start + stop))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        post_tune.body()


# Band-end amplitude

def write_ends_table(path, freqs, amplitudes, drift=0.0, vt_error=0.0):
    """VT 1.0 V until the first window ends, then 0.2 V, with 0.7 V outside the measurement windows.

    On request the second half of the 0.2 V window steps its amplitude by a share, or the pin misses VT.
    """
    (_, first_start, first_stop), (_, second_start, last_stop) = post_amplitude.POINTS
    time = np.arange(first_start - 2e-9, last_stop, STEP)
    freq = np.where(time < first_stop, freqs[0], freqs[1])
    vt_pin = np.where(time < first_stop + 1e-9, 1.0, 0.2) + vt_error
    amplitude = np.full(time.shape, 0.7)
    for (_, start, stop), level in zip(post_amplitude.POINTS, amplitudes):
        amplitude[(time >= start) & (time < stop)] = level
    late = time >= 0.5 * (second_start + last_stop)
    amplitude[late] *= 1.0 + drift
    write_table(path, ["time", "tank", "vt_pin"], [time, tone(time, freq, amplitude), vt_pin])


@pytest.mark.parametrize("levels", [((0.46, 0.41), (0.52, 0.57)), ((0.41, 0.46), (0.57, 0.52))])
def test_amplitude_body_takes_the_least_point_in_both_orders(tmp_path, monkeypatch, capsys, levels):
    code7, code0 = levels
    write_ends_table(tmp_path / "ends_code0.txt", (10.5e9, 10.3e9), code0)
    write_ends_table(tmp_path / "ends_code7.txt", (9.7e9, 9.5e9), code7)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    post_amplitude.body()
    figures = printed_figures(capsys.readouterr().out)
    assert figures["tank_vpk"] == pytest.approx(0.41, rel=3e-3)
    assert figures["code0_vpk"] == pytest.approx(0.52, rel=3e-3)
    assert figures["code7_vt10_vpk"] == pytest.approx(code7[0], rel=3e-3)
    assert figures["code7_vt02_vpk"] == pytest.approx(code7[1], rel=3e-3)
    assert figures["amplitude_drift_pct"] < 0.05


def test_amplitude_drift_of_a_late_step(tmp_path, monkeypatch, capsys):
    write_ends_table(tmp_path / "ends_code0.txt", (10.5e9, 10.3e9), (0.52, 0.57))
    write_ends_table(tmp_path / "ends_code7.txt", (9.7e9, 9.5e9), (0.46, 0.41), drift=-0.02)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post_amplitude.body()
    assert printed_figures(capsys.readouterr().out)["amplitude_drift_pct"] == pytest.approx(2.0, abs=0.02)


def test_amplitude_refuses_a_vt_pin_off_its_point(tmp_path, monkeypatch):
    write_ends_table(tmp_path / "ends_code0.txt", (10.5e9, 10.3e9), (0.52, 0.57), vt_error=2e-3)
    write_ends_table(tmp_path / "ends_code7.txt", (9.7e9, 9.5e9), (0.46, 0.41))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        post_amplitude.body()


# Failures at the exit

@pytest.mark.parametrize("body", [post_tune.body, post_amplitude.body])
def test_missing_table_exits_non_zero(tmp_path, monkeypatch, body):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        bench.main(body)
    assert stop.value.code != 0


def test_missing_run_folder_exits_non_zero(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        bench.main(post_tune.body)
    assert stop.value.code != 0


def test_wake_ends_splits_two_wake_ups(tmp_path, monkeypatch, capsys):
    # Code 0 wakes first and is powered down again before the split; a dead tank after the final window must
    # not reach any figure. Code 7 wakes after the split with a later READY.
    first = wake_table(ready_at=80e-9, stop=post_wake.ENDS_SPLIT)
    beyond = first["time"] - PD_FALL > post_wake.ENDS_FINAL[1] + 5e-9
    first["tank"][beyond] = 0.0
    second = wake_table(freq=9.0e9, ready_at=120e-9, swings=(0.8, 0.76), stop=330e-9)
    second["time"] = second["time"] + post_wake.ENDS_SPLIT + 2e-9
    names = ["time", "tank", "outp", "outn", "pd", "ready"]
    columns = [np.concatenate((first[name], second[name])) for name in names]
    write_table(tmp_path / "wake_ends.txt", names, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))

    post_wake.body_ends()
    figures = printed_figures(capsys.readouterr().out)
    assert figures["ready_ns"] == pytest.approx(120.0, abs=1e-3)
    assert figures["amplitude_error_pct"] < 0.5
    assert figures["code0_output_ghz"] == pytest.approx(10.0, rel=1e-5)
    assert figures["code7_output_ghz"] == pytest.approx(9.0, rel=1e-5)
    assert "output_ghz" not in figures


# Drawn core alone

def test_core_body_reads_its_window(tmp_path, monkeypatch, capsys):
    start, stop = post_core.WINDOW
    time = np.arange(start - 20e-9, stop, STEP)
    inside = time >= start
    signal = tone(time, np.where(inside, 9.93e9, 10.5e9), np.where(inside, 0.44, 0.8))
    write_table(tmp_path / "core.txt", ["time", "tank"], [time, signal])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post_core.body()
    figures = printed_figures(capsys.readouterr().out)
    assert figures["frequency_ghz"] == pytest.approx(9.93, rel=1e-4)
    assert figures["tank_vpk"] == pytest.approx(0.44, rel=3e-3)
    assert figures["freq_drift_pct"] < 0.01


def test_core_body_fails_without_oscillation(tmp_path, monkeypatch):
    start, stop = post_core.WINDOW
    time = np.arange(start - 20e-9, stop, STEP)
    write_table(tmp_path / "core.txt", ["time", "tank"], [time, 1e-6 * np.ones(time.size)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop_exit:
        bench.main(post_core.body)
    assert stop_exit.value.code != 0
