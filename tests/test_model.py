import math
import subprocess

import numpy as np
import pytest

from model import loop

F_REF = 50e6


def second_order(zeta=0.7, fn=1e6, delay=0.0):
    # a tiny c2, a far bias pole and a reference 50000 times the natural frequency leave the continuous
    # G = (K/C1)(1 + s*R*C1)/s^2, which the sampled loop must follow
    c1 = 24e-12
    wn = 2 * math.pi * fn
    gain = wn ** 2 * c1
    r = 2 * zeta / (wn * c1)
    return loop.LoopParameters(f_ref=5e10, n=10, icp=10e-6, kvco=gain * 10 / 10e-6, r=r, c1=c1, c2=1e-18,
                               bias_pole=1e12, delay=delay), wn


def test_second_order_bandwidth_and_peaking_from_closed_form():
    zeta = 0.7
    p, wn = second_order(zeta)
    a = 1 + 2 * zeta ** 2
    expected_bw = wn * math.sqrt(a + math.sqrt(a ** 2 + 1)) / (2 * math.pi)
    assert loop.bandwidth_hz(p) == pytest.approx(expected_bw, rel=1e-3)

    # peak of |(2*zeta*wn*s + wn^2) / (s^2 + 2*zeta*wn*s + wn^2)|
    wp = wn * math.sqrt((math.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2))
    s = 1j * wp
    expected_peak = 20 * math.log10(abs((2 * zeta * wn * s + wn ** 2) / (s ** 2 + 2 * zeta * wn * s + wn ** 2)))
    assert loop.peaking_db(p) == pytest.approx(expected_peak, abs=2e-3)
    assert loop.phase_margin_deg(p) > 60


def test_default_delay_is_half_a_reference_period():
    p = loop.LoopParameters(f_ref=F_REF, n=12, icp=15e-6, kvco=376e6, r=22e3, c1=24e-12, c2=0.5e-12, bias_pole=60e6)
    assert p.delay == pytest.approx(10e-9)
    assert p.gain == pytest.approx(470)


def test_design_point_and_tenth_resistor():
    p = loop.LoopParameters(f_ref=F_REF, n=12, icp=15e-6, kvco=376e6, r=22e3, c1=24e-12, c2=0.5e-12, bias_pole=60e6)
    assert 2.0e6 < loop.bandwidth_hz(p) < 2.5e6
    assert loop.peaking_db(p) < 1.8
    assert 60 < loop.phase_margin_deg(p) < 70
    short = loop.LoopParameters(f_ref=F_REF, n=12, icp=15e-6, kvco=376e6, r=2.2e3, c1=24e-12, c2=0.5e-12,
                                bias_pole=60e6)
    assert loop.peaking_db(short) > 10


def test_sampled_bandwidth_lies_between_the_continuous_forms():
    values = dict(f_ref=F_REF, n=12, icp=15e-6, kvco=376e6, r=22e3, c1=24e-12, c2=0.5e-12, bias_pole=1e13)

    def continuous(p):
        frequencies = np.logspace(4, np.log10(25e6), 20000)
        gain = loop.loop_gain(p, frequencies)
        closed = 20 * np.log10(np.abs(gain / (1 + gain)))
        return frequencies[np.nonzero(closed < -3.0103)[0][0]]

    held = continuous(loop.LoopParameters(**values))
    plain = continuous(loop.LoopParameters(**values, delay=0.0))
    sampled = loop.bandwidth_hz(loop.LoopParameters(**values))
    assert plain < sampled < held


def test_negative_phase_margin():
    # crossover at wc with the zero at wc (+45 degrees) and a delay of 128 degrees there
    wc = 2 * math.pi * 2e6
    c1 = 24e-12
    r = 1 / (wc * c1)
    delay = math.radians(128) / wc
    gain = wc ** 2 * c1 / math.sqrt(2)
    p = loop.LoopParameters(f_ref=F_REF, n=10, icp=10e-6, kvco=gain * 10 / 10e-6, r=r, c1=c1, c2=0.0,
                            bias_pole=1e13, delay=delay)
    assert loop.crossover_hz(p) == pytest.approx(2e6, rel=1e-4)
    assert loop.phase_margin_deg(p) == pytest.approx(-83, abs=0.05)
    assert not loop.is_stable(p)


def test_loop_without_a_zero_is_unstable_in_both_forms():
    # R of 1 ohm leaves two integrators and the sampling lag
    p = loop.LoopParameters(f_ref=F_REF, n=12, icp=15e-6, kvco=376e6, r=1.0, c1=24e-12, c2=0.5e-12, bias_pole=60e6)
    assert loop.phase_margin_deg(p) < 0
    assert not loop.is_stable(p)
    assert not loop.is_sampled_stable(p)
    with pytest.raises(ValueError):
        loop.peaking_db(p)
    with pytest.raises(ValueError):
        loop.bandwidth_hz(p)


def test_phase_step_error_matches_closed_form_and_sign():
    zeta = 0.7
    p, wn = second_order(zeta)
    wd = wn * math.sqrt(1 - zeta ** 2)
    times = np.linspace(0, 3e-6, 61)
    step = 2e-9
    expected = step * np.exp(-zeta * wn * times) * (np.cos(wd * times) - zeta * wn / wd * np.sin(wd * times))
    error = loop.phase_step_error(p, times, step)
    assert error[0] == pytest.approx(step)
    assert np.max(np.abs(error - expected)) < 0.002 * step


def test_frequency_step_error_matches_closed_form_and_sign():
    zeta = 0.7
    p, wn = second_order(zeta)
    wd = wn * math.sqrt(1 - zeta ** 2)
    times = np.linspace(0, 3e-6, 61)
    relative = 0.005
    expected = relative / wd * np.exp(-zeta * wn * times) * np.sin(wd * times)
    error = loop.frequency_step_error(p, times, relative)
    assert np.max(error) > 0
    # the sampled loop pumps 0.5 % more often after the step, which the closed form leaves out
    assert np.max(np.abs(error - expected)) < 0.01 * np.max(expected)


def test_first_cycle_after_a_phase_step():
    # the pump charge lands on C2 and shares into C1 through R; with a far bias pole the feedback edge
    # one period later has moved by kvco / (n * f_ref) times the integral of vctrl
    p = loop.LoopParameters(f_ref=F_REF, n=12, icp=15e-6, kvco=376e6, r=22e3, c1=24e-12, c2=0.5e-12, bias_pole=1e12)
    step, period = 2e-9, 1 / F_REF
    charge = loop.first_correction(p, step)
    tau = p.r * p.c1 * p.c2 / (p.c1 + p.c2)
    area = charge * period / (p.c1 + p.c2) + charge * (1 / p.c2 - 1 / (p.c1 + p.c2)) * tau * (1 - math.exp(-period / tau))
    expected = step - p.kvco / (p.n * p.f_ref) * area
    assert loop.phase_step_error(p, [period], step)[0] == pytest.approx(expected, rel=1e-4)
    assert loop.phase_step_error(p, [period], -step)[0] == pytest.approx(-expected, rel=1e-4)


def test_first_correction_is_pump_charge_with_sign():
    p = loop.LoopParameters(f_ref=F_REF, n=12, icp=15e-6, kvco=376e6, r=22e3, c1=24e-12, c2=0.5e-12, bias_pole=60e6)
    assert loop.first_correction(p, 300e-12) == pytest.approx(4.5e-15)
    assert loop.first_correction(p, -300e-12) == pytest.approx(-4.5e-15)


def test_agreement_pct():
    assert loop.agreement_pct([1.0, 2.0, 3.0], [1.0, 2.5, 2.0], 2.0) == pytest.approx(50)
    assert loop.agreement_pct([1.0, 2.0], [1.0, 2.0], -4.0) == 0


@pytest.mark.parametrize("model, measured, scale", [
    ([1.0, 2.0], [1.0], 1.0),
    ([], [], 1.0),
    ([1.0, float("nan")], [1.0, 2.0], 1.0),
    ([1.0, 2.0], [1.0, float("inf")], 1.0),
    ([1.0, 2.0], [1.0, 2.0], 0.0),
    ([1.0, 2.0], [1.0, 2.0], float("nan")),
])
def test_agreement_rejects_bad_records(model, measured, scale):
    with pytest.raises(ValueError):
        loop.agreement_pct(model, measured, scale)


@pytest.mark.parametrize("name, value", [("icp", 0.0), ("kvco", -1.0), ("r", float("nan")), ("c1", None),
                                         ("c2", -1e-12), ("delay", -1e-9), ("n", "12")])
def test_parameters_reject_garbled_values(name, value):
    values = dict(f_ref=F_REF, n=12, icp=15e-6, kvco=376e6, r=22e3, c1=24e-12, c2=0.5e-12, bias_pole=60e6)
    values[name] = value
    with pytest.raises((ValueError, TypeError)):
        loop.LoopParameters(**values)


def test_times_must_be_ordered_and_finite():
    p, _ = second_order()
    with pytest.raises(ValueError):
        loop.phase_step_error(p, [], 1e-9)
    with pytest.raises(ValueError):
        loop.phase_step_error(p, [2e-9, 1e-9], 1e-9)
    with pytest.raises(ValueError):
        loop.frequency_step_error(p, [0, float("nan")], 0.005)


# noise, jitter and spur

from model import blocks, noise  # noqa: E402


def test_jitter_of_flat_phase_noise():
    frequency = np.logspace(3, 9, 200)
    psd = noise.dbc_to_time_psd(np.full(frequency.size, -100.0), 600e6)
    expected = math.sqrt(2e-10 * (25e6 - 10e3)) / (2 * math.pi * 600e6)
    assert noise.jitter_rms(frequency, psd) == pytest.approx(expected, rel=1e-3)
    assert expected == pytest.approx(18.75e-12, rel=1e-3)


def test_jitter_of_twenty_db_a_decade():
    frequency = np.logspace(3, 9, 61)
    dbc = -90 - 20 * np.log10(frequency / 1e5)
    psd = noise.dbc_to_time_psd(dbc, 600e6)
    expected = math.sqrt(2e-9 * 1e10 * (1 / 1e4 - 1 / 25e6)) / (2 * math.pi * 600e6)
    assert noise.jitter_rms(frequency, psd) == pytest.approx(expected, rel=1e-3)


def test_crystal_profile():
    assert noise.crystal_dbc([10e3])[0] == pytest.approx(-130, abs=0.05)
    assert noise.crystal_dbc([10e6])[0] == pytest.approx(-150, abs=0.01)
    assert noise.crystal_dbc([100e3])[0] == pytest.approx(-146.99, abs=0.05)


@pytest.mark.parametrize("frequency, psd", [
    ([1e3, 1e9], [1e-30]),
    ([1e5, 1e9], [1e-30, 1e-30]),
    ([1e3, 1e7], [1e-30, 1e-30]),
    ([1e3, 1e9], [1e-30, float("nan")]),
    ([1e3, 1e9], [1e-30, -1e-30]),
    ([], []),
])
def test_jitter_rejects_bad_spectra(frequency, psd):
    with pytest.raises(ValueError):
        noise.jitter_rms(frequency, psd)


def sine_kicks(amplitude=2e13, period=1.6e-9, charge=1e-15, kicks=24, spacing=6, offset=0.5):
    # edges of an oscillator whose sensitivity is amplitude * sin(2 pi x) [rad/C]
    edges, kick_times, t, phase_index = [], [], 0.0, 0
    for k in range(kicks + 1):
        for _ in range(spacing):
            edges.append(t)
            t += period
        if k == kicks:
            break
        x = (k + offset) / kicks
        kick_times.append(edges[-1] + x * period)
        shift = -amplitude * math.sin(2 * math.pi * x) * charge * period / (2 * math.pi)
        # the next edge still comes after the kick, then every later edge keeps the shift
        t += shift
    return np.array(edges), np.array(kick_times), period, charge


def test_isf_of_a_sine():
    edges, kick_times, period, charge = sine_kicks()
    phases, shifts, measured_period = blocks.kick_response(edges, kick_times)
    assert measured_period == pytest.approx(period, rel=1e-9)
    phases, sensitivity = blocks.isf_from_kicks(phases, shifts, period, charge)
    assert np.allclose(sensitivity, 2e13 * np.sin(2 * np.pi * phases), atol=2e13 * 0.01)
    # a kick a quarter cycle after the rising edge advances the edges
    assert sensitivity[np.argmin(np.abs(phases - 0.25))] > 0


def test_isf_refuses_a_ring_still_settling():
    edges, kick_times, period, charge = sine_kicks()
    # the period falls by 1 % a cycle up to the first kick, as a ring does while its bias settles
    settling = edges.copy()
    before = np.flatnonzero(edges < kick_times[0])
    for count, index in enumerate(before[::-1]):
        settling[index] -= 0.01 * period * count * (count + 1) / 2
    with pytest.raises(ValueError):
        blocks.kick_response(settling, kick_times)
    blocks.kick_response(edges, kick_times)


def test_isf_from_two_runs_in_either_order():
    first = sine_kicks(period=1.6e-9, kicks=12, offset=0.25)
    second = sine_kicks(period=1.62e-9, kicks=12, offset=0.75)
    runs = [(edges, kick_times, charge) for edges, kick_times, _, charge in (first, second)]
    phases, sensitivity, period = blocks.isf_from_runs(runs)
    assert phases.size == 24 and np.all(np.diff(phases) > 0)
    assert np.allclose(phases, (np.arange(24) + 0.5) / 24, atol=1e-3)
    assert np.allclose(sensitivity, 2e13 * np.sin(2 * np.pi * phases), atol=2e13 * 0.01)
    assert period == pytest.approx(1.61e-9, rel=1e-9)
    swapped = blocks.isf_from_runs(runs[::-1])
    assert np.array_equal(swapped[0], phases) and np.array_equal(swapped[1], sensitivity)


def test_isf_from_runs_rejects_missing_runs():
    with pytest.raises(ValueError):
        blocks.isf_from_runs([])
    edges, kick_times, _, charge = sine_kicks(kicks=4)
    with pytest.raises(ValueError):
        blocks.isf_from_runs([(edges[:3], kick_times, charge)])


def test_kick_plan_split_in_two_keeps_every_phase():
    period, settle = 1 / 600e6, 26e-9
    whole = blocks.kick_plan(settle, period, 24)
    halves = blocks.kick_plan(settle, period, 12) + blocks.kick_plan(settle, period, 12, first=12)
    assert whole[:12] == halves[:12]
    # kick j of the plan lands j/20 of a cycle into its cycle, in either run
    for times in (whole, halves):
        phases = ((np.array(times) - settle) / period) % 1
        assert np.allclose(phases, (np.arange(24) / 20) % 1, atol=1e-9)
    assert halves[12] == pytest.approx(settle + 0.6 * period, rel=1e-12)
    assert np.all(np.diff(halves[12:]) == pytest.approx(4.05 * period, rel=1e-12))


def test_kick_plan_rejects_a_bad_plan():
    for kicks, period, spacing, first in ((0, 1e-9, 4, 0), (12, 0.0, 4, 0), (12, 1e-9, 0, 0), (12, 1e-9, 4, -1)):
        with pytest.raises(ValueError):
            blocks.kick_plan(20e-9, period, kicks, spacing, first)


def test_ring_phase_noise_of_a_sine():
    x = np.arange(64) / 64
    h = 2e13 * np.sin(2 * np.pi * x)
    white = np.full(64, 1e-24)
    flicker = np.full(64, 1e-18)
    rising = x < 0.5
    f = 1e6
    expected_white = 5 * (2e13 ** 2 / 2 * 1e-24) / (2 * math.pi * f) ** 2
    assert noise.ring_phase_psd([f], h, white, np.zeros(64), rising)[0] == pytest.approx(expected_white, rel=1e-9)
    half = np.sum(h[rising] * 1e-9) / 64
    expected_flicker = 5 * 2 * half ** 2 / f / (2 * math.pi * f) ** 2
    assert half == pytest.approx(2e13 * 1e-9 / math.pi, rel=0.01)
    assert noise.ring_phase_psd([f], h, np.zeros(64), flicker, rising)[0] == pytest.approx(expected_flicker, rel=1e-9)


def test_spur_from_known_ripple():
    assert noise.spur_dbc(400e6, 1e-3, 50e6, 1e15) == pytest.approx(20 * math.log10(4e-3), abs=1e-6)
    # the bias pole at f_ref takes 3 dB off
    assert noise.spur_dbc(400e6, 1e-3, 50e6, 50e6) == pytest.approx(20 * math.log10(4e-3) - 3.0103, abs=1e-3)
    with pytest.raises(ValueError):
        noise.spur_dbc(400e6, 0.0, 50e6, 60e6)


def test_ripple_amplitude_of_sine_on_a_ramp():
    t = np.linspace(0, 400e-9, 40001)
    v = 0.6 + 1e3 * t + 1.5e-3 * np.sin(2 * np.pi * 50e6 * t + 0.3) + 0.5e-3 * np.sin(2 * np.pi * 100e6 * t)
    assert blocks.ripple_amplitude(t, v, 50e6, 20e-9, 15) == pytest.approx(1.5e-3, rel=1e-3)
    with pytest.raises(RunFailed):
        blocks.ripple_amplitude(t, v, 50e6, 20e-9, 30)


def detector_record(cycles=5, ripple=0.2e-3, up_width=120e-12, down_width=70e-12, vdd=1.2, tail=None):
    # reference edges 4.15 ns into each cycle, up and down pulses from them, and vctrl settling from a 5 mV
    # step within the first cycle onto a slow ramp with a ripple at 50 MHz
    period = 1 / F_REF
    t = np.arange(0, 4e-9 + (cycles - 1) * period + (period if tail is None else tail), 5e-12)
    edges = 4.15e-9 + period * np.arange(cycles)
    since = (t[:, None] - edges[None, :]) % period
    since = np.where(t[:, None] >= edges[None, :], since, np.inf).min(axis=1)
    record = {
        "time": t,
        "v(refb)": np.where(since < period / 2, vdd, 0.0),
        "v(fb)": np.where(since < period / 2, vdd, 0.0),
        "v(up)": np.where(since < up_width, vdd, 0.0),
        "v(dn)": np.where(since < down_width, vdd, 0.0),
        "v(vctrl)": 0.6 + 5e-3 * np.exp(-t / 1e-9) + 2e3 * t + ripple * np.sin(2 * np.pi * F_REF * t + 0.4),
    }
    return record


def test_detector_figures_on_five_cycles():
    figures = blocks.detector_figures(detector_record(), 1.2, F_REF, skip=1)
    assert figures["ripple_v"] == pytest.approx(0.2e-3, rel=2e-3)
    assert figures["reset_up_s"] == pytest.approx(120e-12, abs=6e-12)
    assert figures["reset_down_s"] == pytest.approx(70e-12, abs=6e-12)
    assert figures["slews"]["v(up)"] > 0
    # twice the ripple reads twice
    doubled = blocks.detector_figures(detector_record(ripple=0.4e-3), 1.2, F_REF, skip=1)
    assert doubled["ripple_v"] == pytest.approx(0.4e-3, rel=2e-3)


def test_detector_figures_end_with_the_last_reset_pulse():
    full = blocks.detector_figures(detector_record(), 1.2, F_REF, skip=1)
    short = blocks.detector_figures(detector_record(tail=2e-9), 1.2, F_REF, skip=1)
    assert short["ripple_v"] == pytest.approx(full["ripple_v"], rel=1e-9)
    assert short["reset_up_s"] == pytest.approx(full["reset_up_s"], rel=1e-9)
    assert short["reset_down_s"] == pytest.approx(full["reset_down_s"], rel=1e-9)


def test_detector_figures_reject_short_and_garbled_records():
    with pytest.raises(RunFailed):
        blocks.detector_figures(detector_record(cycles=3), 1.2, F_REF, skip=1)
    record = detector_record()
    record["v(dn)"] = np.zeros_like(record["time"])
    with pytest.raises(RunFailed):
        blocks.detector_figures(record, 1.2, F_REF, skip=1)
    record = detector_record()
    record["time"] = record["time"][: record["time"].size // 2]
    record = {name: values[: record["time"].size] for name, values in record.items()}
    with pytest.raises(RunFailed):
        blocks.detector_figures(record, 1.2, F_REF, skip=1)


def ring_record(frequency, first_edge, step=44.665e-12, stop=30e-9, vdd=1.2):
    # steep rising edges at first_edge + k / frequency, sampled on a fixed grid as a ring run writes them
    t = np.arange(0, stop, step)
    return t, vdd / 2 + vdd / 2 * np.tanh(6 * np.sin(2 * np.pi * frequency * (t - first_edge)))


def test_ring_frequency_with_an_edge_just_after_the_start():
    # an edge 46 ps after the start, which ngspice's meas from= placed 37 ps early (497.05 MHz)
    t, v = ring_record(500e6, 22.045e-9)
    assert blocks.ring_frequency(t, v, 0.6, 22e-9) == pytest.approx(500e6, rel=5e-4)
    t, v = ring_record(250e6, 22.045e-9, stop=40e-9)
    assert blocks.ring_frequency(t, v, 0.6, 22e-9) == pytest.approx(250e6, rel=5e-4)


def test_ring_frequency_counts_rising_crossings():
    # rises every 2 ns, falls after a high time that changes each cycle, so the falls span 6.4 ns over three periods
    rises = 22.1e-9 + 2e-9 * np.arange(5)
    highs = np.array([0.5, 0.9, 0.5, 0.9, 0.5]) * 1e-9
    t = np.arange(21e-9, 32e-9, 1e-12)
    v = np.zeros_like(t)
    for rise, high in zip(rises, highs):
        v[(t >= rise) & (t < rise + high)] = 1.2
    assert blocks.ring_frequency(t, v, 0.6, 22e-9) == pytest.approx(500e6, rel=1e-3)


def test_ring_frequency_rejects_short_and_garbled_records():
    t, v = ring_record(500e6, 22.045e-9, stop=27e-9)
    with pytest.raises(RunFailed):
        blocks.ring_frequency(t, v, 0.6, 22e-9)
    with pytest.raises(RunFailed):
        blocks.ring_frequency(t, np.zeros_like(t), 0.6, 22e-9)


def test_band_point_ends_after_its_fourth_rise():
    previous = 1 / 440e6
    periods, steps = blocks.POINT_END
    stop = blocks.SETTLE_TIME + periods * previous + steps * previous / 50
    # a point 8 % faster than the one before, its first rise just short of a period after the settling time
    frequency = 440e6 / 0.92
    t, v = ring_record(frequency, blocks.SETTLE_TIME + 0.999 / frequency, step=previous / 50, stop=stop)
    assert blocks.ring_frequency(t, v, 0.6, blocks.SETTLE_TIME) == pytest.approx(frequency, rel=5e-4)
    # a point slower than the one before runs out of record, and the band fails
    frequency = 440e6 / 1.1
    t, v = ring_record(frequency, blocks.SETTLE_TIME + 0.999 / frequency, step=previous / 50, stop=stop)
    with pytest.raises(RunFailed):
        blocks.ring_frequency(t, v, 0.6, blocks.SETTLE_TIME)


def test_first_band_point_runs_past_the_settling_time_on_its_own_period():
    control = blocks.ring_table_control(1.2)
    runs = [index for index, line in enumerate(control) if line.startswith("tran ")]
    assert len(runs) == len(blocks.WINDOW)
    # the first run pauses before the settling time, resumes to its end, and drops both pauses
    first = control[:runs[1]]
    assert first[runs[0] - 1] == f"stop when time > {blocks.SETTLE_TIME - 1e-9:.4e}"
    assert first.index("resume") > first.index("stop when time > $&t_end")
    assert first[-2] == "destroy all" and first.count("delete all") == 2
    assert f"{blocks.SETTLE_TIME:.4e} + {blocks.FIRST_POINT_END} * (t_probe - t_probe_before)" in " ".join(first)
    # later runs neither pause nor resume, and each writes its own record
    assert not any(line.startswith(("stop", "resume")) for line in control[runs[1]:])
    assert [line for line in control if line.startswith("wrdata")] == [
        f"wrdata point{index}.txt v(tap0)" for index in range(len(blocks.WINDOW))]


def test_band_points_must_rise_in_vctrl():
    with pytest.raises(RunFailed):
        blocks.ring_table_control(1.2, (0.3, 0.5, 0.4))


EXTRACTED_RING = """.subckt ring vn vp band2 band1 band0 bandb2 bandb1 bandb0 tap0 tap1 tap2 tap3 tap4 vdd vss
XM1 node1 node0 xstage0_sp vdd sg13_lv_pmos w=2.1u l=0.13u ng=1 m=6
X276 vp vdd cap_cmim l=30u w=30u
X423 vn vss cap_cmim l=20u w=20u
X500 node0 vss cap_cmim l=5u w=5u
C1 vn vss 1.2e-13
.ends ring
"""


def test_ring_gate_load_holds_five_stages():
    lines = [line.split() for line in blocks.ring_gate_load(3, EXTRACTED_RING).split("\n") if "ring_stage" in line]
    assert [(line[1], line[-1]) for line in lines] == [("vss", "m=3"), ("vdd", "m=2")]


def test_ring_decoupling_from_the_extracted_ring():
    lines = blocks.ring_decoupling(EXTRACTED_RING).split("\n")
    assert lines == ["xring_X276 vp vdd cap_cmim l=30u w=30u", "xring_X423 vn vss cap_cmim l=20u w=20u"]


def test_ring_decoupling_from_the_schematic_ring():
    lines = blocks.ring_decoupling(".subckt ring_stage in out vdd vss\n.ends\n").split("\n")
    assert len(lines) == 4 and all("cap_cmim" in line for line in lines)
    assert sorted(line.split()[1] for line in lines) == ["vn", "vn", "vp", "vp"]


def test_ring_decoupling_needs_a_ring(monkeypatch):
    monkeypatch.setattr(blocks, "levels", lambda netlist_text: ".subckt mmd clk fb vdd vss\n.ends\n")
    with pytest.raises(RunFailed):
        blocks.ring_decoupling("")


def test_edge_jitter_of_kt_over_c():
    expected = math.sqrt(noise.BOLTZMANN * 300 / 10e-15) / 1e10
    assert noise.edge_jitter([10e-15], [1e10], 300) == pytest.approx(expected)
    assert noise.edge_jitter([10e-15, 10e-15], [1e10, 1e10], 300) == pytest.approx(expected * math.sqrt(2))
    with pytest.raises(ValueError):
        noise.edge_jitter([10e-15], [0.0], 300)


# band choice and lock point

from model.blocks import RunFailed  # noqa: E402

WINDOW = blocks.WINDOW


def linear_table(starts, span=0.35):
    # bands rising linearly over the window, each spanning span of its middle frequency
    return {band: np.array([start * (1 + span * (fraction - 0.5) / 0.4) for fraction in WINDOW])
            for band, start in enumerate(starts)}


def test_pick_band_takes_the_nearer_bracketing_band():
    table = linear_table([300e6, 360e6, 430e6, 510e6, 600e6, 700e6, 820e6, 950e6])
    assert blocks.pick_band(table, 500e6) == 3
    assert blocks.pick_band(table, 450e6) == 2
    # the same targets with the bands' middles moved to the other side
    table = linear_table([300e6, 360e6, 440e6, 490e6, 600e6, 700e6, 820e6, 950e6])
    assert blocks.pick_band(table, 470e6) == 3
    assert blocks.pick_band(table, 462e6) == 2


def test_pick_band_rejects_a_target_beyond_every_band():
    table = linear_table([300e6, 360e6, 430e6, 510e6, 600e6, 700e6, 820e6, 950e6])
    with pytest.raises(RunFailed):
        blocks.pick_band(table, 2e9)
    table[3][2] = table[2][2] * 0.9
    with pytest.raises(RunFailed):
        blocks.pick_band(table, 500e6)


def test_lock_point_gain_from_a_known_curve():
    volts = np.array(WINDOW) * 1.2
    table = {band: 300e6 * (band + 1) + 400e6 * (volts - 0.6) + 100e6 * (volts - 0.6) ** 2 for band in range(8)}
    point = blocks.lock_point(table, 12, 1.2)
    assert point.band == 1
    expected_v = 0.6 + (-400e6 + math.sqrt(400e6 ** 2 + 4 * 100e6 * 0)) / (2 * 100e6)
    assert point.vctrl == pytest.approx(expected_v, abs=1e-6)
    assert point.kvco == pytest.approx(400e6, rel=1e-6)


def test_read_table_rejects_missing_and_garbled(tmp_path):
    with pytest.raises(RunFailed):
        blocks.read_table(tmp_path / "none.txt", ["time"])
    path = tmp_path / "garbled.txt"
    path.write_text("time v(a)\n0 1\n1e-9 x\n")
    with pytest.raises(RunFailed):
        blocks.read_table(path, ["time", "v(a)"])
    path.write_text("time v(a)\n0 1\n1e-9 2\n")
    with pytest.raises(RunFailed):
        blocks.read_table(path, ["time", "v(b)"])
    assert blocks.read_table(path, ["v(a)"])["v(a)"][1] == 2


def test_echoed_rejects_missing_and_garbled():
    assert blocks.echoed("r_ohm = 2.2E+04\n", "r_ohm") == [22000.0]
    with pytest.raises(RunFailed):
        blocks.echoed("c1_f = 1e-12\n", "r_ohm")
    with pytest.raises(RunFailed):
        blocks.echoed("r_ohm = nan\n", "r_ohm")


def test_white_and_flicker_split():
    frequency = np.logspace(3, 9, 61)
    spectrum = 1e-24 + 1e-18 / frequency
    white, flicker = blocks.white_and_flicker(frequency, spectrum)
    assert white == pytest.approx(1e-24, rel=0.02)
    assert flicker == pytest.approx(1e-18, rel=0.02)


def test_run_without_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    corner = blocks.Corner("tt", 1.2, 27.0, tmp_path, tmp_path / "header.spice", tmp_path / "netlist.spice")
    with pytest.raises(RunFailed):
        blocks.run(corner, "empty", "* empty\n.end\n")


PUMP_STAND_IN = """* pump sweep with known currents
vctl vctrl 0 dc 0.3
vup_in up_in 0 0
vdn_in dn_in 0 0
vmeter out vctrl 0
bpump 0 out i = 1e-6*v(vctrl) + 10e-6*(1+0.5*v(vctrl))*v(up_in)/1.2 - 8e-6*(1+0.2*v(vctrl))*v(dn_in)/1.2
.control
set num_threads=1
{control}
.endc
.end
"""


def test_pump_sweeps_give_known_currents(tmp_path):
    volts = np.linspace(0.25, 0.75, 11) * 1.2
    path = tmp_path / "pump.sp"
    path.write_text(PUMP_STAND_IN.format(control="\n".join(blocks.pump_control(1.2, volts))))
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=60)
    up, down = blocks.pump_readings(result.stdout, volts)
    assert np.allclose(up, 10e-6 * (1 + 0.5 * volts), rtol=1e-6, atol=0)
    assert np.allclose(down, 8e-6 * (1 + 0.2 * volts), rtol=1e-6, atol=0)


def test_pump_points_must_be_even_and_rising():
    for volts in ([0.3], [0.6, 0.3], [0.3, 0.4, 0.6], [0.3, 0.3]):
        with pytest.raises(RunFailed):
            blocks.pump_control(1.2, volts)


def test_pump_readings_reject_missing_and_garbled():
    volts = [0.3, 0.4, 0.5]
    good = "".join(f"point_v = {v}\nup_a = 1e-05\ndown_a = 9e-06\n" for v in volts)
    up, down = blocks.pump_readings(good, volts)
    assert np.all(up == 1e-5) and np.all(down == 9e-6)
    bad = [good.replace("point_v = 0.5\n", ""),
           good.replace("down_a", "dn_a"),
           good.replace("point_v = 0.4", "point_v = 0.45"),
           good.replace("up_a = 1e-05\ndown_a = 9e-06\npoint_v = 0.5", "up_a = -1e-05\ndown_a = 9e-06\npoint_v = 0.5"),
           good.replace("up_a = 1e-05", "up_a = nan", 1),
           ""]
    for output in bad:
        with pytest.raises(RunFailed):
            blocks.pump_readings(output, volts)


def test_environment_must_be_complete(monkeypatch):
    for name in ("CORNER", "VDD", "TEMP", "DIR", "HEADER", "NETLIST"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    with pytest.raises(RunFailed):
        blocks.corner_from_environment()


def test_vctrl_noise_to_edge_time():
    p = loop.LoopParameters(f_ref=F_REF, n=12, icp=15e-6, kvco=400e6, r=22e3, c1=24e-12, c2=0.5e-12, bias_pole=1e6)
    expected = 400e6 ** 2 / ((2 * math.pi * 1e6) ** 2 * 600e6 ** 2)
    assert noise.vctrl_to_time(p, [1e6], 600e6, through_bias=False)[0] == pytest.approx(expected)
    assert noise.vctrl_to_time(p, [1e6], 600e6)[0] == pytest.approx(expected / 2)


def test_filter_resistor_noise_at_low_frequency():
    p = loop.LoopParameters(f_ref=F_REF, n=12, icp=15e-6, kvco=400e6, r=22e3, c1=24e-12, c2=0.5e-12, bias_pole=60e6)
    expected = 4 * noise.BOLTZMANN * 300 * 22e3 * (24 / 24.5) ** 2
    assert noise.rc_filter_noise(p, [1.0], 300)[0] == pytest.approx(expected, rel=1e-6)


def test_oscillator_offset_mirrors_a_reference_step():
    p = loop.LoopParameters(f_ref=F_REF, n=12, icp=15e-6, kvco=376e6, r=22e3, c1=24e-12, c2=0.5e-12, bias_pole=60e6)
    times = np.arange(100) / F_REF
    fast = loop.oscillator_offset_error(p, times, 0.01)
    assert np.min(fast) < 0 and abs(np.min(fast)) > 10 * np.max(fast)
    # with the reference edges on the same grid, an oscillator fast by x is a reference slowed by x
    reference = loop.frequency_step_error(p, times, -0.01)
    assert np.max(np.abs(fast - reference)) < 0.02 * np.max(np.abs(fast))
    assert loop.oscillator_offset_error(p, [1e-9], 0.01)[0] == pytest.approx(-0.01 * 1e-9, rel=1e-3)


def test_first_band_point_bound_holds_a_slow_ring():
    # band 0 at 0.3·VDD runs at about 150 MHz at ss, 1.14 V and -40 C; the first run must not end before its own end
    control = blocks.ring_table_control(1.14)
    bound = float(next(line for line in control if line.startswith("let tstop = ")).split("=")[1])
    assert bound >= blocks.SETTLE_TIME + blocks.FIRST_POINT_END / 150e6
