import math

import numpy as np
import pytest

from squall_tank import post_noise
from squall_tank.measure import MeasureError

TEMP_K = 300.0
FOUR_KT = 4.0 * post_noise.BOLTZMANN * TEMP_K


def parallel_tank(freq, resistance=400.0, inductance=1e-9, capacitance=200e-15):
    omega = 2.0 * np.pi * freq
    return 1.0 / (1.0 / resistance + 1j * omega * capacitance + 1.0 / (1j * omega * inductance))


def write(path, names, columns):
    rows = np.column_stack(columns)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows))


# Leeson

def test_leeson_matches_hand_value():
    # Ps = 0.5^2 / 1000 = 2.5e-4 W, 2FkT/Ps = 6.6271e-17, (1e10 / 2e7)^2 = 2.5e5, product 1.6568e-11
    value = post_noise.leeson_dbc(1e6, 10e9, 10.0, 500.0, 0.5, 2.0, TEMP_K)
    assert value == pytest.approx(-107.8073, abs=0.01)


def test_leeson_falls_20_db_a_decade():
    near = post_noise.leeson_dbc(1e6, 10e9, 10.0, 500.0, 0.5, 2.0, TEMP_K)
    far = post_noise.leeson_dbc(10e6, 10e9, 10.0, 500.0, 0.5, 2.0, TEMP_K)
    assert near - far == pytest.approx(20.0)


@pytest.mark.parametrize("index", range(7))
def test_leeson_refuses_non_positive_input(index):
    values = [1e6, 10e9, 10.0, 500.0, 0.5, 2.0, TEMP_K]
    values[index] = 0.0
    with pytest.raises(MeasureError):
        post_noise.leeson_dbc(*values)


# Resonator

def test_resonator_at_its_own_resonance():
    freq = np.linspace(6e9, 14e9, 4001)
    f_res = 1.0 / (2.0 * math.pi * math.sqrt(1e-9 * 200e-15))
    rp, q = post_noise.resonator_at(freq, parallel_tank(freq), f_res)
    assert rp == pytest.approx(400.0, rel=1e-3)
    assert q == pytest.approx(400.0 * math.sqrt(200e-15 / 1e-9), rel=1e-3)


def test_resonator_pulled_to_a_lower_frequency():
    freq = np.linspace(6e9, 14e9, 4001)
    f_run = 10e9
    rp, q = post_noise.resonator_at(freq, parallel_tank(freq), f_run)
    omega = 2.0 * math.pi * f_run
    assert rp == pytest.approx(400.0, rel=1e-3)
    assert q == pytest.approx(400.0 / (omega * 1e-9), rel=1e-3)


def test_resonator_refuses_a_frequency_outside_the_sweep():
    freq = np.linspace(6e9, 14e9, 401)
    with pytest.raises(MeasureError):
        post_noise.resonator_at(freq, parallel_tank(freq), 15e9)


def test_thermal_tank_has_unit_noise_factor():
    freq = np.linspace(6e9, 14e9, 401)
    impedance = parallel_tank(freq)
    density = np.sqrt(FOUR_KT * impedance.real)
    assert post_noise.tank_noise_factor(freq, impedance, density, 10e9, TEMP_K) == pytest.approx(1.0, rel=1e-3)


def test_pair_gamma():
    density = math.sqrt(FOUR_KT * 1.2 * 8e-3)
    assert post_noise.pair_gamma(5e-3, 3e-3, density / math.sqrt(2), density / math.sqrt(2), TEMP_K) == pytest.approx(1.2)


# Whole post script

@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    freq = np.linspace(6e9, 14e9, 401)
    impedance = parallel_tank(freq)
    write(tmp_path / "noise_tank_z.txt", ["frequency", "zreal", "zimag"], [freq, impedance.real, impedance.imag])
    write(tmp_path / "noise_tank_sv.txt", ["frequency", "tank_noise"], [freq, np.sqrt(2 * FOUR_KT * impedance.real)])
    write(tmp_path / "noise_probe_gm.txt", ["vdd", "gm_nmos", "gm_pmos"], [[1.2], [5e-3], [3e-3]])
    probe = np.linspace(8e9, 12e9, 5)
    density = np.full(probe.shape, math.sqrt(FOUR_KT * 4e-3))
    write(tmp_path / "noise_probe_id.txt", ["frequency", "nmos_noise", "pmos_noise"], [probe, density, density])
    time = np.arange(post_noise.SETTLED[0] - 2e-9, post_noise.SETTLED[1], 1e-12)
    # a trapezoidal-rule record of a 10 GHz tank, whose phase turns 2 atan(pi f h) a step
    phase = 2 * np.arctan(np.pi * 10e9 * 1e-12) * np.arange(time.size)
    write(tmp_path / "noise_tran.txt", ["time", "tank"], [time, 0.6 * np.sin(phase)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", str(TEMP_K - 273.15))
    return tmp_path


def figures(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if "=" in line)}


def test_post_script_reports_every_figure(run_folder, capsys):
    post_noise.body()
    values = figures(capsys.readouterr().out)
    assert values["noise_factor"] == pytest.approx(3.0, rel=1e-2)
    assert values["f0_ghz"] == pytest.approx(10.0, rel=1e-4)
    assert values["amplitude_vpk"] == pytest.approx(0.6, rel=1e-3)
    expected = post_noise.leeson_dbc(1e6, 10e9, values["tank_q"], 400.0, 0.6, 3.0, TEMP_K)
    assert values["phase_noise_dbc"] == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("name", ["noise_tank_z.txt", "noise_tran.txt", "noise_probe_gm.txt"])
def test_post_script_fails_on_missing_table(run_folder, name):
    (run_folder / name).unlink()
    with pytest.raises(SystemExit) as stop:
        post_noise.bench.main(post_noise.body)
    assert stop.value.code != 0


def test_post_script_fails_on_garbled_table(run_folder):
    path = run_folder / "noise_tank_sv.txt"
    path.write_text(path.read_text().replace("e+09", "e+09 x", 1))
    with pytest.raises(SystemExit) as stop:
        post_noise.bench.main(post_noise.body)
    assert stop.value.code != 0


def test_post_script_needs_the_temperature(run_folder, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(SystemExit) as stop:
        post_noise.bench.main(post_noise.body)
    assert stop.value.code != 0
