from pathlib import Path

import numpy as np
import pytest

from deck_run import run_deck
import measure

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


@pytest.mark.parametrize("at, dip", [(0.6, [0.6, 0.3, 0.0]), (0.2, [0.6, 0.9, 1.2])])
def test_duty_rejects_garbled_cycle(at, dip):
    # a waveform that touches the level and turns back gives a rise with no fall, or a fall with no rise
    t, v = square(cycles=6)
    extra = 3 * PERIOD + (at + np.array([0.0, 0.01, 0.02])) * PERIOD
    order = np.argsort(np.append(t, extra), kind="stable")
    garbled_t, garbled_v = np.append(t, extra)[order], np.append(v, dip)[order]
    with pytest.raises(ValueError):
        measure.duty_pct(garbled_t, garbled_v, 0.6)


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


def test_split_power_of_two_blocks():
    t = np.linspace(0, 10e-9, 11)
    steady = np.full(t.size, -1e-3)
    ramp = np.linspace(0, -2e-3, t.size)
    total, blocks, miss = measure.split_power_mw(t, steady + ramp, {"a": steady, "b": ramp}, 1.2, 0, 10e-9)
    assert total == pytest.approx(2.4)
    assert blocks == pytest.approx({"a": 1.2, "b": 1.2})
    assert miss == pytest.approx(0, abs=1e-12)


def test_split_power_misses_a_block_fed_past_its_source():
    t = np.linspace(0, 10e-9, 11)
    steady = np.full(t.size, -1e-3)
    _, blocks, miss = measure.split_power_mw(t, 2.5 * steady, {"a": steady, "b": steady}, 1.2, 0, 10e-9)
    assert sum(blocks.values()) == pytest.approx(2.4)
    assert miss == pytest.approx(-0.2)


def test_split_power_sign_against_ngspice(tmp_path):
    # each block's source runs from its pin to vdd, as in the loop bench
    result, _ = run_deck(tmp_path, f"""split supply
vsupply vdd 0 1.2
vpower_a vdd_a vdd 0
vpower_b vdd_b vdd 0
ra vdd_a 0 1k
rb vdd_b 0 2k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 10n
wrdata {tmp_path / "split.txt"} i(vsupply) i(vpower_a) i(vpower_b)
.endc
.end
""")
    assert result.returncode == 0
    data = measure.read_wrdata(tmp_path / "split.txt", ["time", "i(vsupply)", "i(vpower_a)", "i(vpower_b)"])
    total, blocks, miss = measure.split_power_mw(data["time"], data["i(vsupply)"],
                                                 {"a": data["i(vpower_a)"], "b": data["i(vpower_b)"]}, 1.2, 0, 10e-9)
    assert total == pytest.approx(2.16)
    assert blocks == pytest.approx({"a": 1.44, "b": 0.72})
    assert miss == pytest.approx(0, abs=1e-9)


def test_split_power_needs_blocks_and_a_delivering_supply():
    t = np.linspace(0, 10e-9, 11)
    steady = np.full(t.size, -1e-3)
    with pytest.raises(ValueError, match="no block currents"):
        measure.split_power_mw(t, steady, {}, 1.2, 0, 10e-9)
    with pytest.raises(ValueError, match="no power to split"):
        measure.split_power_mw(t, np.zeros(t.size), {"a": steady}, 1.2, 0, 10e-9)
    with pytest.raises(ValueError):
        measure.split_power_mw(t, steady, {"a": steady[:5]}, 1.2, 0, 10e-9)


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


def test_lock_phase_error_is_mean_of_later_half():
    # 300 ps before the window, 100 ps in its first half and 20 ps in its second
    ref, fb, out = loop_edges(error=0.0)
    fb[:35] += 300e-12
    fb[35:67] += 100e-12
    fb[67:] += 20e-12
    figures = measure.lock_figures(ref, fb, out, 12)
    assert figures["phase_error_ps"] == pytest.approx(20.0, abs=1e-3)
    assert figures["drift_ps"] == pytest.approx(-80.0, abs=1e-3)
    assert figures["max_error_ps"] == pytest.approx(100.0, abs=1e-3)
    assert figures["locked"] == 0


@pytest.mark.parametrize("spike, locked", [(490e-12, 1), (510e-12, 0), (-490e-12, 1), (-510e-12, 0)])
def test_lock_max_error_threshold(spike, locked):
    # one spike in each half keeps the drift at zero
    ref, fb, out = loop_edges(error=0.0)
    fb[-50] += spike
    fb[-10] += spike
    assert measure.lock_figures(ref, fb, out, 12)["locked"] == locked


@pytest.mark.parametrize("drift, locked", [(9.5e-12, 1), (10.5e-12, 0), (-9.5e-12, 1), (-10.5e-12, 0)])
def test_lock_drift_threshold(drift, locked):
    figures = measure.lock_figures(*loop_edges(error=0.0, slope=drift / 32), 12)
    assert figures["drift_ps"] == pytest.approx(drift * 1e12, abs=1e-6)
    assert figures["locked"] == locked


@pytest.mark.parametrize("extra, locked", [(0.4, 1), (0.6, 0), (-0.4, 1), (-0.6, 0)])
def test_lock_count_threshold(extra, locked):
    ref, fb, _ = loop_edges()
    out = clock_edges((12 * 64 + extra) / (64 * 20e-9), 12 * 100 + 20, delay=-100e-12)
    figures = measure.lock_figures(ref, fb, out, 12)
    assert figures["cycles_per_ref"] * 64 == pytest.approx(12 * 64 + extra, abs=1e-6)
    assert figures["locked"] == locked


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


# filter charge and correction

def test_filter_charges_known_steps():
    t = np.linspace(0, 40e-9, 401)
    vc1 = 0.6 + 1e-3 * (t > 10e-9) - 2e-3 * (t > 30e-9)
    vctrl = 0.6 + 0 * t
    charges = measure.filter_charges(t, vc1, vctrl, 24e-12, 0.5e-12, [5e-9, 25e-9, 35e-9])
    assert charges == pytest.approx([24e-15, -48e-15], rel=1e-6, abs=0)


def test_filter_charges_counts_c2():
    t = np.linspace(0, 20e-9, 201)
    vctrl = 0.6 + 10e-3 * (t > 10e-9)
    charges = measure.filter_charges(t, 0.6 + 0 * t, vctrl, 24e-12, 0.5e-12, [5e-9, 15e-9])
    assert charges == pytest.approx([5e-15], rel=1e-6, abs=0)


def test_filter_charges_adds_both_capacitors_with_their_signs():
    t = np.linspace(0, 20e-9, 201)
    vc1 = 0.6 + 1e-3 * (t > 10e-9)
    vctrl = 0.6 - 4e-3 * (t > 10e-9)
    charges = measure.filter_charges(t, vc1, vctrl, 24e-12, 0.5e-12, [5e-9, 15e-9])
    assert charges == pytest.approx([22e-15], rel=1e-6, abs=0)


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


# divider and stage delays

def test_divider_delay_from_latest_clock_rise():
    clock = clock_edges(600e6, 40)
    divided = clock[[5, 17, 29]] + 320e-12
    assert measure.divider_delay(clock, divided) == pytest.approx(320e-12, abs=1e-15)


def test_divider_delay_rejects_bad_input():
    clock = clock_edges(600e6, 40)
    with pytest.raises(ValueError):
        measure.divider_delay(clock, [])
    with pytest.raises(ValueError):
        measure.divider_delay(clock, [clock[0] - 1e-10])
    with pytest.raises(ValueError):
        measure.divider_delay(clock[::2][:3], [clock[0] + 1e-10, clock[4] + 5e-9])


def test_stage_delay_pairs_each_input_with_next_output():
    inputs = clock_edges(50e6, 4)
    assert measure.stage_delay(inputs, inputs + 400e-12) == pytest.approx(400e-12, abs=1e-15)
    # an output before the first input is not the first input's
    assert measure.stage_delay(inputs, np.append(inputs[0] - 1e-9, inputs[1:] + 400e-12)) == pytest.approx(400e-12, abs=1e-15)


def test_stage_delay_rejects_missing_outputs():
    inputs = clock_edges(50e6, 4)
    with pytest.raises(ValueError):
        measure.stage_delay(inputs, inputs - 1e-9)
    with pytest.raises(ValueError):
        measure.stage_delay(inputs, [])


def test_edge_times_of_unequal_edges():
    # 40 ps rise and 100 ps fall over the full swing
    t = np.array([0.0, 1e-9, 1.04e-9, 2e-9, 2.1e-9, 3e-9, 3.04e-9, 4e-9])
    v = np.array([0.0, 0.0, 1.2, 1.2, 0.0, 0.0, 1.2, 1.2])
    rise, fall = measure.edge_times(t, v, 1.2)
    assert rise == pytest.approx(40e-12, rel=1e-6)
    assert fall == pytest.approx(100e-12, rel=1e-6)
    rise, fall = measure.edge_times(t, 1.2 - v, 1.2)
    assert rise == pytest.approx(100e-12, rel=1e-6)
    assert fall == pytest.approx(40e-12, rel=1e-6)


def test_edge_times_rejects_missing_edges():
    t = np.array([0.0, 1e-9, 1.04e-9, 2e-9])
    with pytest.raises(ValueError):
        measure.edge_times(t, np.array([0.0, 0.0, 1.2, 1.2]), 1.2)
    with pytest.raises(ValueError):
        measure.edge_times(t, np.zeros(4), 1.2)
    with pytest.raises(ValueError):
        measure.edge_times(t, np.array([0.0, 0.0, 1.2, 1.2]), 0)


# tuning table

TABLE_VCTRL = np.array([0.3, 0.36, 0.48, 0.6, 0.72, 0.84])
TABLE_VN = np.array([0.40, 0.44, 0.52, 0.60, 0.68, 0.76])
TABLE_F = np.array([420e6, 470e6, 550e6, 620e6, 680e6, 720e6])


def test_lock_point_inside_a_segment():
    point = measure.lock_point(TABLE_VN, TABLE_F, TABLE_VCTRL, 600e6)
    # 600 MHz lies 5/7 of the way from 550 to 620 MHz
    assert point["vn"] == pytest.approx(0.52 + 0.08 * 5 / 7, rel=1e-9)
    assert point["vctrl"] == pytest.approx(0.48 + 0.12 * 5 / 7, rel=1e-9)
    assert point["kvco"] == pytest.approx(70e6 / 0.12, rel=1e-9)
    assert point["kvco_vn"] == pytest.approx(70e6 / 0.08, rel=1e-9)


def test_lock_point_ignores_table_order():
    order = [3, 0, 5, 1, 4, 2]
    point = measure.lock_point(TABLE_VN[order], TABLE_F[order], TABLE_VCTRL[order], 600e6)
    assert point["vctrl"] == pytest.approx(0.48 + 0.12 * 5 / 7, rel=1e-9)


def test_lock_point_at_table_end_keeps_last_segment():
    point = measure.lock_point(TABLE_VN, TABLE_F, TABLE_VCTRL, 720e6)
    assert point["vctrl"] == pytest.approx(0.84)
    assert point["kvco"] == pytest.approx(40e6 / 0.12, rel=1e-9)


def test_lock_point_rejects_bad_tables():
    with pytest.raises(ValueError):
        measure.lock_point(TABLE_VN, TABLE_F, TABLE_VCTRL, 800e6)
    with pytest.raises(ValueError):
        measure.lock_point(TABLE_VN, TABLE_F, TABLE_VCTRL, 400e6)
    turning = TABLE_F.copy()
    turning[-1] = 610e6
    with pytest.raises(ValueError):
        measure.lock_point(TABLE_VN, turning, TABLE_VCTRL, 600e6)
    with pytest.raises(ValueError):
        measure.lock_point(TABLE_VN[:-1], TABLE_F, TABLE_VCTRL, 600e6)
    with pytest.raises(ValueError):
        measure.lock_point(TABLE_VN, TABLE_F, TABLE_VCTRL, float("nan"))


# scatter

@pytest.mark.parametrize("errors, scatter", [
    ([10e-12, 12e-12, 4e-12, 9e-12], 8e-12),
    ([9e-12, 4e-12, 12e-12, 10e-12], 8e-12),
    ([-20e-12, -20e-12, -17e-12], 3e-12),
])
def test_cycle_scatter_takes_largest_step(errors, scatter):
    assert measure.cycle_scatter(errors) == pytest.approx(scatter, abs=1e-18)


def test_cycle_scatter_rejects_bad_input():
    for errors in ([], [1e-12], [1e-12, float("nan")], ["x", "y"]):
        with pytest.raises(ValueError):
            measure.cycle_scatter(errors)


def start_edges(first, fast_until, fast, slow, end):
    """Rising edges from `first`, with period `fast` up to `fast_until` and `slow` after it."""
    edges, t = [], first
    while t < end:
        edges.append(t)
        t += fast if t < fast_until else slow
    return np.array(edges)


def test_speed_schedule_of_a_ring_twice_as_fast_for_a_microsecond():
    rises = start_edges(0.3e-6, 1.3e-6, 1e-9, 2e-9, 3e-6)
    pairs = measure.speed_schedule(rises, 0.1e-6, 3e-6, 100e-9, 200e-9)
    times = np.array([t for t, _ in pairs])
    speeds = np.array([f for _, f in pairs])
    assert pairs[0] == (pytest.approx(0.2e-6), pytest.approx(2.0, rel=1e-3))
    assert np.all(np.diff(times) > 0)
    assert speeds[(times > 0.3e-6) & (times < 1.1e-6)] == pytest.approx(2.0, rel=1e-3)
    assert speeds[(times > 1.3e-6) & (times < 2.8e-6)] == pytest.approx(1.0, rel=1e-3)
    assert pairs[-1] == (pytest.approx(2.9e-6), 1.0)


def test_speed_schedule_of_a_slow_start_reads_below_one():
    rises = start_edges(0.2e-6, 1.0e-6, 4e-9, 2e-9, 3e-6)
    pairs = measure.speed_schedule(rises, 0.1e-6, 3e-6, 100e-9, 200e-9)
    assert pairs[0][1] == pytest.approx(0.5, rel=1e-3)
    assert pairs[1][1] == pytest.approx(0.5, rel=1e-3)


def test_speed_schedule_takes_the_settled_speed_from_the_last_span_only():
    # the period halves 300 ns before the end, so only the last 200 ns give the settled speed
    rises = start_edges(0.3e-6, 2.7e-6, 2e-9, 1e-9, 3e-6)
    pairs = measure.speed_schedule(rises, 0.1e-6, 3e-6, 100e-9, 200e-9)
    assert pairs[1][1] == pytest.approx(0.5, rel=1e-3)


def test_speed_schedule_ignores_edges_before_bias_en():
    rises = np.concatenate([[0.01e-6, 0.02e-6], start_edges(0.3e-6, 0.0, 2e-9, 2e-9, 3e-6)])
    pairs = measure.speed_schedule(rises, 0.1e-6, 3e-6, 100e-9, 200e-9)
    assert pairs[0] == (pytest.approx(0.2e-6), pytest.approx(1.0, rel=1e-3))


@pytest.mark.parametrize("change", ["reversed", "nan", "few", "late_edge", "gap", "long_settle", "short"])
def test_speed_schedule_rejects_bad_records(change):
    rises = start_edges(0.3e-6, 1.3e-6, 1e-9, 2e-9, 3e-6)
    end, settled = 3e-6, 200e-9
    if change == "reversed":
        rises = rises[::-1]
    elif change == "nan":
        rises[10] = np.nan
    elif change == "few":
        rises = rises[:2]
    elif change == "late_edge":
        end = rises[-1] - 1e-9
    elif change == "gap":
        rises = rises[(rises < 1.0e-6) | (rises > 1.25e-6)]
    elif change == "long_settle":
        settled = 5e-6
    elif change == "short":
        rises = start_edges(0.3e-6, 0.0, 2e-9, 2e-9, 0.35e-6)
        end = 0.36e-6
        settled = 0.05e-6
    with pytest.raises(ValueError):
        measure.speed_schedule(rises, 0.1e-6, end, 100e-9, settled)
