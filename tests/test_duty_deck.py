import re
from pathlib import Path

import pytest

from deck_run import run_deck

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/duty.sp"


def run(tmp_path, duty_band0, duty_band7, period_band0="4n", period_band7="1.25n", flat=False,
        tap_band0=None, tap_band7=None, tap_flat=False):
    """Run the duty bench's control lines on a clock and a tap2 of known duty and period for each band."""
    text = DECK.read_text()
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    if tap_band0 is None:
        tap_band0 = 1 - duty_band0
    if tap_band7 is None:
        tap_band7 = 1 - duty_band7
    if flat:
        clock = "vclk clk_out 0 0"
    else:
        # 20 ps edges, so the high time at VDD/2 is the pulse width plus 20 ps
        clock = "vclk clk_out 0 pulse(0 {vdd} 0.3n 20p 20p {width} {per})"
    if tap_flat:
        tap = "vtap tap2 0 {vdd}"
    else:
        # tap2 falls 50 ps ahead of each clk_out rise, as through the inverting output buffer
        tap = "vtap tap2 0 pulse({vdd} 0 0.25n 20p 20p {tap_low} {per})"
    deck = f"""duty bench control lines on a clock of known duty
.param vdd=1.2
.param vfrac=0.3 band=0
.param per={{{period_band0} + ({period_band7} - {period_band0}) * band / 7}}
.param share={{{duty_band0} + ({duty_band7} - {duty_band0}) * band / 7}}
.param width={{share * per - 20p}}
.param tap_share={{{tap_band0} + ({tap_band7} - {tap_band0}) * band / 7}}
.param tap_low={{(1 - tap_share) * per - 20p}}
vsup vdd 0 {{vdd}}
{clock}
rclk clk_out 0 1meg
{tap}
rtap tap2 0 1meg
{control}
.end
"""
    return run_deck(tmp_path, deck, timeout=120)


def pauses(result):
    return [float(value) for value in re.findall(r"condition met: stop\s+when time > (\S+)", result.stdout + result.stderr)]


def test_known_duty_and_frequency(tmp_path):
    _, figures = run(tmp_path, 0.4, 0.6)
    assert figures["band"] == [0, 7]
    assert figures["duty_pct"] == pytest.approx([40.0, 60.0], abs=0.05)
    assert figures["f_mhz"] == pytest.approx([250.0, 800.0], rel=1e-3)
    assert figures["tap2_duty_pct"] == pytest.approx([60.0, 40.0], abs=0.05)


def test_duty_follows_each_band_in_both_orders(tmp_path):
    _, figures = run(tmp_path, 0.6, 0.45)
    assert figures["duty_pct"] == pytest.approx([60.0, 45.0], abs=0.05)


def test_slow_band_7_resumes_its_coarse_run(tmp_path):
    # a 2.5 ns band 7 has no fifth rise by the coarse run's first pause at 8 ns
    result, figures = run(tmp_path, 0.45, 0.55, period_band7="2.5n")
    assert figures["duty_pct"] == pytest.approx([45.0, 55.0], abs=0.05)
    assert figures["f_mhz"] == pytest.approx([250.0, 400.0], rel=1e-3)
    assert result.stdout.count("Initial Transient Solution") == 3
    assert pauses(result)[:2] == pytest.approx([8e-9, 10e-9], rel=1e-3)


def test_known_tap2_duty_in_both_orders(tmp_path):
    _, figures = run(tmp_path, 0.48, 0.52, tap_band0=0.35, tap_band7=0.62)
    assert figures["duty_pct"] == pytest.approx([48.0, 52.0], abs=0.05)
    assert figures["tap2_duty_pct"] == pytest.approx([35.0, 62.0], abs=0.05)

    _, figures = run(tmp_path, 0.48, 0.52, tap_band0=0.62, tap_band7=0.35)
    assert figures["tap2_duty_pct"] == pytest.approx([62.0, 35.0], abs=0.05)


def test_missing_tap2_fails(tmp_path):
    result, figures = run(tmp_path, 0.5, 0.5, tap_flat=True)
    assert "duty edges not found" in result.stdout
    assert "duty_pct" not in figures
    assert "tap2_duty_pct" not in figures


def test_missing_clock_fails(tmp_path):
    result, figures = run(tmp_path, 0.5, 0.5, flat=True)
    assert "duty edges not found" in result.stdout
    assert "duty_pct" not in figures
    assert "tap2_duty_pct" not in figures


def test_slow_band_0_resumes_its_main_run(tmp_path):
    # a 5 ns band 0 is past the first pause that band 7's 1.25 ns gives, 24 times 4.75 ns
    result, figures = run(tmp_path, 0.45, 0.55, period_band0="5n")
    assert figures["duty_pct"] == pytest.approx([45.0, 55.0], abs=0.05)
    assert figures["f_mhz"] == pytest.approx([200.0, 800.0], rel=1e-3)

    # three transients, and the last pause within a quarter guess after rise 24 at 115.3 ns
    assert result.stdout.count("Initial Transient Solution") == 3
    assert 115.3e-9 < pauses(result)[-1] < 115.3e-9 + 1.19e-9


def test_runs_end_after_their_last_rise(tmp_path):
    result, figures = run(tmp_path, 0.4, 0.6)
    assert figures["duty_pct"] == pytest.approx([40.0, 60.0], abs=0.05)

    # coarse run at 8 ns, band 7 one period past rise 20 (24.05 ns), band 0 at 24 guesses
    assert result.stdout.count("Initial Transient Solution") == 3
    assert pauses(result) == pytest.approx([8e-9, 25.3e-9, 114e-9], rel=1e-3)


def test_band_0_slower_than_its_limit_fails(tmp_path):
    # an 8 ns band 0 has its 24th rise at 184.3 ns, past the 171 ns limit
    result, figures = run(tmp_path, 0.45, 0.55, period_band0="8n")
    assert "duty edges not found" in result.stdout
    assert "duty_pct" not in figures


def test_divider_rises_after_the_operating_point(tmp_path):
    text = DECK.read_text()
    pins = re.search(r"^xmmd (.*) mmd$", text, re.M)[1].split()
    modes, supply = pins[1:5], pins[6]
    assert supply != "vdd"
    assert set(modes) <= {supply, "0"}

    source = re.search(rf"^v\w+ {supply} 0 .*$", text, re.M)[0]
    deck = f"""divider supply of the duty bench
.param vdd=1.2
{source}
rload {supply} 0 1meg
.control
tran 10p 2n
meas tran start find v({supply}) at=0
meas tran ready find v({supply}) at=1n
.endc
.end
"""
    _, figures = run_deck(tmp_path, deck, timeout=60)
    assert figures["start"] == pytest.approx([0.0], abs=1e-6)
    assert figures["ready"] == pytest.approx([1.2], rel=1e-6)


def test_main_run_checks_the_rise_not_the_fall(tmp_path):
    # band 0's rise 24 comes at 113.0 ns, before the 114 ns pause, and its fall at 115.45 ns after it
    result, figures = run(tmp_path, 0.5, 0.6, period_band0="4.9n")
    assert figures["duty_pct"] == pytest.approx([50.0, 60.0], abs=0.05)
    assert pauses(result) == pytest.approx([8e-9, 25.3e-9, 114e-9], rel=1e-3)
