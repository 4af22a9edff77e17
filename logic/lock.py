"""Time from reset to the lock flag, with the compiled logic closed around model/plant.py."""

from pathlib import Path

import numpy as np

from logic import sim
from model.plant import DEFAULTS

RUN_CYCLES = 2000
# ndiv is written inside the bias wait, clear of the reset synchroniser
WRITE_CYCLE = 4


class LockError(RuntimeError):
    pass


def lock_time_us(bands, params, n, folder):
    """Reset-to-lock time in µs for one band table, loop parameters and divide ratio.

    bands: {band: [(vctrl_volts, f_hz), ...]} for bands 0 to 7, at least two points each.
    params: the plant's parameters, every one optional with its default in model.plant.DEFAULTS:
        f_ref (Hz), icp (A at trim code 4), icp_trim_step (share per code), r (ohm), c1 and c2 (F),
        vdd (V), bias_start_s (s from bias_en to a running ring), bias_speed (the ring's speed while the
        bias settles, as model.plant reads it), preset_r (ohm, preset tap to vc1),
        preset_fractions (0.3, 0.5, 0.7 of vdd), lockwin_s (s, detector window), and
        phase (fb against the reference at reset, in fb cycles, default 0.25).
    n: divide ratio written to ndiv during the bias wait (8 to 12).
    folder: where the Verilator build is made, or reused when its sources have not changed.

    The run is bounded at RUN_CYCLES reference cycles; no lock by then raises LockError.
    """
    trace = _run(bands, params, n, folder, RUN_CYCLES, stop_when_locked=True)
    lock = trace["lock"][:, 0]
    if not lock.any():
        raise LockError(f"no lock within {RUN_CYCLES} reference cycles (N = {n})")
    first = int(np.argmax(lock > 0))
    return first * sim_period(params) * 1e6


def held_lock_time_us(bands, params, n, folder, cycles=RUN_CYCLES):
    """Reset to the lock that holds to the end of a run of `cycles` reference cycles, in µs.

    The arguments are those of lock_time_us. A lock that is lost and found again counts from the last time it
    was set, so a loop that locks while the ring's speed still moves and then relocks is timed by its relock.
    """
    trace = _run(bands, params, n, folder, cycles, stop_when_locked=False)
    return held_from(trace["lock"][:, 0], n) * sim_period(params) * 1e6


def held_from(lock, n):
    """The first cycle from which lock stays set to the end of the trace."""
    lock = np.asarray(lock) > 0
    if lock.size == 0 or not lock[-1]:
        raise LockError(f"lock is not set at the end of the run (N = {n})")
    unset = np.nonzero(~lock)[0]
    return int(unset[-1] + 1) if unset.size else 0


def _run(bands, params, n, folder, cycles, stop_when_locked):
    params = dict(params)
    phase = params.pop("phase", 0.25)
    unknown = set(params) - set(DEFAULTS)
    if unknown:
        raise LockError(f"unknown loop parameters {sorted(unknown)}")
    if not 8 <= int(n) <= 12 or int(n) != n:
        raise LockError(f"N = {n} is outside 8 to 12")
    folder = Path(folder)
    sim.build(folder, 1)
    job = {"cycles": cycles, "params": params, "stop_when_locked": stop_when_locked,
           "loops": [{"tables": bands, "phase": phase, "events": [(WRITE_CYCLE, ("write", 0, int(n)))]}]}
    trace = sim.run(folder, job)["trace"]
    if trace["ndiv"][-1, 0] != n:
        raise LockError(f"ndiv did not take {n}")
    return trace


def sim_period(params):
    return 1 / params.get("f_ref", DEFAULTS["f_ref"])
