"""Phase noise and jitter of the loop by source, as edge-time spectra at the output."""

import math

import numpy as np
from scipy import integrate

from model import loop

BOLTZMANN = 1.380649e-23
RING_STAGES = 5
JITTER_BAND = (10e3, 25e6)


def _positive(values, name):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ValueError(f"{name} must be non-empty, finite and not negative")
    return values


def crystal_dbc(frequency, close_in=-130.0, at=10e3, floor=-150.0):
    """Reference phase noise: close_in dBc/Hz at `at`, falling 20 dB a decade onto a flat floor."""
    frequency = _positive(frequency, "frequency")
    return 10 * np.log10(10 ** (close_in / 10) * (at / frequency) ** 2 + 10 ** (floor / 10))


def dbc_to_time_psd(dbc, carrier):
    """Single-sideband phase noise [dBc/Hz] of a carrier to the one-sided spectrum of its edge times [s^2/Hz]."""
    dbc = np.asarray(dbc, dtype=float)
    if not np.all(np.isfinite(dbc)) or not carrier > 0:
        raise ValueError("phase noise must be finite and the carrier positive")
    return 2 * 10 ** (dbc / 10) / (2 * np.pi * carrier) ** 2


def jitter_rms(frequency, time_psd, band=JITTER_BAND):
    """Square root of the edge-time spectrum integrated over band, on a log-log interpolation."""
    frequency = _positive(frequency, "frequency")
    time_psd = _positive(time_psd, "time_psd")
    if frequency.size != time_psd.size or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must rise and match the spectrum")
    if frequency[0] > band[0] * (1 + 1e-9) or frequency[-1] < band[1] * (1 - 1e-9):
        raise ValueError(f"the spectrum does not cover {band[0]:g} to {band[1]:g} Hz")
    grid = np.logspace(np.log10(band[0]), np.log10(band[1]), 4000)
    floor = np.min(time_psd[time_psd > 0]) * 1e-30 if np.any(time_psd > 0) else 1e-300
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(time_psd, floor))))
    return float(math.sqrt(integrate.trapezoid(values, grid)))


def ring_phase_psd(frequency, sensitivity, white, flicker, rising, stages=RING_STAGES):
    """One-sided phase spectrum [rad^2/Hz] of the free-running ring.

    sensitivity is h(x) = dphi/dq [rad/C] at points spread evenly over the cycle, white and flicker give each
    point's noise current as white + flicker/f [A^2/Hz], and rising marks the points where the node rises.
    White noise adds over the cycle. Flicker noise is taken as one source on the rising half and another on
    the falling half, each coherent over its own half, because the PMOS and NMOS devices are independent.
    """
    frequency = _positive(frequency, "frequency")
    sensitivity = np.asarray(sensitivity, dtype=float)
    white = _positive(white, "white")
    flicker = _positive(flicker, "flicker")
    rising = np.asarray(rising, dtype=bool)
    if not (sensitivity.size == white.size == flicker.size == rising.size) or sensitivity.size < 4:
        raise ValueError("sensitivity, white, flicker and rising must match, with at least four points")
    if not np.all(np.isfinite(sensitivity)):
        raise ValueError("sensitivity must be finite")
    count = sensitivity.size
    white_term = np.mean(sensitivity ** 2 * white)
    flicker_term = sum((np.sum(sensitivity[half] * np.sqrt(flicker[half])) / count) ** 2
                       for half in (rising, ~rising))
    return stages * (white_term + flicker_term / frequency) / (2 * np.pi * frequency) ** 2


def rc_filter_noise(p, frequency, kelvin):
    """Thermal noise of the filter's R at vctrl [V^2/Hz], with the pump as an open circuit."""
    frequency = _positive(frequency, "frequency")
    s = 2j * np.pi * frequency
    divider = p.c1 / (p.c1 + p.c2 + s * p.r * p.c1 * p.c2)
    return 4 * BOLTZMANN * kelvin * p.r * np.abs(divider) ** 2


def vctrl_to_time(p, frequency, carrier, through_bias=True):
    """|edge-time / vctrl|^2 of the free-running oscillator [s^2/V^2], through the bias pole or from the legs."""
    frequency = _positive(frequency, "frequency")
    bias = 1 / (1 + (frequency / p.bias_pole) ** 2) if through_bias else 1.0
    return p.kvco ** 2 * bias / ((2 * np.pi * frequency) ** 2 * carrier ** 2)


def transfers(p, frequency):
    """|closed loop|^2 and |error transfer|^2: the reference-side and oscillator-side shaping."""
    gain = loop.loop_gain(p, frequency)
    return np.abs(gain / (1 + gain)) ** 2, np.abs(1 / (1 + gain)) ** 2


def edge_jitter(capacitance, slew, kelvin):
    """kT/C noise on a switching node over its slew rate [s rms]."""
    capacitance, slew = np.asarray(capacitance, dtype=float), np.asarray(slew, dtype=float)
    if capacitance.shape != slew.shape or np.any(capacitance <= 0) or np.any(slew <= 0) or not kelvin > 0:
        raise ValueError("edge jitter needs positive capacitances and slews of the same length")
    return float(math.sqrt(np.sum(BOLTZMANN * kelvin / capacitance / slew ** 2)))


def spur_dbc(kvco, ripple, f_ref, bias_pole):
    """Reference sideband of a sine of amplitude ripple [V] at f_ref on vctrl, as narrow-band FM."""
    if not all(isinstance(x, (int, float)) and math.isfinite(x) and x > 0 for x in (kvco, ripple, f_ref, bias_pole)):
        raise ValueError("spur needs positive finite kvco, ripple, f_ref and bias pole")
    deviation = kvco * ripple / math.hypot(1, f_ref / bias_pole)
    return 20 * math.log10(deviation / (2 * f_ref))
