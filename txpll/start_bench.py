"""Start from reset at one corner: the bias's start as the bias bench simulates it, the ring's speed through
that start, and the logic's lock around the plant fitted to the corner's block runs, with the ring following
that speed."""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import measure
from logic import lock, sim
from measure import cpu_time
from model import blocks
from model.blocks import F_REF, RunFailed

DIVIDE_RATIOS = (8, 9, 10, 11, 12)
# the bias bench's start: supply ramped from zero in 50 ns, bias_en through 50 ohm 100 ns after it, vctrl at
# VDD/2, every band leg on, the pump enabled at trim code 4 with both switches off
BIAS_EN_AT = 100e-9
STEP = 25e-12
# the run goes on in pauses until the means of vn and vp over the last two 200 ns differ by less than LINE_DRIFT
# each, and ends RUN_PAUSES pauses after its first one, 6 us after bias_en, at the latest; with the ring running
# a microsecond takes 3 to 6 minutes of CPU time at ss, 1.14 V and -40 C, and lines that have not settled
# by then fail the run
FIRST_PAUSE = 1.0e-6
PAUSE = 0.5e-6
RUN_PAUSES = 10
LINE_DRIFT = 0.1e-3
# the ring's speed over SPEED_WINDOW windows, against its frequency over the last SETTLED_SPAN of the run
SPEED_WINDOW = 100e-9
SETTLED_SPAN = 200e-9
# the ring's speed is printed at these times after bias_en, the second at the end of the logic's 64-cycle bias
# wait, as bias_en rises in the first cycle after reset
SPEED_TIMES = (0.3e-6, 1.26e-6, 3e-6, 6e-6)
# the logic's run lasts 40 us, so a lock at the 20 us limit is seen to hold for 20 us
LOCK_CYCLES = 2000


def start_body():
    return "\n".join([
        "ven en_source 0 dc {vdd} pwl(0 0 %.4g 0 %.4g {vdd})" % (BIAS_EN_AT, BIAS_EN_AT + 0.1e-9),
        "ren en_source bias_en 50",
        "vctl vctrl 0 {vdd/2}",
        blocks.band_sources(7),
        blocks.trim_sources(),
        "vpump_off pump_off 0 0",
        "vpump_on pump_on 0 {vdd}",
        "vpump_out out 0 {vdd/2}",
        "xbias vctrl bias_en vn vp vdd vss bias",
        "xring vn vp band2 band1 band0 bandb2 bandb1 bandb0 tap0 tap1 tap2 tap3 tap4 vdd vss ring",
        "xdiv tap0 vdd vss tap_dummy_div",
        "xout tap2 vdd vss tap_dummy_out",
        "xcp pump_off pump_on pump_off pump_on out vn vp trim2 trim1 trim0 pump_on vdd vss cp",
        ".save v(tap0) v(vn) v(vp)",
    ])


def start_control():
    """Control lines of the start run; start_state prints 1 once the lines have settled, 2 at the run's end."""
    last = BIAS_EN_AT + FIRST_PAUSE + RUN_PAUSES * PAUSE
    return "\n".join([
        "let settled = 0",
        f"let pause = {BIAS_EN_AT + FIRST_PAUSE:.4e}",
        "stop when time > $&pause",
        f"tran {STEP:.4e} {last:.4e} 0 {STEP:.4e} uic",
        "while settled = 0",
        "  let tend = time[length(time) - 1]",
        "  let t2 = tend - 200n",
        "  let t1 = tend - 400n",
        "  meas tran n_last avg v(vn) from=$&t2 to=$&tend",
        "  meas tran n_before avg v(vn) from=$&t1 to=$&t2",
        "  meas tran p_last avg v(vp) from=$&t2 to=$&tend",
        "  meas tran p_before avg v(vp) from=$&t1 to=$&t2",
        f"  if abs(n_last - n_before) < {LINE_DRIFT} and abs(p_last - p_before) < {LINE_DRIFT}",
        "    let settled = 1",
        "  end",
        f"  if settled = 0 and tend > {last - 1e-9:.4e}",
        "    let settled = 2",
        "  end",
        "  if tend < pause - 1n",
        "    let settled = 3",
        "  end",
        "  if settled = 0",
        "    delete all",
        f"    let pause = pause + {PAUSE:.4e}",
        "    stop when time > $&pause",
        "    resume",
        "  end",
        "end",
        "let start_state = settled",
        'echo "start_state = $&start_state"',
        'echo "start_end = $&tend"',
        "let line_drift_n = n_last - n_before",
        "let line_drift_p = p_last - p_before",
        'echo "line_drift_n = $&line_drift_n"',
        'echo "line_drift_p = $&line_drift_p"',
        "wrdata start.txt v(tap0)",
    ])


def bias_speed(corner):
    """The ring's speed after bias_en in the bias's start, as model.plant's bias_speed pairs."""
    folder, output = blocks.run(corner, "start", blocks.deck(
        corner, "bias start with the ring running", start_body(), start_control(),
        supply="vsupply vdd 0 dc {vdd} pwl(0 0 50n {vdd})"), minutes=60)
    state = blocks.echoed(output, "start_state")[-1]
    end = blocks.echoed(output, "start_end")[-1]
    drift = [blocks.echoed(output, f"line_drift_{line}")[-1] for line in "np"]
    if state != 1:
        raise RunFailed(f"the bias lines still moved by {drift[0] * 1e3:.3f} and {drift[1] * 1e3:.3f} mV in 200 ns "
                        f"at the end of the start run, {(end - BIAS_EN_AT) * 1e6:.1f} us after bias_en")
    data = blocks.read_table(folder / "start.txt", ["time", "v(tap0)"])
    rises = measure.crossings(data["time"], data["v(tap0)"], corner.vdd / 2, "rise")
    try:
        return measure.speed_schedule(rises, BIAS_EN_AT, end, SPEED_WINDOW, SETTLED_SPAN)
    except ValueError as error:
        raise RunFailed(f"the start run gave no ring speed ({error})") from None


def lock_times(corner, bands, points, pump_volts, pump_run, filter_values, schedule):
    """Reset to the lock that holds, for each N that a band holds, with the ring following the bias's start."""
    up, down = pump_run.result()
    r, c1, c2 = filter_values
    times = {}
    for n, point in points.items():
        icp = blocks.icp_at(pump_volts, up, down, point.vctrl)
        plant = {"vdd": corner.vdd, "icp": icp, "r": r, "c1": c1, "c2": c2, "bias_speed": tuple(schedule)}
        try:
            times[n] = lock.held_lock_time_us(bands, plant, n, corner.folder / "logic", LOCK_CYCLES)
        except lock.LockError as failure:
            blocks.say(f"N = {n}: {failure}; lock time given as the run's length")
            times[n] = LOCK_CYCLES / F_REF * 1e6
    return times


def main(argv=None):
    argparse.ArgumentParser(description=__doc__).parse_args(argv)
    start = time.monotonic()
    corner, volts, pump_volts = blocks.bench_corner()
    vdd = corner.vdd
    pool = ThreadPoolExecutor(max_workers=blocks.PARALLEL_RUNS)
    try:
        start_run = pool.submit(bias_speed, corner)
        band_runs, filter_run, pump_run = blocks.submit_block_runs(pool, corner, pump_volts)
        table = {band: np.array(band_runs[band].result()) for band in range(8)}
        schedule = start_run.result()
        after, speeds = np.array(schedule).T
        for seconds in SPEED_TIMES:
            print(f"ring_speed_{seconds * 1e9:.0f}ns = {np.interp(seconds, after, speeds):.5g}", flush=True)
        # end of the last window more than 1 % off the settled speed, or the ring's first edge
        off = after[np.abs(speeds - 1) > 0.01]
        settled = off.max() + SPEED_WINDOW / 2 if off.size else after[0]
        print(f"ring_speed_settled_us = {settled * 1e6:.5g}", flush=True)

        # the search sets oor for an N that no band holds, so it has no lock time
        points, unreached = blocks.lock_points(table, DIVIDE_RATIOS, vdd)
        bands = {band: [(float(v), float(f)) for v, f in zip(volts, table[band])] for band in range(8)}
        times = lock_times(corner, bands, points, pump_volts, pump_run, filter_run.result(), schedule)
    finally:
        pool.shutdown(cancel_futures=True)
    for n, lock_time in times.items():
        print(f"lock_n{n}_us = {lock_time:.5g}", flush=True)
        print(f"lock_time_us = {lock_time:.5g}", flush=True)
    print(f"unreached_n = {len(unreached)}", flush=True)
    blocks.say(f"done in {(time.monotonic() - start) / 60:.1f} min")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunFailed, ValueError, sim.SimError) as failure:
        print(f"start failed: {failure}", file=sys.stderr)
        sys.exit(1)
    finally:
        print(cpu_time.used(), flush=True)
