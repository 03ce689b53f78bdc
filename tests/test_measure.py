from pathlib import Path

import numpy as np
import pytest

from squall_tank import measure
from squall_tank.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def sine(freq, amplitude=0.3, stop=20e-9, step=1e-12, phase=0.37):
    time = np.arange(0.0, stop, step)
    return time, amplitude * np.sin(2 * np.pi * freq * time + phase)


# Tables

def test_table_reads_named_columns():
    table = measure.read_table(CASES / "good.txt", ["time", "v(tankn)"])
    assert table["v(tankn)"][-1] == pytest.approx(0.57)
    assert table["time"][1] == pytest.approx(1e-12)


@pytest.mark.parametrize("name", ["garbled.txt", "empty.txt", "absent.txt"])
def test_table_refuses_bad_files(name):
    with pytest.raises(MeasureError):
        measure.read_table(CASES / name, ["time", "v(tankp)"])


def test_table_refuses_missing_column():
    with pytest.raises(MeasureError):
        measure.read_table(CASES / "one_column.txt", ["time", "v(tankn)"])


# Crossings and frequency

def test_rising_and_falling_edges_differ():
    time = np.linspace(0.0, 4.0, 401)
    pulse = np.where((time > 1.0) & (time < 3.0), 1.0, -1.0)
    assert measure.crossings(time, pulse, edge="rise")[0] == pytest.approx(1.0, abs=0.011)
    assert measure.crossings(time, pulse, edge="fall")[0] == pytest.approx(3.0, abs=0.011)


@pytest.mark.parametrize("freq", [9.6e9, 10.0e9, 10.4e9])
def test_frequency_of_a_sine(freq):
    time, signal = sine(freq)
    assert measure.frequency(time, signal) == pytest.approx(freq, rel=2e-5)


def test_frequency_with_offset_and_window():
    time, signal = sine(10e9)
    freq = measure.frequency(time, signal + 0.6, start=5e-9, stop=15e-9)
    assert freq == pytest.approx(10e9, rel=2e-5)


def test_frequency_needs_cycles():
    time, signal = sine(10e9, stop=0.25e-9)
    with pytest.raises(MeasureError):
        measure.frequency(time, signal)


def test_windowed_frequency_follows_a_step():
    time = np.arange(0.0, 40e-9, 1e-12)
    phase = 2 * np.pi * np.where(time < 20e-9, 10e9 * time, 10e9 * 20e-9 + 10.1e9 * (time - 20e-9))
    centres, values = measure.windowed_frequency(time, np.sin(phase), 5e-9)
    assert values[0] == pytest.approx(10e9, rel=2e-4)
    assert values[-1] == pytest.approx(10.1e9, rel=2e-4)
    assert np.all(np.diff(centres) > 0)


def trapezoidal_record(freq, steps):
    """Time and signal of an oscillator at freq as the trapezoidal rule records it at the given steps."""
    time = np.concatenate(([0.0], np.cumsum(steps)))
    phase = np.concatenate(([0.3], 0.3 + np.cumsum(2.0 * np.arctan(np.pi * freq * steps))))
    return time, np.sin(phase)


@pytest.mark.parametrize("steps", [np.full(5000, 4e-12), np.tile([4e-12, 4e-12, 2.5e-12], 1800)])
def test_trapezoidal_frequency_gives_the_circuit_frequency_back(steps):
    time, signal = trapezoidal_record(10.2e9, steps)
    read = measure.frequency(time, signal, 2e-9, 18e-9)
    # the raw read is low by about (2 pi f h)^2 / 12, some 0.4% at 4 ps
    assert read < 10.2e9 * (1 - 2e-3)
    assert measure.trapezoidal_frequency(read, time, 2e-9, 18e-9) == pytest.approx(10.2e9, rel=1e-6)


def test_trapezoidal_frequency_uses_the_steps_inside_its_window():
    steps = np.concatenate((np.full(2500, 2e-12), np.full(2500, 4e-12)))
    time, signal = trapezoidal_record(9.7e9, steps)
    for start, stop in ((0.5e-9, 4.5e-9), (6e-9, 14e-9)):
        read = measure.frequency(time, signal, start, stop)
        assert measure.trapezoidal_frequency(read, time, start, stop) == pytest.approx(9.7e9, rel=1e-6)


@pytest.mark.parametrize("start, stop, freq", [(0.0, 20e-12, 10e9), (0.0, 10e-9, 80e9)])
def test_trapezoidal_frequency_refuses_too_few_or_too_long_steps(start, stop, freq):
    time = np.arange(0.0, 10e-9, 4e-12)
    with pytest.raises(MeasureError):
        measure.trapezoidal_frequency(freq, time, start, stop)


def test_cubic_crossings_of_a_coarse_sine():
    freq, phase = 10.9e9, 0.3
    time = np.arange(0.0, 2e-9, 4e-12)
    signal = np.sin(2 * np.pi * freq * time + phase)
    for edge, at in (("rise", 0.0), ("fall", np.pi)):
        linear = measure.crossings(time, signal, edge=edge)
        cubic = measure.crossings(time, signal, edge=edge, cubic=True)
        cycles = np.round((2 * np.pi * freq * cubic + phase - at) / (2 * np.pi))
        exact = (2 * np.pi * cycles + at - phase) / (2 * np.pi * freq)
        assert cubic.size == linear.size > 15
        assert np.max(np.abs(cubic - exact)) < 1e-3 * 4e-12
        assert np.max(np.abs(linear - exact)) > 10 * np.max(np.abs(cubic - exact))


def test_cubic_crossings_of_an_edge_stay_between_their_samples():
    time = np.linspace(0.0, 4.0, 401)
    pulse = np.where((time > 1.0) & (time < 3.0), 1.0, -1.0)
    assert measure.crossings(time, pulse, edge="rise", cubic=True)[0] == pytest.approx(1.0, abs=0.011)
    assert measure.crossings(time, pulse, edge="fall", cubic=True)[0] == pytest.approx(3.0, abs=0.011)


def test_windowed_frequency_corrects_each_window():
    steps = np.concatenate((np.full(5000, 4e-12), np.full(5000, 2e-12)))
    time, signal = trapezoidal_record(10.0e9, steps)
    _, raw = measure.windowed_frequency(time, signal, 5e-9)
    _, corrected = measure.windowed_frequency(time, signal, 5e-9, trapezoidal=True)
    assert raw[0] < 10.0e9 * (1 - 4e-3) < raw[-1]
    assert corrected == pytest.approx(np.full(corrected.size, 10.0e9), rel=1e-5)


# Envelope, ripple and settling

def test_envelope_of_a_growing_sine():
    time = np.arange(0.0, 30e-9, 1e-12)
    amplitude = 0.6 * (1 - np.exp(-time / 5e-9))
    centres, values = measure.envelope(time, amplitude * np.sin(2 * np.pi * 10e9 * time))
    expected = 0.6 * (1 - np.exp(-centres / 5e-9))
    assert np.max(np.abs(values[centres > 3e-9] - expected[centres > 3e-9])) < 0.01


def test_ripple_of_a_modulated_sine():
    time = np.arange(0.0, 100e-9, 1e-12)
    amplitude = 0.5 * (1 + 0.02 * np.sin(2 * np.pi * 50e6 * time))
    centres, values = measure.envelope(time, amplitude * np.sin(2 * np.pi * 10e9 * time))
    assert measure.ripple_pct(centres, values, 10e-9, 90e-9) == pytest.approx(4.0, abs=0.2)


def test_settled_time_of_an_exponential():
    times = np.linspace(0.0, 100e-9, 1001)
    values = 0.6 * (1 - np.exp(-times / 10e-9))
    settled = measure.settled_time(times, values, 0.6, 0.10)
    assert settled == pytest.approx(10e-9 * np.log(10), abs=0.2e-9)


def test_settled_time_sees_a_late_excursion():
    times = np.linspace(0.0, 100e-9, 101)
    values = np.full(times.shape, 0.6)
    values[70] = 0.5
    assert measure.settled_time(times, values, 0.6, 0.10) == pytest.approx(71e-9)
    values[-1] = 0.5
    assert measure.settled_time(times, values, 0.6, 0.10) is None


def test_largest_error_picks_the_worst_in_both_orders():
    times = np.array([1.0, 2.0, 3.0])
    assert measure.largest_error_pct(times, np.array([1.02, 0.95, 1.0]), 1.0, 0.0) == pytest.approx(5.0)
    assert measure.largest_error_pct(times, np.array([0.95, 1.02, 1.0]), 1.0, 0.0) == pytest.approx(5.0)


# Tuning curves

VT = np.array([0.2, 0.4, 0.6, 0.8, 1.0])


def linear_curves(tops, kvco=-0.5):
    return {code: (VT, top + kvco * (VT - 0.2)) for code, top in enumerate(tops)}


def test_covered_span_of_overlapping_codes():
    curves = linear_curves([10.8, 10.5, 10.2, 9.9, 9.6])
    low, high = measure.covered_span(curves, 10.0)
    assert low == pytest.approx(9.2)
    assert high == pytest.approx(10.8)


def test_covered_span_stops_at_a_gap():
    curves = linear_curves([11.5, 10.5, 10.2, 9.9, 9.6])
    low, high = measure.covered_span(curves, 10.0)
    assert (low, high) == (pytest.approx(9.2), pytest.approx(10.5))
    curves = linear_curves([10.8, 10.5, 10.2, 9.9, 9.0])
    low, high = measure.covered_span(curves, 10.0)
    assert (low, high) == (pytest.approx(9.5), pytest.approx(10.8))


def test_covered_span_empty_when_centre_missed():
    curves = linear_curves([12.0, 11.5])
    assert measure.covered_span(curves, 10.0) == (10.0, 10.0)


def test_overlap_of_equal_linear_codes():
    # Each code spans 0.4 GHz, the step is 0.3 GHz, so 0.1 GHz or 25% is shared on every measure.
    curves = linear_curves([10.8, 10.5, 10.2])
    assert measure.overlap_pct(curves) == pytest.approx(25.0, abs=0.2)


def test_overlap_takes_the_worst_pair_in_both_orders():
    tight_first = linear_curves([10.8, 10.45, 10.15])
    tight_last = linear_curves([10.8, 10.5, 10.15])
    assert measure.overlap_pct(tight_first) == pytest.approx(12.5, abs=0.2)
    assert measure.overlap_pct(tight_last) == pytest.approx(12.5, abs=0.2)


def test_overlap_sees_a_steep_end_on_the_next_code():
    # The shared band is 10.38 to 10.44 GHz. Code 1 crosses it at -1.2 GHz/V, in 0.05 V of its 0.8 V, while code 0
    # spends 0.53 V there and the band is 14% of code 0's span, so the answer is 6.25%.
    # Code 1's first three points lie on one line, so the monotone interpolation is exactly that line there.
    code0 = (VT, np.array([10.50, 10.45, 10.42, 10.40, 10.38]))
    code1 = (np.array([0.2, 0.3, 0.4, 0.6, 0.8, 1.0]), np.array([10.44, 10.32, 10.20, 10.10, 10.05, 10.02]))
    assert measure.overlap_pct({0: code0, 1: code1}) == pytest.approx(6.25, abs=0.1)
    assert measure.overlap_pct({0: code0, 1: code1}, vt_span=0.8) == pytest.approx(6.25, abs=0.1)


def test_overlap_is_zero_with_a_gap():
    assert measure.overlap_pct(linear_curves([11.0, 10.5])) == 0.0


def test_code_step_sign():
    assert measure.code_step(linear_curves([10.8, 10.5, 10.2])) == pytest.approx(0.3)
    assert measure.code_step(linear_curves([10.8, 10.9, 10.2])) == pytest.approx(-0.1)


def test_code_step_worst_in_both_orders():
    assert measure.code_step(linear_curves([10.8, 10.7, 10.2])) == pytest.approx(0.1)
    assert measure.code_step(linear_curves([10.8, 10.3, 10.2])) == pytest.approx(0.1)


def test_curves_need_consecutive_codes():
    curves = linear_curves([10.8, 10.5, 10.2])
    del curves[1]
    with pytest.raises(MeasureError):
        measure.covered_span(curves, 10.0)


def test_curve_refuses_nan():
    curves = linear_curves([10.8, 10.5])
    curves[1] = (VT, np.array([10.5, np.nan, 10.3, 10.2, 10.1]))
    with pytest.raises(MeasureError):
        measure.overlap_pct(curves)


def test_envelope_peak_between_samples():
    # At 2 ps a 10 GHz sine has 50 samples a cycle, so a sampled peak can read 0.2% low; the fitted vertex must not.
    time = np.arange(0.0, 10e-9, 2e-12)
    for phase in (0.0, 0.06, 0.12):
        _, values = measure.envelope(time, 0.5 * np.sin(2 * np.pi * 10.03e9 * time + phase))
        assert np.max(np.abs(values / 0.5 - 1.0)) < 2e-4


def test_monotone_interpolation_stays_between_points():
    # A C-V step sampled coarsely: a cubic spline would ring past the plateau, the monotone curve must not.
    vt = np.array([0.2, 0.35, 0.45, 0.55, 0.65, 0.75, 0.85, 1.0])
    freq = 10.4 - 0.3 * 0.5 * (1.0 + np.tanh((vt - 0.6) / 0.05))
    values = measure.monotone(vt, freq)(np.linspace(0.2, 1.0, 801))
    assert np.all(np.diff(values) <= 1e-12)
    assert values.max() <= freq.max() + 1e-12
    assert values.min() >= freq.min() - 1e-12


def test_overlap_of_a_bent_curve_against_its_exact_answer():
    # Equal curves falling as 1 - exp(-(VT - 0.2) / 0.1) over 0.3 GHz, 0.15 GHz apart. Code 1 reaches code 0's
    # band only until its curve has fallen half way, at VT = 0.2 + 0.1 ln 2, so 0.0693 V of 0.8 V (8.66%) is
    # shared there, far less than on code 0's curve (91%) or in frequency (50%).
    vt = np.array([0.2, 0.25, 0.3, 0.35, 0.45, 0.6, 0.8, 1.0])
    bend = (1.0 - np.exp(-(vt - 0.2) / 0.1)) / (1.0 - np.exp(-8.0))
    curves = {code: (vt, 10.4 - 0.15 * code - 0.3 * bend) for code in range(3)}
    exact = 100.0 * 0.1 * np.log(2.0) / 0.8
    assert measure.overlap_pct(curves, vt_span=0.8) == pytest.approx(exact, abs=0.2)


def test_code_step_between_points():
    # The two curves cross between sampled points only: at VT 0.6 the upper code's step lies 0.02 V later.
    vt = np.array([0.2, 0.4, 0.5, 0.55, 0.6, 0.65, 0.7, 0.8, 1.0])
    upper = 10.2 - 0.3 * 0.5 * (1.0 + np.tanh((vt - 0.62) / 0.03))
    lower = 10.1 - 0.3 * 0.5 * (1.0 + np.tanh((vt - 0.58) / 0.03))
    grid = np.linspace(0.2, 1.0, 80001)
    exact = np.min((10.2 - 0.15 * (1.0 + np.tanh((grid - 0.62) / 0.03))) - (10.1 - 0.15 * (1.0 + np.tanh((grid - 0.58) / 0.03))))
    assert measure.code_step({0: (vt, upper), 1: (vt, lower)}) == pytest.approx(exact, abs=0.01)


def test_held_error_takes_out_the_carrier_but_keeps_a_slip():
    time = np.arange(0, 4e-9, 2e-12)
    ripple = 0.2 + 1.5e-3 * np.sin(2 * np.pi * 20e9 * time)
    assert measure.held_error(time, ripple, 0.2, 0, 4e-9) < 0.05e-3
    slipped = ripple + np.where(time >= 2e-9, 1.2e-3, 0.0)
    assert measure.held_error(time, slipped, 0.2, 0, 4e-9) == pytest.approx(1.2e-3, abs=0.05e-3)
