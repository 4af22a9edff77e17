from pathlib import Path

import numpy as np
import pytest

from txpll import measure

CASES = Path(__file__).parent / "cases"
PERIOD = 1 / 600e6
EDGE = 20e-12


def square(cycles=20, duty=0.4):
    # corners only, so linear interpolation is exact and each crossing at
    # 0.6 V sits in the middle of its edge
    flat = duty * PERIOD - EDGE
    points = [(0.0, 0.0)]
    for k in range(cycles):
        start = k * PERIOD + EDGE
        points += [(start, 0.0), (start + EDGE, 1.2),
                   (start + EDGE + flat, 1.2), (start + 2 * EDGE + flat, 0.0)]
    points.append(((cycles + 1) * PERIOD, 0.0))
    t, v = np.array(points).T
    return t, v


def clock_edges(frequency, count, delay=0.0):
    return delay + np.arange(count) / frequency


# read_wrdata

def test_read_wrdata_from_ngspice():
    data = measure.read_wrdata(CASES / "wrdata_rc.txt", ["time", "v(a)", "i(v1)"])
    assert set(data) == {"time", "v(a)", "i(v1)"}
    assert data["time"].size == 59
    assert data["time"][1] == pytest.approx(1e-11)
    assert data["v(a)"][1] == pytest.approx(6.28318530e-05)
    assert data["i(v1)"][1] == pytest.approx(-6.28312247e-08)


def test_read_wrdata_ignores_case():
    data = measure.read_wrdata(CASES / "wrdata_rc.txt", ["V(B)"])
    assert data["V(B)"][2] == pytest.approx(1.88493046e-09)


@pytest.mark.parametrize("name", ["wrdata_short_row.txt", "wrdata_non_number.txt",
                                  "wrdata_header_only.txt", "wrdata_empty.txt",
                                  "wrdata_two_scales.txt", "wrdata_no_names.txt",
                                  "no_such_file.txt"])
def test_read_wrdata_rejects_bad_file(name):
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / name, ["time", "v(out)"])


def test_read_wrdata_rejects_missing_column():
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / "wrdata_rc.txt", ["time", "v(c)"])


# crossings, periods, frequency, duty

def test_crossings_rise_and_fall():
    t, v = square(cycles=3)
    rises = measure.crossings(t, v, 0.6, "rise")
    falls = measure.crossings(t, v, 0.6, "fall")
    first_rise = 1.5 * EDGE
    assert rises == pytest.approx(first_rise + np.arange(3) * PERIOD, abs=1e-16)
    assert falls == pytest.approx(first_rise + 0.4 * PERIOD + np.arange(3) * PERIOD, abs=1e-16)


def test_crossings_interpolate():
    t = np.array([0.0, 1e-9, 2e-9])
    v = np.array([0.0, 0.4, 1.2])
    assert measure.crossings(t, v, 0.8, "rise") == pytest.approx([1.5e-9])
    assert measure.crossings(t, v, 0.8, "fall").size == 0


@pytest.mark.parametrize("t, v, edge", [
    ([], [], "rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], "rise"),
    ([0.0, 1.0], [0.0, float("nan")], "rise"),
    ([0.0, 1.0], ["0", "x"], "rise"),
    ([0.0, 1.0], [0.0, 1.0], "up"),
    ([1.0, 0.0], [0.0, 1.0], "rise"),
])
def test_crossings_reject_bad_input(t, v, edge):
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.5, edge)


def test_periods_and_frequency():
    t, v = square(cycles=10)
    assert measure.periods(t, v, 0.6) == pytest.approx(np.full(9, PERIOD), rel=1e-9)
    assert measure.mean_frequency(t, v, 0.6) == pytest.approx(600e6, rel=1e-9)


def test_duty_is_high_share():
    t, v = square(duty=0.4)
    assert measure.duty_pct(t, v, 0.6) == pytest.approx(40.0, abs=1e-6)
    assert measure.duty_pct(t, 1.2 - v, 0.6) == pytest.approx(60.0, abs=1e-6)


def test_single_cycle_raises():
    t, v = square(cycles=1)
    for function in (measure.periods, measure.mean_frequency, measure.duty_pct):
        with pytest.raises(ValueError):
            function(t, v, 0.6)


# phase errors

def test_phase_error_sign():
    ref = clock_edges(50e6, 10)
    when, lagging = measure.phase_errors(ref, ref + 120e-12)
    _, leading = measure.phase_errors(ref, ref - 120e-12)
    assert when == pytest.approx(ref, abs=1e-15)
    assert lagging == pytest.approx(np.full(10, 120e-12), abs=1e-15)
    assert leading == pytest.approx(np.full(10, -120e-12), abs=1e-15)


def test_phase_error_skips_far_edges():
    ref = clock_edges(50e6, 10)
    fb = ref[:5] + 50e-12
    when, errors = measure.phase_errors(ref, fb)
    assert when == pytest.approx(ref[:5], abs=1e-15)
    assert errors == pytest.approx(np.full(5, 50e-12), abs=1e-15)


def test_phase_error_rejects_bad_input():
    ref = clock_edges(50e6, 10)
    with pytest.raises(ValueError):
        measure.phase_errors(ref, [])
    with pytest.raises(ValueError):
        measure.phase_errors(ref[::-1], ref)


# power

def test_power_of_delivering_source():
    t = np.linspace(0, 10e-9, 11)
    current = np.full(t.size, -2e-3)
    assert measure.mean_power_mw(t, current, 1.2, 0, 10e-9) == pytest.approx(2.4)
    assert measure.mean_power_mw(t, -current, 1.2, 0, 10e-9) == pytest.approx(-2.4)


def test_power_window_is_interpolated():
    t = np.array([0.0, 10e-9])
    current = np.array([0.0, -10e-3])
    assert measure.mean_power_mw(t, current, 1.0, 5e-9, 10e-9) == pytest.approx(7.5)


def test_power_sign_against_ngspice():
    data = measure.read_wrdata(CASES / "wrdata_rc.txt", ["time", "v(a)", "v(b)", "i(v1)"])
    t = data["time"]
    delivered = data["v(a)"] * (data["v(a)"] - data["v(b)"]) / 1e3
    energy = np.sum(0.5 * (delivered[1:] + delivered[:-1]) * np.diff(t))
    expected = 1e3 * energy / (t[-1] - t[0])
    measured = measure.mean_power_mw(t, data["i(v1)"], data["v(a)"], t[0], t[-1])
    assert expected > 0
    assert measured == pytest.approx(expected, rel=1e-3)


def test_power_rejects_bad_window():
    t = np.linspace(0, 10e-9, 11)
    current = np.full(t.size, -1e-3)
    for t0, t1 in [(5e-9, 5e-9), (6e-9, 4e-9), (0, 11e-9), (-1e-9, 5e-9)]:
        with pytest.raises(ValueError):
            measure.mean_power_mw(t, current, 1.2, t0, t1)


# lock

def loop_edges(error=30e-12, slope=0.0, ratio=12, count=100):
    ref = clock_edges(50e6, count)
    fb = ref + error + slope * np.arange(count)
    out = clock_edges(ratio * 50e6, ratio * count + 1, delay=-100e-12)
    return ref, fb, out


def test_lock_when_clean():
    figures = measure.lock_figures(*loop_edges(), 12)
    assert figures["locked"] == 1
    assert figures["phase_error_ps"] == pytest.approx(30.0, abs=1e-3)
    assert figures["max_error_ps"] == pytest.approx(30.0, abs=1e-3)
    assert figures["drift_ps"] == pytest.approx(0.0, abs=1e-3)
    assert figures["cycles_per_ref"] == pytest.approx(12.0, rel=1e-9)


def test_lock_sign_follows_fb():
    figures = measure.lock_figures(*loop_edges(error=-80e-12), 12)
    assert figures["locked"] == 1
    assert figures["phase_error_ps"] == pytest.approx(-80.0, abs=1e-3)


def test_no_lock_on_large_error():
    figures = measure.lock_figures(*loop_edges(error=600e-12), 12)
    assert figures["locked"] == 0
    assert figures["max_error_ps"] == pytest.approx(600.0, abs=1e-3)


def test_no_lock_on_drift():
    # 0.5 ps a cycle moves the half means 16 ps apart
    figures = measure.lock_figures(*loop_edges(error=0.0, slope=0.5e-12), 12)
    assert figures["locked"] == 0
    assert figures["drift_ps"] == pytest.approx(16.0, abs=1e-3)


def test_no_lock_on_wrong_ratio():
    ref, fb, _ = loop_edges()
    out = clock_edges(11 * 50e6, 11 * 100 + 1, delay=-100e-12)
    figures = measure.lock_figures(ref, fb, out, 12)
    assert figures["locked"] == 0
    assert figures["cycles_per_ref"] == pytest.approx(11.0, rel=1e-9)


@pytest.mark.parametrize("first, second", [(100e-12, -300e-12), (-300e-12, 100e-12)])
def test_lock_max_error_takes_largest_magnitude(first, second):
    ref, fb, out = loop_edges(error=0.0)
    fb[-40] += first
    fb[-20] += second
    figures = measure.lock_figures(ref, fb, out, 12)
    assert figures["max_error_ps"] == pytest.approx(300.0, abs=1e-3)


def test_lock_rejects_bad_input():
    ref, fb, out = loop_edges(count=40)
    with pytest.raises(ValueError):
        measure.lock_figures(ref, fb, out, 12)
    ref, fb, out = loop_edges()
    for n in (0, 12.5, "12", None):
        with pytest.raises(ValueError):
            measure.lock_figures(ref, fb, out, n)
    with pytest.raises(ValueError):
        measure.lock_figures(ref, [], out, 12)
    with pytest.raises(ValueError):
        measure.lock_figures(ref, fb, out[:100], 12)


# worst

@pytest.mark.parametrize("values, worst", [
    ([49.0, 53.0], 53.0),
    ([53.0, 49.0], 53.0),
    ([47.0, 52.0], 47.0),
    ([52.0, 47.0], 47.0),
])
def test_worst_from_centre(values, worst):
    assert measure.worst_from(values, 50) == worst


def test_worst_from_other_centre():
    assert measure.worst_from([-90.0, 40.0], 0) == -90.0
    assert measure.worst_from([-90.0, 40.0], -60) == 40.0


@pytest.mark.parametrize("values", [[], [50.0, float("nan")], ["a"], None])
def test_worst_from_rejects_bad_input(values):
    with pytest.raises(ValueError):
        measure.worst_from(values, 50)


def test_loop_report_fails_on_bad_file(capsys):
    arguments = ["loop", str(CASES / "wrdata_short_row.txt"), "--n", "12", "--release", "320e-9",
                 "--phase-step", "4e-6", "--step-size", "200e-12", "--freq-step", "6e-6",
                 "--r", "22e3", "--c1", "24e-12", "--c2", "0.5e-12", "--gain", "500"]
    assert measure.main(arguments) == 1
    assert "no column v(fb)" in capsys.readouterr().err


# settling

def test_settle_time_is_last_entry_into_band():
    times = np.arange(6) * 1e-6
    errors = np.array([2e-9, 30e-12, 80e-12, 40e-12, -20e-12, 10e-12])
    assert measure.settle_time(times, errors, 50e-12) == pytest.approx(3e-6)
    assert measure.settle_time(times, -errors, 50e-12) == pytest.approx(3e-6)


def test_settle_time_never_settled():
    times = np.arange(3) * 1e-6
    assert measure.settle_time(times, [0.0, 0.0, 60e-12], 50e-12) == float("inf")


def test_settle_time_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.settle_time([0.0, 1.0], [0.0], 50e-12)
    with pytest.raises(ValueError):
        measure.settle_time([], [], 50e-12)


# closed-loop response

LOOP = (22e3, 24e-12, 0.5e-12, 500.0, 20e-9)
FREQUENCIES = np.logspace(4, np.log10(22.5e6), 2000)


def test_step_to_response_first_order():
    # s[k] = 1 - a**k has H(z) = (1 - a) / (z - a)
    a, period = 0.8, 20e-9
    step = 1 - a ** np.arange(200)
    f = np.array([1e5, 1e6, 5e6])
    z = np.exp(2j * np.pi * f * period)
    expected = (1 - a) / (z - a)
    assert measure.step_to_response(step, period, f) == pytest.approx(expected, rel=1e-9)


def test_bandwidth_of_first_order_lowpass():
    f = np.logspace(4, 8, 4000)
    response = 1 / (1 + 1j * f / 2e6)
    bandwidth, peaking = measure.bandwidth_peaking(f, response)
    assert bandwidth == pytest.approx(2e6 * np.sqrt(10 ** 0.3 - 1), rel=1e-3)
    assert peaking == 0.0


def test_bandwidth_needs_roll_off():
    f = np.logspace(4, 6, 100)
    with pytest.raises(ValueError):
        measure.bandwidth_peaking(f, np.ones(f.size))


def test_open_loop_design_point():
    gain = measure.open_loop(FREQUENCIES, *LOOP)
    bandwidth, peaking = measure.bandwidth_peaking(FREQUENCIES, gain / (1 + gain))
    crossover, margin = measure.phase_margin(FREQUENCIES, gain)
    assert bandwidth == pytest.approx(2.596e6, rel=2e-3)
    assert peaking == pytest.approx(1.114, abs=2e-3)
    assert crossover == pytest.approx(1.73e6, rel=5e-3)
    assert margin == pytest.approx(67.2, abs=0.1)


def test_delay_lowers_margin():
    with_delay = measure.open_loop(FREQUENCIES, *LOOP)
    without = measure.open_loop(FREQUENCIES, *LOOP[:4], 0.0)
    assert measure.phase_margin(FREQUENCIES, with_delay)[1] < measure.phase_margin(FREQUENCIES, without)[1] - 5


def test_loop_steps_settle_to_one():
    period = LOOP[4]
    delayed = measure.loop_step(np.arange(200) * period, *LOOP)
    sampled = measure.sampled_loop_step(200, *LOOP)
    for step in (delayed, sampled):
        assert step[0] == 0.0
        assert step[-1] == pytest.approx(1.0, abs=0.01)
        assert 1.05 < step.max() < 1.2


def test_sampled_step_first_edge():
    # the first charge lands on c2 and relaxes into c1 through r
    r, c1, c2, gain, period = LOOP
    series = r * c1 * c2 / (c1 + c2)
    kick = gain * period / c2 * (c2 / (c1 + c2) * period
                                 + c1 / (c1 + c2) * series * (1 - np.exp(-period / series)))
    step = measure.sampled_loop_step(2, *LOOP)
    assert step[1] == pytest.approx(kick, rel=1e-6)


def test_filter_charges_known_steps():
    t = np.linspace(0, 40e-9, 401)
    vc1 = 0.6 + 1e-3 * (t > 10e-9) - 2e-3 * (t > 30e-9)
    vctrl = 0.6 + 0 * t
    charges = measure.filter_charges(t, vc1, vctrl, 24e-12, 0.5e-12, [5e-9, 25e-9, 35e-9])
    assert charges == pytest.approx([24e-15, -48e-15], rel=1e-6)


def test_filter_charges_counts_c2():
    t = np.linspace(0, 20e-9, 201)
    vctrl = 0.6 + 10e-3 * (t > 10e-9)
    charges = measure.filter_charges(t, 0.6 + 0 * t, vctrl, 24e-12, 0.5e-12, [5e-9, 15e-9])
    assert charges == pytest.approx([5e-15], rel=1e-6)


def test_filter_charges_rejects_samples_outside():
    t = np.linspace(0, 20e-9, 201)
    with pytest.raises(ValueError):
        measure.filter_charges(t, 0 * t, 0 * t, 1e-12, 1e-12, [5e-9, 25e-9])


def test_correction_agrees_with_sign():
    errors = [300e-12, 120e-12, 20e-12, -200e-12]
    charges = [4e-15, 1e-15, -1e-16, -2e-15]
    assert measure.correction_agrees(errors, charges, 50e-12) == (3, 3)


def test_correction_catches_swapped_pump():
    errors = [300e-12, 120e-12, -200e-12]
    charges = [-4e-15, -1e-15, 2e-15]
    assert measure.correction_agrees(errors, charges, 50e-12) == (3, 0)


def test_correction_rejects_unequal_lengths_and_garbage():
    with pytest.raises(ValueError):
        measure.correction_agrees([1e-10, 2e-10], [1e-15], 50e-12)
    with pytest.raises(ValueError):
        measure.correction_agrees(["late"], [1e-15], 50e-12)
