from pathlib import Path

import pytest

from deck_run import BAND_SOURCES, run_deck

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/drift.sp"
MIDDLE = [360, 420, 480, 540, 600, 660, 720, 780]


def run(tmp_path, drift_per_k, gain=1.1, dead=False):
    """Run the drift bench's control lines on an ideal tap0 whose frequency is known.

    Band b runs at MIDDLE[b] MHz at VDD/2 and 27 C, moves by gain times itself over the supply,
    and by drift_per_k of itself for each kelvin. The tap follows the control voltage and band
    lines, which the bench sets on their sources.
    """
    text = DECK.read_text()
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    band = "(4 * v(band2) + 2 * v(band1) + v(band0)) / {vdd}"
    middle = "(" + " + ".join(f"{value}e6 * (abs({band} - {index}) < 0.5)" for index, value in enumerate(MIDDLE)) + ")"
    frequency = f"{middle} * (1 + {gain} * (v(vctrl) / {{vdd}} - 0.5)) * (1 + {drift_per_k} * (temper - 27))"
    tap = "btap0 tap0 0 v = 0" if dead else f"btap0 tap0 0 v = 0.6 + 0.6 * tanh(8 * sin(6.283185307 * {frequency} * time))"
    deck = f"""drift bench control lines on an ideal tap
.param vdd=1.2
.param vfrac=0.5 b2=1 b1=1 b0=1
vsup vdd 0 {{vdd}}
vctl vctrl 0 {{vfrac * vdd}}
{BAND_SOURCES}{tap}
rtap0 tap0 0 1meg
{control}
.end
"""
    return run_deck(tmp_path, deck, timeout=300)


def holding(target_mhz, band, temp, drift_per_k, gain=1.1):
    return 0.5 + (target_mhz / (MIDDLE[int(band)] * (1 + drift_per_k * (temp - 27))) - 1) / gain


def test_known_drift_and_control_voltage(tmp_path):
    drift = 0.001
    _, figures = run(tmp_path, drift)
    # the drift figure is the change over its mean, so it reads a little under drift_per_k
    cold, hot = 1 + drift * (-40 - 27), 1 + drift * (125 - 27)
    expected = 100 * (hot - cold) / (0.5 * (hot + cold)) / 165
    assert figures["drift_pct_k"] == pytest.approx([expected] * 8, abs=0.002)
    # picked at -40 C: 400 MHz sits between 420 and 480 at 0.933 of each, so band 0 (360 * 0.933)
    # and band 1 (392) bracket it and band 1 is nearer; 600 MHz takes band 5 (616) over band 4 (560)
    picks = figures["pick"]
    assert picks[:2] == [1, 5]
    vctrl = figures["vctrl_frac"]
    assert vctrl[0] == pytest.approx(holding(400, picks[0], 125, drift), abs=0.002)
    assert vctrl[1] == pytest.approx(holding(600, picks[1], 125, drift), abs=0.002)
    assert vctrl[2] == pytest.approx(holding(400, picks[2], -40, drift), abs=0.002)
    assert vctrl[3] == pytest.approx(holding(600, picks[3], -40, drift), abs=0.002)
    assert all(abs(value - target) < 0.0015 * target for value, target in zip(figures["f_end_mhz"], [400, 600, 400, 600]))


def test_drift_sign_follows_the_ring(tmp_path):
    _, figures = run(tmp_path, -0.001, gain=0.8)
    assert all(value < -0.09 for value in figures["drift_pct_k"])
    assert figures["failures"] == [0]


def test_lost_ring_fails(tmp_path):
    _, figures = run(tmp_path, 0.0, dead=True)
    assert figures["failures"][0] > 0
    assert all(value == -1 for value in figures["vctrl_frac"])
