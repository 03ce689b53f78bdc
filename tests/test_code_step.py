import numpy as np
import pytest

from squall_tank import post_code_step
from squall_tank.measure import MeasureError
from tables import printed_figures, write_table

STEP = 1e-12


def dip_table(folder, lowest=0.1, back_at=160e-9, stop=185e-9):
    """A 10 GHz tank at 0.4 V that falls to lowest at 152 ns, climbs back by back_at and settles at 0.42 V."""
    time = np.arange(130e-9, stop, STEP)
    amplitude = np.full(time.size, 0.4)
    falling = (time >= 150e-9) & (time < 152e-9)
    amplitude[falling] = 0.4 + (lowest - 0.4) * (time[falling] - 150e-9) / 2e-9
    rising = (time >= 152e-9) & (time < back_at)
    amplitude[rising] = lowest + (0.42 - lowest) * (time[rising] - 152e-9) / (back_at - 152e-9)
    amplitude[time >= back_at] = 0.42
    tank = amplitude * np.sin(2 * np.pi * 10e9 * time)
    write_table(folder / "code_step.txt", ["time", "tank"], [time, tank])


def figures(capsys):
    return printed_figures(capsys.readouterr().out)


def test_code_step_reads_the_dip_and_its_recovery(tmp_path, monkeypatch, capsys):
    dip_table(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post_code_step.body()
    values = figures(capsys)
    assert values["before_vpk"] == pytest.approx(0.4, rel=1e-3)
    assert values["after_vpk"] == pytest.approx(0.42, rel=1e-3)
    assert values["lowest_vpk"] == pytest.approx(0.1, abs=0.01)
    # within 10% of 0.42 V once the ramp passes 0.378 V, at 158.95 ns
    assert values["recovery_ns"] == pytest.approx(8.95, abs=0.2)


@pytest.mark.parametrize("back_at, longer", [(156e-9, False), (166e-9, True)])
def test_code_step_tells_a_slow_recovery_apart(tmp_path, monkeypatch, capsys, back_at, longer):
    dip_table(tmp_path, back_at=back_at)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post_code_step.body()
    assert (figures(capsys)["recovery_ns"] > 10.0) == longer


def test_code_step_refuses_a_run_that_ends_before_its_window(tmp_path, monkeypatch):
    dip_table(tmp_path, stop=165e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        post_code_step.body()


def test_recovery_fails_while_the_envelope_is_still_off():
    centres = np.linspace(150e-9, 160e-9, 11)
    with pytest.raises(MeasureError):
        post_code_step.recovery(centres, np.full(11, 0.2), 150e-9, 0.4)
