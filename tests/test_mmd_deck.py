import re

import pytest

from deck_run import run_deck
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/mmd.sp"


def clock_lines():
    text = DECK.read_text()
    params = re.findall(r"^\.param (?:vdd|fin|tedge|pulsed)=.*$", text, re.M)
    sources = re.findall(r"^[vb]clk .*$", text, re.M)
    return "\n".join(params + sources)


def run(tmp_path, fin, pulsed, lines=None):
    """Run the deck's clock sources beside a reference pulse of the same edges."""
    deck = f"""divider bench clock against a reference pulse
{clock_lines() if lines is None else lines}
vref ref 0 pulse(0 1.2 0 50p 50p {{0.5/{fin}-50p}} {{1/{fin}}})
rsrc src 0 1k
rref ref 0 1k
.control
alterparam fin = {fin}
alterparam pulsed = {pulsed}
reset
tran 1p {4 / fin} 0 1p
let gap = vecmax(abs(v(src) - v(ref)))
print gap
meas tran src_rise when v(src)=0.6 rise=3
meas tran ref_rise when v(ref)=0.6 rise=3
meas tran src_fall when v(src)=0.6 fall=3
meas tran ref_fall when v(ref)=0.6 fall=3
meas tran src_low when v(src)=0.24 rise=2
meas tran src_high when v(src)=0.96 rise=2
let edge_ps = (src_high - src_low) * 1e12
print edge_ps
.endc
.end
"""
    return run_deck(tmp_path, deck, timeout=60)


@pytest.mark.parametrize("fin, pulsed", [(1.5e9, 0), (600e6, 1), (600e6, 0)])
def test_clock_follows_the_pulse(tmp_path, fin, pulsed):
    _, figures = run(tmp_path, fin, pulsed)
    assert figures["gap"][0] < 0.01
    assert figures["src_rise"][0] == pytest.approx(figures["ref_rise"][0], abs=1e-13)
    assert figures["src_fall"][0] == pytest.approx(figures["ref_fall"][0], abs=1e-13)
    assert figures["src_rise"][0] == pytest.approx(2 / fin + 25e-12, abs=1e-13)
    assert figures["edge_ps"][0] == pytest.approx(30, abs=0.5)


def test_missing_clock_fails(tmp_path):
    lines = "\n".join(line for line in clock_lines().splitlines() if not line.startswith("bclk"))
    result, figures = run(tmp_path, 1.5e9, 0, lines)
    assert "rror" in result.stdout + result.stderr
    assert "edge_ps" not in figures
