import pytest

from deck_run import run_deck
from txpll import start_bench

# an ideal start: lines that settle from zero with their own time constants after bias_en, and a tap that runs
# at 1 GHz from 0.2 us
CIRCUIT = """start bench control lines on ideal lines
.param vdd=1.2
vsupply vdd 0 dc 1.2
bn 0 vn i=1e-5*(1-exp(-max(time-100n,0)/{n_tau}))
rn vn 0 40k
cn vn 0 1p
bp 0 vp i=1e-5*(1-exp(-max(time-100n,0)/{p_tau}))
rp vp 0 60k
cp vp 0 1p
vtap tap0 0 pulse(0 1.2 200n 20p 20p 480p 1n)
"""


def run(tmp_path, n_tau, p_tau, pauses=None, monkeypatch=None):
    if pauses is not None:
        monkeypatch.setattr(start_bench, "RUN_PAUSES", pauses)
    control = start_bench.start_control().replace("wrdata start.txt", f"wrdata {tmp_path / 'start.txt'}")
    deck = CIRCUIT.format(n_tau=n_tau, p_tau=p_tau) + ".control\nset num_threads=1\n" + control + "\n.endc\n.end\n"
    return run_deck(tmp_path, deck, timeout=300)


def test_settled_lines_stop_at_the_first_pause(tmp_path):
    result, figures = run(tmp_path, "20n", "30n")
    assert result.returncode == 0, result.stdout
    assert figures["start_state"] == [1]
    assert figures["start_end"][0] == pytest.approx(1.1e-6, abs=1e-9)
    assert (tmp_path / "start.txt").is_file()


def test_slow_line_runs_to_a_later_pause(tmp_path):
    # vp rises as 0.6 V * (1 - exp(-t/0.6u)) behind its line's own 60 ns pole; its 200 ns means first differ by
    # less than 0.1 mV at the pause of 5.1 us
    result, figures = run(tmp_path, "20n", "0.6u")
    assert figures["start_state"] == [1]
    assert figures["start_end"][0] == pytest.approx(5.1e-6, abs=1e-9)
    assert abs(figures["line_drift_p"][0]) < 1e-4


def test_unsettled_line_ends_at_the_bound(tmp_path, monkeypatch):
    result, figures = run(tmp_path, "20n", "5u", pauses=2, monkeypatch=monkeypatch)
    assert figures["start_state"] == [2]
    assert figures["start_end"][0] == pytest.approx(2.1e-6, abs=1e-9)
    assert figures["line_drift_p"][0] > 1e-4


def test_line_settled_at_the_last_pause_is_settled(tmp_path, monkeypatch):
    # the slow line above settles at the pause of 5.1 us, which is the last of nine
    result, figures = run(tmp_path, "20n", "0.6u", pauses=8, monkeypatch=monkeypatch)
    assert figures["start_state"] == [1]
    assert figures["start_end"][0] == pytest.approx(5.1e-6, abs=1e-9)
