import math

import numpy as np
import pytest

from model import loop

F_REF = 50e6


def second_order(zeta=0.7, fn=1e6, delay=0.0):
    # c2 = 0, a far bias pole and no delay leave G = (K/C1)(1 + s*R*C1)/s^2
    c1 = 24e-12
    wn = 2 * math.pi * fn
    gain = wn ** 2 * c1
    r = 2 * zeta / (wn * c1)
    return loop.LoopParameters(f_ref=F_REF, n=10, icp=10e-6, kvco=gain * 10 / 10e-6, r=r, c1=c1, c2=0.0,
                               bias_pole=1e13, delay=delay), wn


def test_second_order_bandwidth_and_peaking_from_closed_form():
    zeta = 0.7
    p, wn = second_order(zeta)
    a = 1 + 2 * zeta ** 2
    expected_bw = wn * math.sqrt(a + math.sqrt(a ** 2 + 1)) / (2 * math.pi)
    assert loop.bandwidth_hz(p) == pytest.approx(expected_bw, rel=1e-4)

    # peak of |(2*zeta*wn*s + wn^2) / (s^2 + 2*zeta*wn*s + wn^2)|
    wp = wn * math.sqrt((math.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2))
    s = 1j * wp
    expected_peak = 20 * math.log10(abs((2 * zeta * wn * s + wn ** 2) / (s ** 2 + 2 * zeta * wn * s + wn ** 2)))
    assert loop.peaking_db(p) == pytest.approx(expected_peak, abs=1e-4)
    assert loop.phase_margin_deg(p) > 60


def test_default_delay_is_half_a_reference_period():
    p = loop.LoopParameters(f_ref=F_REF, n=12, icp=15e-6, kvco=376e6, r=22e3, c1=24e-12, c2=0.5e-12, bias_pole=60e6)
    assert p.delay == pytest.approx(10e-9)
    assert p.gain == pytest.approx(470)


def test_design_point_and_tenth_resistor():
    p = loop.LoopParameters(f_ref=F_REF, n=12, icp=15e-6, kvco=376e6, r=22e3, c1=24e-12, c2=0.5e-12, bias_pole=60e6)
    assert 2.3e6 < loop.bandwidth_hz(p) < 2.7e6
    assert loop.peaking_db(p) < 1.8
    short = loop.LoopParameters(f_ref=F_REF, n=12, icp=15e-6, kvco=376e6, r=2.2e3, c1=24e-12, c2=0.5e-12,
                                bias_pole=60e6)
    assert loop.peaking_db(short) > 10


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
    with pytest.raises(ValueError):
        loop.peaking_db(p)
    with pytest.raises(ValueError):
        loop.bandwidth_hz(p)


def test_phase_step_error_matches_closed_form_and_sign():
    zeta = 0.7
    p, wn = second_order(zeta)
    wd = wn * math.sqrt(1 - zeta ** 2)
    times = np.linspace(0, 3e-6, 151)
    step = 2e-9
    expected = step * np.exp(-zeta * wn * times) * (np.cos(wd * times) - zeta * wn / wd * np.sin(wd * times))
    error = loop.phase_step_error(p, times, step)
    assert error[0] == pytest.approx(step)
    assert np.max(np.abs(error - expected)) < 0.002 * step


def test_frequency_step_error_matches_closed_form_and_sign():
    zeta = 0.7
    p, wn = second_order(zeta)
    wd = wn * math.sqrt(1 - zeta ** 2)
    times = np.linspace(0, 3e-6, 151)
    relative = 0.005
    expected = relative / wd * np.exp(-zeta * wn * times) * np.sin(wd * times)
    error = loop.frequency_step_error(p, times, relative)
    assert np.max(error) > 0
    assert np.max(np.abs(error - expected)) < 0.002 * np.max(expected)


def test_delayed_loop_reacts_half_a_cycle_later():
    p = loop.LoopParameters(f_ref=F_REF, n=12, icp=15e-6, kvco=376e6, r=22e3, c1=24e-12, c2=0.5e-12, bias_pole=60e6)
    early = loop.phase_step_error(p, [5e-9], 1e-9)[0]
    assert early == pytest.approx(1e-9, rel=0.02)
    assert loop.phase_step_error(p, [200e-9], 1e-9)[0] < 0.5e-9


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
