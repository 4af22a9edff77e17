import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge_fingers  # noqa: E402
from deck_run import run_deck  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "merge_fingers.py"


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("XM"):
            words = line.split()
            found[tuple(words[1:6])] = dict(word.split("=") for word in words[6:])
    return found


def netlist(*body):
    return "\n".join([".subckt cell a b g vdd vss", *body, "Cw0 a vss 1.5e-15", ".ends cell", ""])


def test_fingers_in_either_orientation_are_summed():
    text = merge_fingers.merge(netlist(
        "X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=1u l=0.13u pre_layout=0",
        "X1 b g a vss sg13_lv_nmos ad=3p pd=8u as=5p ps=10u w=1u l=0.13u pre_layout=0"))
    found = devices(text)
    assert list(found) == [("a", "g", "b", "vss", "sg13_lv_nmos")]
    sizes = found[("a", "g", "b", "vss", "sg13_lv_nmos")]
    assert sizes["w"] == "1u" and sizes["m"] == "2" and sizes["ng"] == "1" and sizes["l"] == "0.13u"
    # the second finger's drain is b, so its as (5p) is a's area; each is the mean of the two
    assert sizes["ad"] == "3p" and sizes["as"] == "2.5p"
    assert sizes["pd"] == "7u" and sizes["ps"] == "7u"
    assert sizes["pre_layout"] == "0"
    assert "Cw0 a vss 1.5e-15" in text


def test_unequal_areas_follow_the_orientation():
    first = devices(merge_fingers.merge(netlist(
        "X0 a g b vss sg13_lv_nmos ad=1p as=9p pd=1u ps=1u w=1u l=0.13u")))
    second = devices(merge_fingers.merge(netlist(
        "X0 b g a vss sg13_lv_nmos ad=1p as=9p pd=1u ps=1u w=1u l=0.13u")))
    assert first[("a", "g", "b", "vss", "sg13_lv_nmos")]["ad"] == "1p"
    assert second[("a", "g", "b", "vss", "sg13_lv_nmos")]["ad"] == "9p"


def test_other_length_width_gate_or_model_stays_apart():
    text = merge_fingers.merge(netlist(
        "X0 a g b vss sg13_lv_nmos w=1u l=0.13u",
        "X1 a g b vss sg13_lv_nmos w=1u l=0.5u",
        "X2 a vdd b vss sg13_lv_nmos w=1u l=0.13u",
        "X3 a g b vdd sg13_lv_pmos w=2u l=0.13u",
        "X4 a g b vss sg13_lv_nmos w=3u l=0.13u",
        "X5 b g a vss sg13_lv_nmos w=1u l=0.13u"))
    lines = sorted(" ".join(line.split()[1:10]) for line in text.splitlines() if line.startswith("XM"))
    assert lines == ["a g b vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1",
                     "a g b vss sg13_lv_nmos w=1u l=0.13u ng=1 m=2",
                     "a g b vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1",
                     "a g b vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1",
                     "a vdd b vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1"]


def test_other_devices_are_kept():
    text = merge_fingers.merge(netlist("X0 vdd a cap_cmim l=30u w=30u", "X1 a g b vss sg13_lv_nmos w=1u l=0.13u"))
    assert "X0 vdd a cap_cmim l=30u w=30u" in text
    assert len([line for line in text.splitlines() if line.startswith("XM")]) == 1


def test_continuation_lines_are_read():
    found = devices(merge_fingers.merge(netlist("X0 a g b vss sg13_lv_nmos", "+ w=1u l=0.13u")))
    assert found[("a", "g", "b", "vss", "sg13_lv_nmos")]["w"] == "1u"


@pytest.mark.parametrize("body", [
    "X0 a g vss sg13_lv_nmos w=1u l=0.13u",
    "X0 a g b c vss sg13_lv_pmos w=1u l=0.13u",
    "X0 a g b vss sg13_lv_nmos w=1u",
    "X0 a g b vss sg13_lv_nmos w=1x l=0.13u",
    "X0 a g b vss sg13_lv_nmos w=1u l=0.13u m=2",
])
def test_garbled_devices_fail(body):
    with pytest.raises(merge_fingers.Garbled):
        merge_fingers.merge(netlist(body))


def test_an_open_subcircuit_fails():
    with pytest.raises(merge_fingers.Garbled):
        merge_fingers.merge(".subckt cell a\nX0 a g b vss sg13_lv_nmos w=1u l=0.13u\n")


def test_the_command_refuses_a_file_without_a_subcircuit(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_merged_fingers_simulate_as_the_separate_ones(tmp_path, monkeypatch):
    fingers = netlist(
        "X0 a g b vss sg13_lv_nmos ad=71.25f pd=0.755u as=0.1275p ps=1.43u w=0.375u l=0.13u pre_layout=0",
        "X1 b g a vss sg13_lv_nmos ad=71.25f pd=0.755u as=71.25f ps=0.755u w=0.375u l=0.13u pre_layout=0",
        "X2 a g b vss sg13_lv_nmos ad=71.25f pd=0.755u as=71.25f ps=0.755u w=0.375u l=0.13u pre_layout=0")
    merged = merge_fingers.merge(fingers).replace(".subckt cell ", ".subckt merged ").replace(".ends cell", ".ends merged")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
    models = kit / "models/cornerMOSlv.lib"
    osdi = sorted((kit / "osdi").glob("*.osdi"))
    assert osdi, f"no compiled models in {kit / 'osdi'}"
    (tmp_path / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in osdi))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    deck = f"""merged fingers against separate fingers
.lib {models} mos_tt
{fingers}
{merged}
va1 a1 0 dc 0.6 ac 1
vg1 g1 0 dc 0.7 ac 1
va2 a2 0 dc 0.6 ac 1
vg2 g2 0 dc 0.7 ac 1
x1 a1 0 g1 0 0 cell
x2 a2 0 g2 0 0 merged
.control
op
let id_ratio = i(va2) / i(va1)
print id_ratio
ac lin 1 1e9 1e9
let cg_ratio = imag(i(vg2)) / imag(i(vg1))
let cd_ratio = imag(i(va2)) / imag(i(va1))
print cg_ratio cd_ratio
.endc
.end
"""
    result, figures = run_deck(tmp_path, deck)
    assert result.returncode == 0, result.stdout + result.stderr
    for name in ("id_ratio", "cg_ratio", "cd_ratio"):
        assert figures[name] == pytest.approx([1], abs=1e-6)
