import numpy as np
import pytest

from squall_tank import post_conduction, post_stability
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
    time = np.linspace(0.0, 300e-9, 30001)
    signal = 0.7 + 2e-3 * np.cos(2 * np.pi * 12.5e6 * time - 0.5) + 1e-3 * np.cos(2 * np.pi * 50e6 * time + 1.0)
    values = post_stability.phasors(time, signal)
    tones = list(post_stability.TONES)
    assert abs(values[tones.index(12.5e6)]) == pytest.approx(2e-3, rel=1e-3)
    assert np.angle(values[tones.index(12.5e6)]) == pytest.approx(-0.5, abs=1e-3)
    assert abs(values[tones.index(50e6)]) == pytest.approx(1e-3, rel=1e-3)
    assert abs(values[tones.index(25e6)]) < 1e-6


def test_phasors_refuse_a_short_table():
    time = np.linspace(70e-9, 130e-9, 1000)
    with pytest.raises(MeasureError):
        post_stability.phasors(time, np.sin(time))


def test_loop_gain_is_exact_when_either_ratio_is_ideal():
    gain = np.array([3.0 - 2.0j])
    assert post_stability.loop_gain(gain, np.array([1e12]))[0] == pytest.approx(gain[0], rel=1e-6)
    assert post_stability.loop_gain(np.array([1e12]), gain)[0] == pytest.approx(gain[0], rel=1e-6)


def single_pole_integrator(tones, crossover, extra_lag_deg):
    gain = crossover / tones * np.exp(-1j * np.pi / 2)
    return gain * np.exp(-1j * np.radians(extra_lag_deg))


def test_phase_margin_of_integrator_with_extra_lag():
    tones = post_stability.TONES
    margin, crossover = post_stability.phase_margin(tones, single_pole_integrator(tones, 20e6, 30.0))
    assert margin == pytest.approx(60.0, abs=0.5)
    assert crossover == pytest.approx(20e6, rel=0.02)


def test_phase_margin_tells_lag_apart():
    tones = post_stability.TONES
    small, _ = post_stability.phase_margin(tones, single_pole_integrator(tones, 20e6, 10.0))
    large, _ = post_stability.phase_margin(tones, single_pole_integrator(tones, 20e6, 70.0))
    assert small > large


def test_phase_margin_refuses_a_gain_that_never_crosses_unity():
    tones = post_stability.TONES
    with pytest.raises(MeasureError):
        post_stability.phase_margin(tones, np.full(tones.size, 5.0 + 0j))


def test_phase_margin_is_wrapped_into_one_turn():
    tones = post_stability.TONES
    margin, _ = post_stability.phase_margin(tones, single_pole_integrator(tones, 20e6, 30.0 - 360.0))
    assert margin == pytest.approx(60.0, abs=0.5)
