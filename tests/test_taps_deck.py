from pathlib import Path

import pytest

from deck_run import run_deck

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/taps.sp"
RISE_EDGE = [0, 6, 2, 8, 4]
PERIODS = {0: 2.5e-9, 7: 1.25e-9}


def edge_times(period, shifts):
    """Ring-order edge times of one cycle; edge e is on tap e mod 5, rising for even e, shifted by shifts[e] periods."""
    return [(e / 10 + shifts.get(e, 0)) * period for e in range(10)]


def run(tmp_path, shifts0=None, shifts7=None, dead=None, nets=None):
    """Run the taps bench's control lines on five ideal taps, with the band selected by b0.

    Each tap is a 20 ps pulse crossing VDD/2 at its ring-order edge times, 0.3 ns after the start.
    """
    text = DECK.read_text()
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    times = {band: edge_times(PERIODS[band], shifts) for band, shifts in ((0, shifts0 or {}), (7, shifts7 or {}))}
    nets = nets or [f"tap{index}" for index in range(5)]

    def pick(values):
        return f"{{b0 > 0.5 ? {values[7]:.6e} : {values[0]:.6e}}}"

    lines = [f".param per={pick(PERIODS)}"]
    for tap in range(5):
        rise = RISE_EDGE[tap]
        fall = (rise + 5) % 10
        delay = {band: 0.3e-9 + times[band][rise] - 10e-12 for band in times}
        width = {}
        for band in times:
            span = times[band][fall] - times[band][rise]
            if span < 0:
                span += PERIODS[band]
            width[band] = span - 20e-12
        if dead == tap:
            lines.append(f"vtap{tap} {nets[tap]} 0 0")
        else:
            lines.append(f"vtap{tap} {nets[tap]} 0 pulse(0 {{vdd}} {pick(delay)} 20p 20p {pick(width)} {{per}})")
    deck = f"""taps bench control lines on ideal taps
.param vdd=1.2
.param b2=0 b1=0 b0=0
vsup vdd 0 {{vdd}}
{chr(10).join(lines)}
{control}
.end
"""
    return run_deck(tmp_path, deck, timeout=120)


def test_one_late_fall_at_band_0(tmp_path):
    # tap3 falling 2 % late lengthens tap2 rise to tap3 fall only
    _, figures = run(tmp_path, shifts0={3: 0.02})
    assert figures["band"] == [0, 7]
    assert figures["period_ps"] == pytest.approx([2500, 1250], rel=1e-3)
    assert figures["spacing_error_pct"] == pytest.approx([0, 0, 2, 0, 0] + [0] * 5, abs=0.03)


def test_unequal_errors_in_both_orders(tmp_path):
    # tap2 falling 1 % early shortens pair 1, and tap3 rising 0.5 % late shortens pair 3
    _, figures = run(tmp_path, shifts0={3: 0.02}, shifts7={7: -0.01, 8: 0.005})
    assert figures["spacing_error_pct"] == pytest.approx([0, 0, 2, 0, 0] + [0, 1, 0, 0.5, 0], abs=0.03)
    _, figures = run(tmp_path, shifts0={7: -0.01, 8: 0.005}, shifts7={3: 0.02})
    assert figures["spacing_error_pct"] == pytest.approx([0, 1, 0, 0.5, 0] + [0, 0, 2, 0, 0], abs=0.03)


def test_late_rise_and_later_fall_give_their_difference(tmp_path):
    # tap4 rising 1 % late and tap0 falling 3 % late leave pair 4 2 % long; a
    # late rise alone makes its own pair short, so pair 0 is not touched
    _, figures = run(tmp_path, shifts7={4: 0.01, 5: 0.03})
    assert figures["spacing_error_pct"] == pytest.approx([0] * 5 + [0, 0, 0, 0, 2], abs=0.03)


def test_dead_tap_prints_no_spacing(tmp_path):
    result, figures = run(tmp_path, dead=3)
    assert "tap edges not found or out of ring order" in result.stdout
    assert "spacing_error_pct" not in figures


def test_taps_out_of_ring_order_print_no_spacing(tmp_path):
    result, figures = run(tmp_path, nets=["tap0", "tap2", "tap1", "tap3", "tap4"])
    assert "tap edges not found or out of ring order" in result.stdout
    assert "spacing_error_pct" not in figures
