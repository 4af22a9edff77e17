import re
import subprocess
from pathlib import Path

import pytest

from deck_run import run_deck

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/cp.sp"
CODE = "(12+4*v(trim2)/1.2+2*v(trim1)/1.2+v(trim0)/1.2)/16"


def control_block():
    text = DECK.read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def run(tmp_path, up_scale, down_scale, leak_ohms="1e11"):
    """Run the pump bench's own control lines on an ideal pump of known up and down currents."""
    deck = f"""pump bench control lines on an ideal pump
vsup vdd 0 1.2
vup_in up_in 0 0
vdn_in dn_in 0 1.2
ven_in en_in 0 0
vt2 trim2 0 1.2
vt1 trim1 0 0
vt0 trim0 0 0
vcase case 0 0
bout drive 0 v=pwl(v(case), 0, 0.3, 1, 0.45, 2, 0.6, 3, 0.75, 4, 0.9, 5, 0.6)
vout out drive 0
vleg_p dleg_p 0 1.1
vleg_n dleg_n 0 0.1
bleg_p 0 dleg_p i=1e-5
bleg_n dleg_n 0 i=1e-5
bup 0 out i={up_scale}*1e-5*{CODE}*v(up_in)/1.2*v(en_in)/1.2
bdn out 0 i={down_scale}*1e-5*{CODE}*v(dn_in)/1.2*v(en_in)/1.2
rleak out 0 {leak_ohms}
{control_block()}
.end
"""
    return run_deck(tmp_path, deck, timeout=60)


def test_alpha_at_every_code(tmp_path):
    _, figures = run(tmp_path, 1.0, 1.0)
    for code in range(8):
        assert figures[f"alpha_code{code}"] == pytest.approx([(12 + code) / 16], rel=0.01)
    assert figures["icp_up_27_ua"] == pytest.approx([10], rel=0.01)


def test_mismatch_is_signed_for_each_case(tmp_path):
    _, strong_up = run(tmp_path, 1.0, 0.98)
    _, strong_down = run(tmp_path, 0.98, 1.0)
    assert len(strong_up["mismatch_pct"]) == 15
    assert strong_up["mismatch_pct"] == pytest.approx([200 * 0.02 / 1.98] * 15, rel=0.01)
    assert strong_down["mismatch_pct"] == pytest.approx([-200 * 0.02 / 1.98] * 15, rel=0.01)


def test_leakage_is_read_at_each_output_voltage(tmp_path):
    _, figures = run(tmp_path, 1.0, 1.0, leak_ohms="1e8")
    leak = figures["leak_na"]
    assert len(leak) == 18
    assert sorted(set(round(value, 3) for value in leak)) == pytest.approx([3.0, 6.0, 9.0], rel=0.01)


def test_missing_pump_fails(tmp_path):
    result, figures = run(tmp_path, 1.0, 1.0)
    deck = (tmp_path / "deck.sp").read_text().replace("vout out drive 0\n", "")
    (tmp_path / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(tmp_path / "deck.sp")], capture_output=True, text=True, timeout=60)
    assert "rror" in result.stdout + result.stderr
    assert not re.search(r"^mismatch_pct = [-0-9]", result.stdout, re.M)
