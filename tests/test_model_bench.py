import numpy as np
import pytest

from squall_tank import model_bench
from tables import write_table


def test_phasor_reads_amplitude_and_phase_over_whole_cycles():
    time = np.arange(0.0, 20e-9, 1e-12)
    signal = 0.45 * np.cos(2 * np.pi * 10.1e9 * time - 0.3) + 0.6
    value = model_bench.phasor(time, signal, 10.1e9, 5e-9, 15e-9)
    # linear interpolation of 1 ps samples at 10 GHz reads about 0.03% low
    assert abs(value) == pytest.approx(0.45, rel=1e-3)
    assert np.angle(value) == pytest.approx(-0.3, abs=1e-3)


def test_phasor_needs_three_cycles():
    time = np.arange(0.0, 1e-9, 1e-12)
    with pytest.raises(model_bench.BenchError):
        model_bench.phasor(time, np.sin(2 * np.pi * 1e9 * time), 1e9, 0.0, 0.9e-9)


def test_coil_fit_recovers_series_rl_with_shunt_c(tmp_path):
    coil = {"l_coil": 1.0e-9, "r_coil": 5.2, "c_coil": 8e-15}
    freq = np.linspace(8e9, 12e9, 41)
    admittance = model_bench.coil_admittance(coil, freq)
    write_table(tmp_path / "coil.txt", ["frequency", "y_re", "y_im"], [freq, admittance.real, admittance.imag])
    fitted = model_bench.fit_coil(tmp_path)
    for name, value in coil.items():
        assert fitted[name] == pytest.approx(value, rel=1e-3)


def test_coil_that_is_no_series_rl_fails(tmp_path):
    freq = np.linspace(8e9, 12e9, 41)
    # a series RLC, resonating inside the fitted band
    omega = 2 * np.pi * freq
    admittance = 1.0 / (5.0 + 1j * omega * 1e-9 + 1.0 / (1j * omega * 200e-15))
    write_table(tmp_path / "coil.txt", ["frequency", "y_re", "y_im"], [freq, admittance.real, admittance.imag])
    with pytest.raises(model_bench.BenchError):
        model_bench.fit_coil(tmp_path)


def test_varactor_fit_recovers_its_curve():
    shape = [44.7, 21.2, 0.40, 0.087, 2.9]
    values = {f"c_var{index}": 1e-15 * model_bench.varactor_curve(vt, shape)
              for index, vt in enumerate(model_bench.VT_POINTS)}
    fitted, _, worst = model_bench.fit_varactor(values)
    assert worst < 0.01e-15
    assert fitted["c_var_min"] + fitted["c_var_span"] == pytest.approx(1e-15 * (shape[0] + shape[1]), rel=1e-3)
