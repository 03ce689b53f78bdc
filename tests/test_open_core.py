import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import open_core  # noqa: E402


def test_opened_core_joins_back_into_vco_core():
    text = open_core.open_core(ROOT / "circuits")
    opened = {fields[0]: fields[1:] for fields in (line.split() for line in text.splitlines())
              if fields and fields[0].startswith("X")}
    _, body = open_core.read_subckt(ROOT / "circuits" / "vco_core.spice", "vco_core")
    back = {"core_tankp": "tankp", "core_tankn": "tankn", "vbn_amp": "vbn", "vbn_core": "vbn", "vbp_amp": "vbp",
            "vbp_core": "vbp", "tailref_amp": "tailref", "tailref_load": "tailref"}
    assert set(open_core.SPLIT_PORTS) == set(back)
    for fields in body:
        nodes = [back.get(node, "vdd" if node.startswith("vdd_") else node) for node in opened[fields[0]]]
        assert nodes == fields[1:]


def test_every_block_gets_a_supply_of_its_own():
    header = next(line for line in open_core.open_core(ROOT / "circuits").splitlines() if line.startswith(".subckt"))
    supplies = [port for port in header.split() if port.startswith("vdd")]
    assert "vdd" not in supplies
    assert len(supplies) == len(set(supplies)) >= 6


def test_a_loop_no_longer_joined_fails(tmp_path):
    # a tail mirror whose reference port is renamed leaves the amplitude loop's break opening nothing
    folder = tmp_path / "circuits"
    shutil.copytree(ROOT / "circuits", folder)
    mirror = folder / "tail_mirror.spice"
    mirror.write_text(mirror.read_text().replace(" tailref ", " tailin ", 1))
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "open_core.py"), str(tmp_path / "out.spice"),
                             "--circuits", str(folder)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no longer joins" in result.stderr


def test_a_wrong_node_count_fails(tmp_path):
    folder = tmp_path / "circuits"
    shutil.copytree(ROOT / "circuits", folder)
    core = folder / "vco_core.spice"
    core.write_text(core.read_text().replace(" vt pd vdd vss varactor", " vt vdd vss varactor"))
    with pytest.raises(ValueError, match="varactor"):
        open_core.open_core(folder)
