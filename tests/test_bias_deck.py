import math
import re
from pathlib import Path

import numpy as np
import pytest

from deck_run import run_deck

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/bias.sp"


def bench_parts():
    text = DECK.read_text()
    meters = text[text.index("* noiseless weighting"):]
    meters = meters[:meters.index("\n\n", meters.index("* leg current meters"))]
    return meters, text[text.index(".control"):text.index(".endc") + len(".endc")]


# a forcing loop of two known poles around node xbias.x: g*r1 = 100, poles at 1 MHz and 200 MHz
LOOP = """gloop 0 la vctrl xbias.x 0.1
rla la 0 1k
cla la 0 159.155p
eloop lb 0 la 0 1
rlb lb xbias.x 1k
clb xbias.x 0 0.795775p
"""


def loop_gain(frequency):
    s = 2j * math.pi * frequency
    return 100 / (1 + s / (2 * math.pi * 1e6)) / (1 + s / (2 * math.pi * 200e6))


def known_crossover():
    frequency = np.logspace(6, 9, 200001)
    magnitude = np.abs(loop_gain(frequency))
    index = np.argmin(np.abs(magnitude - 1))
    return frequency[index], 180 + np.degrees(np.angle(loop_gain(frequency[index])))


def run(tmp_path, n_tau, p_tau, pole_ohms=1000, drop=(), lines=None, parts=None, loop=LOOP):
    """Run the bias bench's own meters and control lines on ideal legs that settle with known time constants.

    Each line is vctrl through a resistor onto 1.59 pF, so its pole and its noise are known; the vp line
    is inverted, as vp falls when vctrl rises. parts replaces the bench's device lists for the noise
    shares, with the resistors of the ideal lines named in place of the bias's devices.
    """
    meters, control = bench_parts()
    meters = "\n".join(line for line in meters.splitlines() if not line.startswith(tuple(drop)))
    if lines is None:
        lines = f"""rvn vctrl vn {pole_ohms}
cvn vn 0 1.59p
evp vpi 0 vdd vctrl 1
rvp vpi vp {pole_ohms}
cvp vp 0 1.59p
"""
    if parts is not None:
        control = re.sub(r"^set (pmos_arrays|resistor_arrays|pmos_parts|nmos_parts) = \(.*\)$",
                         r"set \1 = ( )", control, flags=re.M)
        control = re.sub(r"^set resistor_parts = \(.*\)$", f"set resistor_parts = ( {parts} )", control,
                         flags=re.M)
        control = control.replace('"onoise_n.xbias.{$dev}.nr1"', '"onoise_{$dev}"')
    deck = f"""bias bench control lines on ideal legs
vsup vdd 0 dc 1.2 pwl(0 0 50n 1.2)
vctl vctrl 0 0.6 ac 1
vmn legn 0 0.1
vmp legp 0 1.1
bn legn 0 i=1e-5*(1-exp(-max(time-100n,0)/{n_tau}))
bp 0 legp i=1e-5*(1-exp(-max(time-100n,0)/{p_tau}))
{lines}
{loop}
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


def test_forcing_loop_of_known_poles(tmp_path):
    _, figures = run(tmp_path, "20n", "30n")
    crossover, margin = known_crossover()
    assert figures["forcing_ugf_mhz"] == pytest.approx([crossover / 1e6], rel=0.01)
    assert figures["forcing_pm_deg"] == pytest.approx([margin], abs=0.5)
    assert figures["failures"] == [0]


def test_missing_loop_node_fails(tmp_path):
    _, figures = run(tmp_path, "20n", "30n", loop="")
    assert figures["failures"][-1] > 0
    assert "forcing_ugf_mhz" not in figures


def test_noise_in_vctrl_volts_and_its_largest_parts(tmp_path):
    # the vn line is two resistors of 1 and 2 kohm and the vp line one of 4 kohm, each onto 1.59 pF
    lines = """rvn vctrl vm 1k
rvn2 vm vn 2k
cvn vn 0 1.59p
evp vpi 0 vdd vctrl 1
rvp vpi vp 4k
cvp vp 0 1.59p
"""
    _, figures = run(tmp_path, "20n", "30n", lines=lines, parts="rvn rvn2 rvp")
    thermal_nv = math.sqrt(4 * 1.380649e-23 * 300.15) * 1e9
    line_n = abs(1 / (1 + 2j * math.pi * 3e6 * 3e3 * 1.59e-12))
    line_p = abs(1 / (1 + 2j * math.pi * 3e6 * 4e3 * 1.59e-12))
    # each line's noise is divided by its gain from vctrl (unity at 1 kHz) and weighted by one half
    shares = {"rvn": 0.5 * thermal_nv * math.sqrt(1e3) * line_n,
              "rvn2": 0.5 * thermal_nv * math.sqrt(2e3) * line_n,
              "rvp": 0.5 * thermal_nv * math.sqrt(4e3) * line_p}
    total = math.sqrt(sum(value ** 2 for value in shares.values()))
    assert figures["noise_3m_nv"] == pytest.approx([total] * 3, rel=0.01)
    for name, value in shares.items():
        assert figures[f"noise_{name}_nv"] == pytest.approx([value] * 3, rel=0.01)
    assert figures["failures"] == [0]


def test_line_rising_with_vctrl_fails(tmp_path):
    lines = """rvn vctrl vn 1k
cvn vn 0 1.59p
rvp vctrl vp 1k
cvp vp 0 1.59p
"""
    _, figures = run(tmp_path, "20n", "30n", lines=lines)
    assert figures["failures"][-1] > 0
