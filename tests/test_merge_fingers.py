import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402


def devices(text):
    return {words[0]: words for words in (line.split() for line in text.splitlines())
            if words and words[0][0] in "XC"}


def test_parallel_fingers_become_one_device():
    text, counts = merge_fingers.merge((ROOT / "tests" / "cases" / "extracted_fingers.spice").read_text())
    merged = [words for words in devices(text).values() if words[0].startswith("X") and "sg13_lv_nmos" in words]
    assert counts["mos"] == [4, 2]
    # three 0.13 um fingers, one of them turned round, and the 0.5 um device on its own
    short = next(words for words in merged if "l=0.13u" in words)
    params = dict(word.split("=") for word in short[6:])
    assert short[1:5] == ["outp", "in", "tail", "vss"]
    assert merge_fingers.number(params["w"]) == pytest.approx(3e-6)
    assert params["ng"] == "3"
    assert merge_fingers.number(params["ad"]) == pytest.approx(0.6e-12)
    assert merge_fingers.number(params["as"]) == pytest.approx(0.3e-12)
    assert merge_fingers.number(params["pd"]) == pytest.approx(3.6e-6)
    assert any("l=0.5u" in words for words in merged)


def test_capacitors_between_the_same_nets_add_up():
    text, counts = merge_fingers.merge((ROOT / "tests" / "cases" / "extracted_fingers.spice").read_text())
    capacitors = [words for words in devices(text).values() if words[0].startswith("C")]
    assert counts["capacitors"] == [3, 2]
    to_ground = next(words for words in capacitors if set(words[1:3]) == {"outp", "vss"})
    assert merge_fingers.number(to_ground[3]) == pytest.approx(4e-15)


def test_ports_and_other_devices_are_kept():
    text, _ = merge_fingers.merge((ROOT / "tests" / "cases" / "extracted_fingers.spice").read_text())
    assert ".subckt pair outp outn in vss" in text
    assert "X5 tail vss vss rppd l=7u w=0.5u b=1 ps=0.18u" in text


def test_a_netlist_cut_off_inside_its_subcircuit_fails():
    text = (ROOT / "tests" / "cases" / "extracted_fingers.spice").read_text().replace(".ends pair\n", "")
    with pytest.raises(ValueError):
        merge_fingers.merge(text)


def test_small_couplings_go_to_ground_at_both_nets():
    text, counts = merge_fingers.merge((ROOT / "tests" / "cases" / "extracted_couplings.spice").read_text())
    capacitors = {frozenset(words[1:3]): merge_fingers.number(words[3])
                  for words in devices(text).values() if words[0].startswith("C")}
    # the 0.8 fF coupling stays; 0.2 fF and 0.05 fF land on ground at each end
    assert capacitors[frozenset({"tankp", "tankn"})] == pytest.approx(0.8e-15, rel=1e-6)
    assert capacitors[frozenset({"tankp", "vss"})] == pytest.approx(3.2e-15, rel=1e-6)
    assert capacitors[frozenset({"gate", "vss"})] == pytest.approx(0.25e-15, rel=1e-6)
    assert capacitors[frozenset({"tankn", "vss"})] == pytest.approx(0.05e-15, rel=1e-6)
    assert frozenset({"tankp", "gate"}) not in capacitors
    assert counts["capacitors"] == [4, 4]
