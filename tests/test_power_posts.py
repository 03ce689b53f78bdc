import numpy as np
import pytest

from squall_tank import bench, post_pd, post_power
from squall_tank.measure import MeasureError
from tables import printed_figures, write_table

VDD = 1.32
REF_PERIOD = 10e-9


def run_body(body, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    body()
    return printed_figures(capsys.readouterr().out)


def exits_non_zero(body, folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    with pytest.raises(SystemExit) as stop:
        bench.main(body)
    return stop.value.code != 0


# Time-weighted mean

def test_time_mean_weights_uneven_steps():
    # A 1 ns step at 1 A and a long stretch at 0 A must give 1 A over 1 ns, not the sample mean.
    time = np.array([0.0, 0.2e-9, 0.4e-9, 0.6e-9, 0.8e-9, 1.0e-9, 1.0001e-9, 10e-9])
    value = np.array([1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 0.0, 0.0])
    assert post_pd.time_mean(time, value, 0.0, 10e-9) == pytest.approx(0.1 * 1.00005, rel=1e-6)


def test_time_mean_interpolates_at_the_window_ends():
    time = np.array([0.0, 10e-9])
    assert post_pd.time_mean(time, np.array([0.0, 10.0]), 2e-9, 4e-9) == pytest.approx(3.0)


def test_time_mean_outside_the_table():
    with pytest.raises(MeasureError):
        post_pd.time_mean(np.array([0.0, 1e-9]), np.array([1.0, 1.0]), 0.0, 2e-9)


# Power-down current

# unequal currents for every block, so a swapped column shows
IDLE_UA = {"core": 0.11, "tail": 0.05, "amplitude": 0.03, "bias": 0.07, "bank": 0.012, "varactor": 0.004,
           "buffer": 0.08, "logic": 0.29}


def idle_table(currents=None, stop=305e-9, parked=(2e-5, -4e-5, 1e-5), early=0.0):
    """REF at 100 MHz from 5 ns, with a charge spike at each edge on the logic that cancels over a cycle."""
    currents = IDLE_UA if currents is None else currents
    time = np.arange(0.0, stop, 10e-12)
    phase = np.mod(time - 5e-9, REF_PERIOD)
    ref = np.where((time >= 5e-9) & (phase < 0.5 * REF_PERIOD), VDD, 0.0)
    spike = np.where(phase < 0.1e-9, 50e-6, 0.0) - np.where((phase >= 5e-9) & (phase < 5.1e-9), 50e-6, 0.0)
    settling = np.where(time < 50e-9, early, 0.0)
    columns = [time, ref]
    for block in post_pd.BLOCKS:
        extra = spike if block == "logic" else settling
        columns.append(1e-6 * currents[block] + extra)
    columns += [np.full(time.shape, level) for level in parked]
    return ["time", "ref", *post_pd.BLOCKS, "outp", "outn", "ready"], columns


def test_idle_figures_split_and_total(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "pd_idle.txt", *idle_table(early=5e-6))
    figures = run_body(post_pd.body, tmp_path, monkeypatch, capsys)
    for block, current in IDLE_UA.items():
        assert figures[f"{block}_ua"] == pytest.approx(current, rel=1e-3)
    assert figures["idd_ua"] == pytest.approx(sum(IDLE_UA.values()), rel=1e-3)
    assert figures["parked_mv"] == pytest.approx(0.04, rel=1e-6)


def test_idle_current_of_opposite_sign_is_refused():
    names, columns = idle_table({block: -current for block, current in IDLE_UA.items()})
    with pytest.raises(MeasureError, match="negative"):
        post_pd.idle_figures(dict(zip(names, columns)))


def test_idle_needs_enough_whole_cycles():
    names, columns = idle_table(stop=180e-9)
    with pytest.raises(MeasureError, match="whole REF cycles"):
        post_pd.idle_figures(dict(zip(names, columns)))


def test_idle_needs_ref_running():
    names, columns = idle_table()
    columns[1] = np.zeros_like(columns[0])
    with pytest.raises(MeasureError, match="REF"):
        post_pd.idle_figures(dict(zip(names, columns)))


# Active power

def power_table(power, amplitude=0.55, freq=10.3e9):
    time = np.arange(post_power.WINDOW[0] - 2e-9, post_power.WINDOW[1] + 1e-9, 2e-12)
    tank = amplitude * np.sin(2.0 * np.pi * freq * time)
    ripple = 0.4e-3 * np.sin(2.0 * np.pi * 2.0 * freq * time)
    return ["time", "tank", "power"], [time, tank, power + ripple]


def logic_table(power, pd_fall=6e-9, ready_at=186e-9, ready_rises=1):
    """Sequencer power: power before PD falls is ten times higher, so a window started too early shows."""
    time = np.arange(0.0, 210e-9, 0.1e-9)
    pd = np.where(time < pd_fall, 1.2, 0.0)
    ready = np.where(time > ready_at, 1.2, 0.0)
    if ready_rises == 0:
        ready = np.zeros(time.shape)
    return ["time", "power", "pd", "ready"], [time, np.where(time < pd_fall, 10 * power, power), pd, ready]


@pytest.mark.parametrize("powers", [(3.1e-3, 3.6e-3), (3.6e-3, 3.1e-3)])
def test_power_takes_the_worst_end(tmp_path, monkeypatch, capsys, powers):
    for code, power in zip(post_power.CODES, powers):
        write_table(tmp_path / f"power_code{code}.txt", *power_table(power))
    write_table(tmp_path / "power_logic.txt", *logic_table(0.05e-3))
    figures = run_body(post_power.body, tmp_path, monkeypatch, capsys)
    assert figures["code0_mw"] == pytest.approx(1e3 * powers[0], rel=1e-3)
    assert figures["code7_mw"] == pytest.approx(1e3 * powers[1], rel=1e-3)
    assert figures["logic_mw"] == pytest.approx(0.05, rel=1e-3)
    assert figures["active_mw"] == pytest.approx(3.65, rel=1e-3)


def test_logic_power_needs_ready():
    names, columns = logic_table(0.05e-3, ready_rises=0)
    with pytest.raises(MeasureError, match="READY"):
        post_power.logic_power_mw(dict(zip(names, columns)))


def test_power_of_opposite_sign_is_refused():
    names, columns = power_table(-3.1e-3)
    with pytest.raises(MeasureError, match="negative"):
        post_power.running_power_mw(dict(zip(names, columns)))


def test_power_of_a_dead_tank_is_refused():
    names, columns = power_table(1.2e-3, amplitude=0.02)
    with pytest.raises(MeasureError, match="swings"):
        post_power.running_power_mw(dict(zip(names, columns)))


# Failures at the exit

@pytest.mark.parametrize("body", [post_pd.body, post_power.body])
def test_missing_table_exits_non_zero(tmp_path, monkeypatch, body):
    assert exits_non_zero(body, tmp_path, monkeypatch)


def test_garbled_idle_table_exits_non_zero(tmp_path, monkeypatch):
    header = " ".join(["time", "ref", *post_pd.BLOCKS, "outp", "outn", "ready"])
    zeros = " ".join(["0"] * len(post_pd.BLOCKS))
    (tmp_path / "pd_idle.txt").write_text(f"{header}\n0 0 {zeros} 0 0 nan\n1e-9 x {zeros} 0 0 0\n")
    assert exits_non_zero(post_pd.body, tmp_path, monkeypatch)


def test_power_table_without_its_power_column_exits_non_zero(tmp_path, monkeypatch):
    for code in post_power.CODES:
        names, columns = power_table(3e-3)
        write_table(tmp_path / f"power_code{code}.txt", names[:2], columns[:2])
    assert exits_non_zero(post_power.body, tmp_path, monkeypatch)
