import numpy as np
import pytest

from squall_tank import logic_bench
from squall_tank.measure import MeasureError

# REF rising edges at 5 ns and every 10 ns after, as in the bench
REF_RISES = 5e-9 + 10e-9 * np.arange(40)


def results(checks):
    return {name: passed for name, passed, _ in checks.results}


# Registered outputs against their REF edge

def test_ready_on_its_edge_passes(capsys):
    checks = logic_bench.Checks()
    fall = 16e-9
    ready = REF_RISES[REF_RISES > fall][17] + 0.11e-9
    logic_bench.edge_check(checks, "wake", "ready", ready, fall, REF_RISES, logic_bench.READY_EDGE)
    assert results(checks) == {"wake ready_edge": True}
    assert capsys.readouterr().out == ""


def test_ready_one_edge_early_fails(capsys):
    checks = logic_bench.Checks()
    fall = 16e-9
    ready = REF_RISES[REF_RISES > fall][16] + 0.11e-9
    logic_bench.edge_check(checks, "wake", "ready", ready, fall, REF_RISES, logic_bench.READY_EDGE)
    assert checks.failures == 1
    assert "FAIL wake ready_edge" in capsys.readouterr().out


def test_output_later_than_its_delay_fails():
    checks = logic_bench.Checks()
    fall = 16e-9
    pre = REF_RISES[REF_RISES > fall][4] + 1.5e-9
    logic_bench.edge_check(checks, "wake", "pre", pre, fall, REF_RISES, logic_bench.PRE_EDGE)
    assert checks.failures == 1


def test_edge_on_the_fall_is_not_counted():
    # a REF edge at the very instant PD falls belongs to power-down
    checks = logic_bench.Checks()
    fall = REF_RISES[1]
    ready = fall + 180e-9 + 0.11e-9
    logic_bench.edge_check(checks, "wake", "ready", ready, fall, REF_RISES, logic_bench.READY_EDGE)
    assert checks.failures == 0


def test_too_few_edges_cannot_be_judged():
    with pytest.raises(MeasureError):
        logic_bench.edge_check(logic_bench.Checks(), "wake", "ready", 400e-9, 300e-9, REF_RISES,
                               logic_bench.READY_EDGE)


# Schedule

def test_wakes_fall_their_phase_after_a_ref_edge():
    episodes = [logic_bench.Episode(f"phase{index}", (index + 0.5) * 10e-9 / 8) for index in range(8)]
    points, stop = logic_bench.schedule(episodes)
    falls = [at for at, level in points if level == 0]
    assert len(falls) == 8
    for episode, fall in zip(episodes, falls):
        phase = (fall - logic_bench.REF_FIRST) % logic_bench.REF_PERIOD
        assert phase == pytest.approx(episode.phase, abs=1e-15)
    assert stop > falls[-1] + logic_bench.WAKE
