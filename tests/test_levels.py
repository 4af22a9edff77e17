import re

import pytest

from model import blocks


def subckts(text):
    return [name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)]


def test_every_level_is_kept_beside_schematic_cells():
    names = subckts(blocks.levels(".subckt ring_stage in out vdd vss\n.ends\n"))
    assert "ring" in names and "mmd" in names and "txpll_loop" in names


def test_an_extracted_ring_replaces_the_hand_written_one():
    text = blocks.levels(".subckt ring vn vp tap0 vdd vss\nc1 tap0 vss 1f\n.ends\n")
    names = subckts(text)
    assert "ring" not in names
    assert "mmd" in names and "txpll_loop" in names
    assert "xstage0" not in text


def test_a_level_with_no_subcircuit_fails(tmp_path, monkeypatch):
    (tmp_path / "spice").mkdir()
    for name in blocks.LEVELS:
        (tmp_path / "spice" / name).write_text(".subckt dummy a\n.ends\n")
    (tmp_path / "spice" / "ring.spice").write_text("* garbled\nxstage0 node0 node1 ring_stage\n")
    monkeypatch.setattr(blocks, "ROOT", tmp_path)
    with pytest.raises(blocks.RunFailed):
        blocks.levels("")
