from pathlib import Path

import numpy as np
import pytest

from squall_tank import measure, post_pd_levels
from squall_tank.measure import MeasureError

CASES = Path(__file__).parent / "cases"
VDD = 1.08
NODES = ["xmacro.xdut.xcore.xbias_vsup", "xmacro.xdut.xcore.xbias_pmir", "xmacro.tankp"]
FORCED = {"xlow": ["xmacro.xdut.xcore.xbias_vsup"], "xhigh": ["xmacro.xdut.xcore.xbias_vsup"]}
DECK = """title
.ic v(xlow.xmacro.xdut.xcore.xbias_vsup)=0 v(xlow.xmacro.xdut.xcore.xbias_pmir)=0
.ic v(xhigh.xmacro.xdut.xcore.xbias_vsup)={vdd}
+ v(xhigh.xmacro.xdut.xcore.xbias_pmir)={vdd}
.tran 100n 2u 0 10n
"""


def run(start, end, time=(0.0, 1e-6, 2e-6)):
    """Raw names and data of three copies, each node going from its start to its end level."""
    names, columns = ["time", "v(vdd)"], [np.array(time), np.full(len(time), VDD)]
    for case in post_pd_levels.CASES:
        for node in NODES:
            names.append(f"v({case}.{node})")
            columns.append(np.linspace(start[case].get(node, 0.5), end[case].get(node, 0.5), len(time)))
        names.append(f"v(n.{case}.xmacro.xdut.xcore.x1.nsg13_lv_nmos#gp)")
        columns.append(np.full(len(time), 9.0))
    return names, np.column_stack(columns)


def started(node=NODES[0]):
    return {"xop": {}, "xlow": {node: 0.0}, "xhigh": {node: VDD}}


# Raw files

def test_raw_file_gives_names_and_points():
    names, data = measure.read_raw(CASES / "ascii_raw.txt")
    assert names == ["time", "v(vdd)", "v(x1.n)"]
    assert data.shape == (2, 3)
    assert data[1, 0] == pytest.approx(1e-7)
    assert data[0, 2] == pytest.approx(0.25)
    assert data[1, 2] == pytest.approx(-3e-3)


@pytest.mark.parametrize("name", ["ascii_raw_extra_value.txt", "garbled.txt", "empty.txt", "absent.raw"])
def test_raw_file_refuses_bad_files(name):
    with pytest.raises(MeasureError):
        measure.read_raw(CASES / name)


# Forced nodes from the deck

def test_deck_forcing_is_read_with_continuation_lines():
    forced = post_pd_levels.forced_nodes(DECK)
    assert forced["xlow"] == ["xmacro.xdut.xcore.xbias_vsup", "xmacro.xdut.xcore.xbias_pmir"]
    assert forced["xhigh"] == ["xmacro.xdut.xcore.xbias_vsup", "xmacro.xdut.xcore.xbias_pmir"]


@pytest.mark.parametrize("deck", [DECK.replace("+ v(xhigh.xmacro.xdut.xcore.xbias_pmir)={vdd}\n", ""),
                                  "title\n.tran 100n 2u\n"])
def test_deck_must_force_the_same_nodes_in_both_copies(deck):
    with pytest.raises(MeasureError):
        post_pd_levels.forced_nodes(deck)


# Spread between the copies

def test_spread_of_a_node_that_keeps_its_start():
    end = {"xop": {NODES[0]: 1.05}, "xlow": {NODES[0]: 0.02}, "xhigh": {NODES[0]: VDD}}
    figures, widest = post_pd_levels.spread_figures(*run(started(), end), FORCED)
    assert widest == NODES[0]
    assert figures["spread_mv"] == pytest.approx(1060.0)
    assert figures["xbias_vsup_spread_mv"] == pytest.approx(1060.0)


@pytest.mark.parametrize("first, second", [(NODES[0], NODES[1]), (NODES[1], NODES[0])])
def test_widest_node_is_found_in_either_order(first, second):
    end = {"xop": {first: 0.30, second: 0.50}, "xlow": {first: 0.10, second: 0.45}, "xhigh": {first: 0.20, second: 0.47}}
    figures, widest = post_pd_levels.spread_figures(*run(started(), end), FORCED)
    assert widest == first
    assert figures["spread_mv"] == pytest.approx(200.0)


def test_nodes_that_return_give_no_spread():
    end = {case: {NODES[0]: 1.07} for case in post_pd_levels.CASES}
    figures, _ = post_pd_levels.spread_figures(*run(started(), end), FORCED)
    assert figures["spread_mv"] == pytest.approx(0.0, abs=1e-9)


def test_a_forcing_that_did_not_take_fails():
    start = {"xop": {}, "xlow": {NODES[0]: 0.0}, "xhigh": {NODES[0]: 0.6}}
    with pytest.raises(MeasureError):
        post_pd_levels.spread_figures(*run(start, start), FORCED)


def test_a_forced_node_missing_from_the_run_fails():
    forced = {case: ["xmacro.xdut.xcore.xbias_asup"] for case in FORCED}
    with pytest.raises(MeasureError):
        post_pd_levels.spread_figures(*run(started(), started()), forced)


def test_a_run_shorter_than_the_hold_fails():
    with pytest.raises(MeasureError):
        post_pd_levels.spread_figures(*run(started(), started(), time=(0.0, 1e-6)), FORCED)


def test_a_copy_with_missing_nodes_fails():
    names, data = run(started(), started())
    keep = [index for index, name in enumerate(names) if name != f"v(xhigh.{NODES[2]})"]
    with pytest.raises(MeasureError):
        post_pd_levels.spread_figures([names[index] for index in keep], data[:, keep], FORCED)
