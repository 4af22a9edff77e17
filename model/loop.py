"""Phase-domain model of the charge-pump loop.

Phases are edge times in seconds: a reference edge delay tau_ref and a feedback edge delay tau_fb. The
detector's error is e = tau_fb - tau_ref, positive when fb lags. At each reference edge the pump delivers
the charge icp * e into the filter, whose impedance is Z(s) = (1 + s*r*c1) / (s*(c1 + c2)*(1 + s*r*cs)) with
cs = c1*c2/(c1 + c2). The bias path passes vctrl to the legs through B(s) = 1 / (1 + s/(2*pi*bias_pole)),
and the feedback edges move by -kvco / (n * f_ref) seconds for every volt-second of the leg control.

The sampled loop is the reference form. The pump pulse (a few hundred picoseconds) is taken as an
impulse of charge on C2 at the reference edge, after which filter, bias pole and oscillator evolve
freely until the next edge. The closed loop (reference edge delay to feedback edge delay, which is the
output phase over N), the bandwidth, the peaking and the step responses come from this form.

The continuous form averages the charge over the cycle and takes the sampler as a zero-order hold, whose
phase is that of a delay of half a reference period (delay = 1 / (2 * f_ref) by default):

    G(s) = icp * kvco / n * Z(s) * B(s) * exp(-s * delay) / s

It gives the open loop, the phase margin and the control transfer functions, with the delay as a Pade
approximant of order PADE_ORDER in the transfer functions. The hold puts more lag at crossover than the
impulse sampling does, so its margin is the lower of the two.
"""

from dataclasses import dataclass, field

import control
import numpy as np
from scipy import linalg, optimize

PADE_ORDER = 6
HALF_POWER_DB = 10 * np.log10(0.5)


@dataclass(frozen=True)
class LoopParameters:
    f_ref: float
    n: float
    icp: float
    kvco: float
    r: float
    c1: float
    c2: float
    bias_pole: float
    delay: float = field(default=None)

    def __post_init__(self):
        for name in ("f_ref", "n", "icp", "kvco", "r", "c1", "bias_pole"):
            value = getattr(self, name)
            if not isinstance(value, (int, float, np.floating, np.integer)) or not np.isfinite(value) or value <= 0:
                raise ValueError(f"{name} must be a positive finite number, not {value!r}")
        if not np.isfinite(self.c2) or self.c2 < 0:
            raise ValueError(f"c2 must be zero or positive, not {self.c2!r}")
        if self.delay is None:
            object.__setattr__(self, "delay", 0.5 / self.f_ref)
        if not np.isfinite(self.delay) or self.delay < 0:
            raise ValueError(f"delay must be zero or positive, not {self.delay!r}")

    @property
    def gain(self):
        """icp * kvco / n in A*Hz/V."""
        return self.icp * self.kvco / self.n


def _s(frequencies):
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.size == 0 or not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise ValueError("frequencies must be positive and finite")
    return 2j * np.pi * frequencies


def filter_impedance(p, frequencies):
    s = _s(frequencies)
    series = p.c1 * p.c2 / (p.c1 + p.c2)
    return (1 + s * p.r * p.c1) / (s * (p.c1 + p.c2) * (1 + s * p.r * series))


def loop_gain(p, frequencies):
    """Open-loop gain at the given frequencies with the exact delay."""
    s = _s(frequencies)
    bias = 1 / (1 + s / (2 * np.pi * p.bias_pole))
    return p.gain * filter_impedance(p, frequencies) * bias * np.exp(-s * p.delay) / s


def loop_phase_deg(p, frequencies):
    """Phase of the open-loop gain, continuous from -180 degrees at low frequency."""
    w = 2 * np.pi * np.asarray(frequencies, dtype=float)
    series = p.c1 * p.c2 / (p.c1 + p.c2)
    radians = (-np.pi + np.arctan(w * p.r * p.c1) - np.arctan(w * p.r * series)
               - np.arctan(w / (2 * np.pi * p.bias_pole)) - w * p.delay)
    return np.degrees(radians)


def _open_loop(p, unit):
    # time in units of `unit` seconds keeps the coefficients near one, which the solvers need
    series = p.c1 * p.c2 / (p.c1 + p.c2)
    tau_zero = p.r * p.c1 / unit
    tau_pole = p.r * series / unit
    sigma = control.tf("s")
    bias = 1 / (1 + sigma / (2 * np.pi * p.bias_pole * unit))
    if p.delay > 0:
        numerator, denominator = control.pade(p.delay / unit, PADE_ORDER)
        delay = control.tf(numerator, denominator)
    else:
        delay = control.tf([1], [1])
    scale = p.gain * unit ** 2 / (p.c1 + p.c2)
    return control.minreal(scale * (1 + sigma * tau_zero) / (sigma ** 2 * (1 + sigma * tau_pole)) * bias * delay,
                           verbose=False)


def open_loop(p):
    """Open-loop gain as a control transfer function in s (rad/s), the delay as a Pade approximant."""
    return _open_loop(p, 1.0)


def closed_loop(p):
    """Reference edge delay to feedback edge delay (output phase over N)."""
    return control.feedback(open_loop(p), 1)


def error_transfer(p, unit=1.0):
    """Reference edge delay to detector error t_fb - t_ref, in s times unit."""
    return -control.feedback(control.tf([1], [1]), _open_loop(p, unit))


def is_stable(p):
    unit = 1 / p.f_ref
    return bool(np.all(np.real(control.poles(control.feedback(_open_loop(p, unit), 1))) < 0))


def _continuous_part(p):
    """State matrix between edges and the input for one coulomb on C2; states vctrl, vc1, leg control, tau_fb."""
    pole = 2 * np.pi * p.bias_pole
    a = np.array([[-1 / (p.r * p.c2), 1 / (p.r * p.c2), 0.0, 0.0],
                  [1 / (p.r * p.c1), -1 / (p.r * p.c1), 0.0, 0.0],
                  [pole, 0.0, -pole, 0.0],
                  [0.0, 0.0, -p.kvco / (p.n * p.f_ref), 0.0]])
    b = np.array([1 / p.c2, 0.0, 0.0, 0.0])
    return a, b


def sampled_loop_gain(p, frequencies, period=None):
    """G(z) at z = exp(j*w*period): tau_fb at the next edges per second of detector error, sign taken so that
    the loop closes as G / (1 + G)."""
    period = 1 / p.f_ref if period is None else period
    a, b = _continuous_part(p)
    step = linalg.expm(a * period)
    z = np.exp(_s(frequencies) * period)
    gains = np.empty(z.size, dtype=complex)
    for index, value in enumerate(z):
        state = np.linalg.solve(value * np.eye(4) - step, step @ b)
        gains[index] = -p.icp * state[3]
    return gains


def sampled_closed_loop(p, frequencies):
    """Reference edge delay to feedback edge delay at the reference edges (output phase over N)."""
    gain = sampled_loop_gain(p, frequencies)
    return gain / (1 + gain)


def is_sampled_stable(p):
    a, b = _continuous_part(p)
    step = linalg.expm(a / p.f_ref)
    # x[k+1] = step @ (x[k] + b * icp * (c @ x[k])) with tau_ref = 0
    closed = step @ (np.eye(4) + p.icp * np.outer(b, [0.0, 0.0, 0.0, 1.0]))
    return bool(np.max(np.abs(np.linalg.eigvals(closed))) < 1 - 1e-12)


def _closed_db(p, frequencies):
    return 20 * np.log10(np.abs(sampled_closed_loop(p, frequencies)))


def _grid(p):
    return np.logspace(np.log10(p.f_ref) - 6, np.log10(0.499 * p.f_ref), 1500)


def _require_stable(p):
    if not is_sampled_stable(p):
        raise ValueError(f"the loop is unstable (phase margin {phase_margin_deg(p):.1f} degrees)")


def peaking_db(p):
    """Largest gain above 0 dB of the sampled closed loop, reference phase to output phase over N."""
    _require_stable(p)
    frequencies = _grid(p)
    gain_db = _closed_db(p, frequencies)
    top = int(np.argmax(gain_db))
    low, high = frequencies[max(top - 1, 0)], frequencies[min(top + 1, frequencies.size - 1)]
    found = optimize.minimize_scalar(lambda x: -_closed_db(p, [np.exp(x)])[0],
                                     bounds=(np.log(low), np.log(high)), method="bounded",
                                     options={"xatol": 1e-9})
    return float(max(-found.fun, gain_db[top], 0.0))


def bandwidth_hz(p):
    """Frequency where the sampled closed loop, reference phase to output phase over N, falls through
    half power (-3 dB)."""
    _require_stable(p)
    frequencies = _grid(p)
    gain_db = _closed_db(p, frequencies)
    top = int(np.argmax(gain_db))
    below = np.nonzero(gain_db[top:] < HALF_POWER_DB)[0]
    if below.size == 0:
        raise ValueError("the closed loop does not fall through -3 dB below half the reference frequency")
    i = top + below[0]
    root = optimize.brentq(lambda x: _closed_db(p, [np.exp(x)])[0] - HALF_POWER_DB,
                           np.log(frequencies[i - 1]), np.log(frequencies[i]), xtol=1e-12)
    return float(np.exp(root))


def _continuous_grid(p):
    top = min(0.5 * p.f_ref, 1e3 * p.bias_pole) if p.delay > 0 else 1e3 * p.bias_pole
    return np.logspace(np.log10(p.f_ref) - 6, np.log10(top), 4000)


def crossover_hz(p):
    """Highest frequency where the continuous open-loop gain falls through unity."""
    frequencies = _continuous_grid(p)
    magnitude = np.abs(loop_gain(p, frequencies))
    above = np.nonzero(magnitude >= 1)[0]
    if above.size == 0 or above[-1] == frequencies.size - 1:
        raise ValueError("the open-loop gain does not cross unity inside the frequency range")
    i = above[-1]
    root = optimize.brentq(lambda x: np.log(np.abs(loop_gain(p, [np.exp(x)])[0])),
                           np.log(frequencies[i]), np.log(frequencies[i + 1]), xtol=1e-12)
    return float(np.exp(root))


def phase_margin_deg(p):
    """180 degrees plus the open-loop phase at crossover, the phase taken continuously, so it can be negative."""
    return float(180 + loop_phase_deg(p, [crossover_hz(p)])[0])


def _times(times):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size == 0 or not np.all(np.isfinite(times)):
        raise ValueError("times must be a non-empty list of finite values")
    if np.any(times < 0) or np.any(np.diff(times) < 0):
        raise ValueError("times must be zero or later and in order")
    return times


def _error_response(p, times, ramp):
    # the error for a unit reference delay (ramp: a unit-slope ramp), on a time axis in reference periods
    unit = 1 / p.f_ref
    system = error_transfer(p, unit)
    if ramp:
        system = system * control.tf([unit], [1, 0])
    scaled = times / unit
    end = max(scaled[-1], 1.0)
    grid = np.linspace(0, end, int(np.ceil(end / 0.01)) + 1)
    _, values = control.step_response(system, grid)
    return np.interp(scaled, grid, np.squeeze(values))


def _sampled_error(p, times, offset, slope):
    """Detector error t_fb - t_ref at times for a reference edge delay of -(offset + slope * t) from t = 0."""
    period = 1 / (p.f_ref * (1 + slope))
    a, b = _continuous_part(p)
    step = linalg.expm(a * period)
    edges = int(np.floor(times[-1] / period + 1e-9)) + 1
    state = np.zeros(4)
    kicked = np.empty((edges, 4))
    for k in range(edges):
        error = state[3] + offset + slope * k * period
        state = state + b * p.icp * error
        kicked[k] = state
        state = step @ state
    errors = np.empty(times.size)
    for index, t in enumerate(times):
        k = min(int(np.floor(t / period + 1e-9)), edges - 1)
        later = linalg.expm(a * (t - k * period)) @ kicked[k]
        errors[index] = later[3] + offset + slope * t
    return errors


def phase_step_error(p, times, step):
    """Detector error t_fb - t_ref in seconds at times after a reference phase step at t = 0.

    A positive step moves every reference edge from t = 0 on earlier by step seconds, so the edge at t = 0
    sees fb lag by step, and the error then decays to zero. Between edges the value is the error that an
    edge at that time would see.
    """
    times = _times(times)
    if not np.isfinite(step):
        raise ValueError("step must be finite")
    return _sampled_error(p, times, step, 0.0)


def frequency_step_error(p, times, relative_step):
    """Detector error t_fb - t_ref in seconds at times after the reference frequency rises by relative_step at t = 0.

    A positive step brings each reference edge earlier by relative_step * t, so fb lags at first; the error
    rises to a peak and returns to zero, because the loop has two integrators.
    """
    times = _times(times)
    if not np.isfinite(relative_step):
        raise ValueError("relative_step must be finite")
    return _sampled_error(p, times, 0.0, relative_step)


def continuous_phase_step_error(p, times, step):
    """phase_step_error of the continuous form, with the delay as a Pade approximant."""
    return -step * _error_response(p, _times(times), ramp=False)


def first_correction(p, error):
    """Charge in coulombs that the pump delivers into the filter in the reference cycle that sees a
    detector error t_fb - t_ref of error seconds; positive (charging vctrl up, speeding the ring) when fb lags."""
    if not np.isfinite(error):
        raise ValueError("error must be finite")
    return p.icp * error


def agreement_pct(model, measured, scale):
    """Largest |model - measured| over the record as a percentage of scale."""
    model = np.asarray(model, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if model.ndim != 1 or measured.ndim != 1 or model.size == 0 or measured.size == 0:
        raise ValueError("model and measured must be non-empty records")
    if model.size != measured.size:
        raise ValueError(f"model and measured differ in length ({model.size}, {measured.size})")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(measured))):
        raise ValueError("model and measured must be finite")
    if not np.isfinite(scale) or scale == 0:
        raise ValueError(f"scale must be finite and non-zero, not {scale!r}")
    return float(100 * np.max(np.abs(model - measured)) / abs(scale))
