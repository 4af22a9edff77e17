import math
from pathlib import Path

import pytest

from deck_run import run_deck

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/bias.sp"


def bench_parts():
    text = DECK.read_text()
    meters = text[text.index("* leg current meters"):]
    meters = meters[:meters.index("\n\n")]
    return meters, text[text.index(".control"):text.index(".endc") + len(".endc")]


def run(tmp_path, n_tau, p_tau, pole_ohms=1000, drop=()):
    """Run the bias bench's own meters and control lines on ideal legs that settle with known time constants.

    Each line is vctrl through a resistor onto 1.59 pF, so its pole and its noise are known.
    """
    meters, control = bench_parts()
    meters = "\n".join(line for line in meters.splitlines() if not line.startswith(tuple(drop)))
    deck = f"""bias bench control lines on ideal legs
vsup vdd 0 dc 1.2 pwl(0 0 50n 1.2)
vctl vctrl 0 0.6 ac 1
vmn legn 0 0.1
vmp legp 0 1.1
bn legn 0 i=1e-5*(1-exp(-max(time-100n,0)/{n_tau}))
bp 0 legp i=1e-5*(1-exp(-max(time-100n,0)/{p_tau}))
rvn vctrl vn {pole_ohms}
cvn vn 0 1.59p
rvp vctrl vp {pole_ohms}
cvp vp 0 1.59p
{meters}
{control}
.end
"""
    return run_deck(tmp_path, deck, timeout=120)


def test_start_time_follows_each_leg(tmp_path):
    _, figures = run(tmp_path, "50n", "100n")
    # the 1 % point of each leg, plus about 10 ns of the meter's two 5 ns poles
    fast, slow = figures["start_ns"]
    assert fast == pytest.approx(50 * math.log(100) + 10, abs=6)
    assert slow == pytest.approx(100 * math.log(100) + 10, abs=6)
    assert all(abs(value) < 0.01 for value in figures["start_drift_pct"])


def test_settled_legs_stop_at_the_first_pause(tmp_path):
    _, figures = run(tmp_path, "20n", "30n")
    assert figures["start_run_ns"] == pytest.approx([600], abs=1)
    fast, slow = figures["start_ns"]
    assert fast == pytest.approx(20 * math.log(100) + 10, abs=6)
    assert slow == pytest.approx(30 * math.log(100) + 10, abs=6)
    assert figures["failures"] == [0]


def test_slow_leg_runs_to_a_later_pause(tmp_path):
    _, figures = run(tmp_path, "20n", "100n")
    assert figures["start_run_ns"] == pytest.approx([1150], abs=1)
    assert figures["start_ns"][1] == pytest.approx(100 * math.log(100) + 10, abs=6)
    assert all(abs(value) < 0.01 for value in figures["start_drift_pct"])


def test_unsettled_leg_takes_the_whole_run(tmp_path):
    _, figures = run(tmp_path, "20n", "150n")
    assert figures["start_run_ns"] == pytest.approx([1500], abs=1)
    assert figures["start_ns"][1] == pytest.approx(150 * math.log(100) + 10, abs=6)
    assert abs(figures["start_drift_pct"][1]) > 0.01


def test_start_time_order_follows_the_legs(tmp_path):
    _, figures = run(tmp_path, "100n", "50n")
    slow, fast = figures["start_ns"]
    assert slow > fast * 1.5


def test_bandwidth_and_noise_of_known_lines(tmp_path):
    _, figures = run(tmp_path, "50n", "50n")
    pole_mhz = 1 / (2 * math.pi * 1000 * 1.59e-12) / 1e6
    assert figures["vctrl_bw_mhz"] == pytest.approx([pole_mhz, pole_mhz], rel=0.02)
    thermal_nv = math.sqrt(4 * 1.380649e-23 * 300.15 * 1000) * 1e9
    for name in ["vn_noise_10k_nv", "vn_noise_100k_nv", "vn_noise_1m_nv", "vp_noise_1m_nv"]:
        assert figures[name] == pytest.approx([thermal_nv], rel=0.02)


def test_unsettled_leg_is_not_reported_settled(tmp_path):
    result, figures = run(tmp_path, "50n", "2u")
    assert figures["start_ns"][1] > 1000
    assert figures["start_drift_pct"][1] > 1


def test_missing_meter_fails(tmp_path):
    _, figures = run(tmp_path, "20n", "30n", drop=("rmp2", "cmp3"))
    assert figures["failures"][-1] > 0
    assert len(figures.get("start_ns", [])) < 2
