from pathlib import Path

import pytest

from deck_run import BAND_SOURCES, run_deck

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/vco.sp"
T0 = 0.4e-9
# the schematic ring's period as a share of the ring's, so the ratio of their frequencies is 0.8
SCHEMATIC = 0.8


def run(tmp_path, middle_mhz, dead=False, dead_schematic=False):
    """Run the vco bench's control lines on five ideal taps with a known period T0 + K/I_leg.

    The taps and pump currents follow the control voltage and band lines, which the bench sets on
    their sources. Each of the two pump legs of a polarity is a fifth of the ring's unit leg. The unit leg current is 10 uA * (1 + vctrl / VDD), so the window ends and middle
    carry 13, 17 and 15 uA, and K is set so that each band runs at its given frequency at VDD/2.
    """
    text = DECK.read_text()
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    table = " ".join(f"{value}e6" for value in middle_mhz)
    band = "(4 * v(band2) + 2 * v(band1) + v(band0)) / {vdd}"
    middle = "(" + " + ".join(f"{value}e6 * (abs({band} - {index}) < 0.5)" for index, value in enumerate(middle_mhz)) + ")"
    leg = "(10u * (1 + v(vctrl) / {vdd}))"
    period = f"({{full}} > 0.5 ? 1 / 3e9 : ({T0} + (1 / {middle} - {T0}) * 15u / {leg}) * ({{sch}} > 0.5 ? {SCHEMATIC} : 1))"
    taps = []
    for index in range(5):
        sign = "+" if index % 2 == 0 else "-"
        phase = f"6.283185307 * (time - 0.2n - {index} * {period} / 10) / {period}"
        taps.append(f"btap{index} tap{index} 0 v = {{vdd}} / 2 * (1 {sign} tanh(3 * sin({phase})))")
    if dead:
        taps[0] = "vtap0 tap0 0 0"
    if dead_schematic:
        taps[0] = taps[0].replace("v = ", "v = {sch} > 0.5 ? 0 : ", 1)
    deck = f"""vco bench control lines on ideal taps ({table})
.param vdd=1.2
.param vfrac=0.5 b2=1 b1=1 b0=1 full=0 sch=0
vsup vdd 0 {{vdd}}
vctl vctrl 0 {{vfrac * vdd}}
{BAND_SOURCES}{chr(10).join(taps)}
rtap0 tap0 0 1meg
vpn pumpn 0 0.1
bpn pumpn 0 i = 2 * {leg} / 5
vpp pumpp 0 {{vdd - 0.1}}
bpp 0 pumpp i = 2 * {leg} / 5
{control}
.end
"""
    return run_deck(tmp_path, deck, timeout=300)


def expected(middle_hz, vfrac):
    slope = (1 / middle_hz - T0) * 15e-6
    return 1 / (T0 + slope / (10e-6 * (1 + vfrac)))


MIDDLE = [400, 470, 540, 610, 680, 750, 820, 890]


def test_known_ring(tmp_path):
    _, figures = run(tmp_path, MIDDLE)
    for name, vfrac in (("f_lo_mhz", 0.3), ("f_mid_mhz", 0.5), ("f_hi_mhz", 0.7)):
        assert figures[name] == pytest.approx([expected(m * 1e6, vfrac) / 1e6 for m in MIDDLE], rel=2e-3)
    assert figures["t0_ps"] == pytest.approx([400] * 8, abs=4)
    assert figures["s_mid"] == pytest.approx([1 - m * 1e6 * T0 for m in MIDDLE], abs=3e-3)
    assert figures["i_leg_lo_ua"] == pytest.approx([13], rel=1e-3)
    assert figures["i_leg_hi_ua"] == pytest.approx([17], rel=1e-3)
    assert figures["ip_leg_mid_ua"] == pytest.approx([15], rel=1e-3)
    assert figures["f_unstarved_mhz"] == pytest.approx([3000], rel=2e-3)
    tap_ps = 1e12 / expected(890e6, 0.5) / 10
    for index in range(5):
        assert figures[f"tap_delay{index}_ps"] == pytest.approx([tap_ps], abs=2)
    assert figures["failures"] == [0]
    assert figures["ratio_band0"] == pytest.approx([SCHEMATIC], rel=2e-3)
    assert figures["ratio_band7"] == pytest.approx([SCHEMATIC], rel=2e-3)


def test_overlap_and_lock_points(tmp_path):
    _, figures = run(tmp_path, MIDDLE)
    lo = [expected(m * 1e6, 0.3) for m in MIDDLE]
    hi = [expected(m * 1e6, 0.7) for m in MIDDLE]
    overlap = []
    for band in range(7):
        narrow = min(hi[band] - lo[band], hi[band + 1] - lo[band + 1])
        overlap.append(100 * (hi[band] - lo[band + 1]) / narrow)
    assert figures["overlap_pct"] == pytest.approx(overlap, abs=0.3)
    assert figures["fmin_mhz"] == pytest.approx([lo[0] / 1e6], rel=2e-3)
    assert figures["fmax_mhz"] == pytest.approx([hi[7] / 1e6], rel=2e-3)
    # 400 MHz sits on band 0; 450 MHz is nearer band 1 (470) than band 0 (400)
    assert figures["lock_band"][:2] == [0, 1]


def test_band_slower_than_the_one_below(tmp_path):
    # band 4 slower than band 3 is run again over its own periods and counts as a negative overlap
    middle = [400, 470, 540, 610, 430, 750, 820, 890]
    _, figures = run(tmp_path, middle)
    for name, vfrac in (("f_lo_mhz", 0.3), ("f_mid_mhz", 0.5), ("f_hi_mhz", 0.7)):
        assert figures[name] == pytest.approx([expected(m * 1e6, vfrac) / 1e6 for m in middle], rel=2e-3)
    assert figures["overlap_pct"][3] < 0
    assert figures["failures"] == [0]


def test_dead_tap_is_counted(tmp_path):
    _, figures = run(tmp_path, MIDDLE, dead=True)
    assert figures["failures"][0] > 0


def test_dead_schematic_ring_voids_the_ratio(tmp_path):
    result, figures = run(tmp_path, MIDDLE, dead_schematic=True)
    assert figures["failures"] == [0]
    assert "ratio_band0" not in figures and "ratio_band7" not in figures
    assert "sch_start" in result.stdout + result.stderr
