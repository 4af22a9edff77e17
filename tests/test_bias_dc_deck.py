from pathlib import Path

import numpy as np
import pytest

from deck_run import run_deck

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/bias_dc.sp"

def control_block():
    text = DECK.read_text()
    start = text.index(".control")
    end = text.index(".endc") + len(".endc")
    return text[start:end]


def run(tmp_path, n_law, p_law, drop="", load=""):
    """Run the bench's own control lines on ideal legs whose currents follow the given laws of v(vctrl).

    The legs are behavioural sources, so the solver's tolerance (reltol 1e-3) bounds the agreement. The
    pmos leg draws from vdd, as the real one does, and load stands in for the bias's own supply current.
    """
    deck = f"""bias dc bench control lines on ideal legs
vsup vdd 0 1.2
vctl vctrl 0 0.6
vmn legn 0 0.1
vmp legp 0 1.1
bn legn 0 i={n_law}
bp vdd legp i={p_law}
{load}
{control_block()}
.end
"""
    if drop:
        deck = deck.replace(drop, "")
    return run_deck(tmp_path, deck, timeout=60)


def expected_linearity(law):
    control = np.linspace(0.36, 0.84, 21)
    current = law(control)
    slope, offset = np.polyfit(control, current, 1)
    line = slope * control + offset
    return 100 * np.max(np.abs(current - line) / line)


def test_straight_legs_read_zero_and_their_match(tmp_path):
    result, figures = run(tmp_path, "1e-5*(v(vctrl)+0.2)", "1.03e-5*(v(vctrl)+0.2)")
    assert result.returncode == 0
    assert figures["linearity_pct"] == pytest.approx([0, 0], abs=1e-6)
    assert figures["leg_match_pct"] == pytest.approx([3, 3, 3], abs=1e-4)


def test_bent_leg_reads_its_departure(tmp_path):
    result, figures = run(tmp_path, "1e-5*(v(vctrl)+0.2)+2e-5*(v(vctrl)-0.6)^2", "1e-5*(v(vctrl)+0.2)")
    bent = expected_linearity(lambda v: 1e-5 * (v + 0.2) + 2e-5 * (v - 0.6) ** 2)
    assert bent > 1
    assert figures["linearity_pct"][0] == pytest.approx(bent, rel=0.01)
    assert figures["linearity_pct"][1] == pytest.approx(0, abs=1e-6)


def test_match_sign_follows_the_larger_leg(tmp_path):
    _, low = run(tmp_path, "1e-5", "0.95e-5")
    _, high = run(tmp_path, "0.95e-5", "1e-5")
    assert low["leg_match_pct"] == pytest.approx([-5, -5, -5], abs=1e-4)
    assert high["leg_match_pct"] == pytest.approx([100 / 19] * 3, abs=1e-4)


def test_window_ends_are_distinct_points(tmp_path):
    _, figures = run(tmp_path, "1e-5*(v(vctrl)+0.2)", "1e-5*(v(vctrl)+0.2)*(1+0.1*(v(vctrl)-0.36))")
    match = figures["leg_match_pct"]
    assert match[0] == pytest.approx(0, abs=1e-4)
    assert match[1] == pytest.approx(2.4, abs=0.02)
    assert match[2] == pytest.approx(4.8, abs=0.02)
    assert figures["ileg_low_ua"] == pytest.approx([5.6], rel=1e-6)
    assert figures["ileg_high_ua"] == pytest.approx([10.4], rel=1e-6)


def test_temperature_coefficient_of_a_known_leg(tmp_path):
    law = "1e-5*(1-2e-3*(temper-27))"
    _, figures = run(tmp_path, law, law)
    assert figures["leg_tc_n_ppm"] == pytest.approx([-2000], rel=1e-6)
    assert figures["leg_tc_p_ppm"] == pytest.approx([-2000], rel=1e-6)


def test_missing_meter_fails(tmp_path):
    result, figures = run(tmp_path, "1e-5", "1e-5", drop="vmp legp 0 1.1\n")
    assert "rror" in result.stdout + result.stderr
    assert len(figures.get("leg_match_pct", [])) < 3


def test_bias_power_leaves_out_the_pmos_leg(tmp_path):
    _, figures = run(tmp_path, "1e-5", "3e-5", load="rload vdd 0 1k")
    assert figures["bias_power_mw"] == pytest.approx([1.44], rel=1e-4)
    assert figures["bias_supply_ua"] == pytest.approx([1230], rel=1e-4)
