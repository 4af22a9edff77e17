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
        vdd (V), bias_start_s (s from bias_en to a running ring), preset_r (ohm, preset tap to vc1),
        preset_fractions (0.3, 0.5, 0.7 of vdd), lockwin_s (s, detector window), and
        phase (fb against the reference at reset, in fb cycles, default 0.25).
    n: divide ratio written to ndiv during the bias wait (8 to 12).
    folder: where the Verilator build is made, or reused when its sources have not changed.

    The run is bounded at RUN_CYCLES reference cycles; no lock by then raises LockError.
    """
    params = dict(params)
    phase = params.pop("phase", 0.25)
    unknown = set(params) - set(DEFAULTS)
    if unknown:
        raise LockError(f"unknown loop parameters {sorted(unknown)}")
    if not 8 <= int(n) <= 12 or int(n) != n:
        raise LockError(f"N = {n} is outside 8 to 12")
    folder = Path(folder)
    sim.build(folder, 1)
    job = {"cycles": RUN_CYCLES, "params": params, "stop_when_locked": True,
           "loops": [{"tables": bands, "phase": phase, "events": [(WRITE_CYCLE, ("write", 0, int(n)))]}]}
    trace = sim.run(folder, job)["trace"]
    lock = trace["lock"][:, 0]
    if not lock.any():
        raise LockError(f"no lock within {RUN_CYCLES} reference cycles (N = {n})")
    if trace["ndiv"][-1, 0] != n:
        raise LockError(f"ndiv did not take {n}")
    first = int(np.argmax(lock > 0))
    return first * sim_period(params) * 1e6


def sim_period(params):
    return 1 / params.get("f_ref", DEFAULTS["f_ref"])
