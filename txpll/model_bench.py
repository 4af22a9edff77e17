"""Block simulations at one corner, the loop model fitted to them, and the model's figures."""

import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import measure
from logic import lock, sim
from measure import cpu_time
from model import blocks, loop, noise
from model.blocks import F_REF, WINDOW, RunFailed

DIVIDE_RATIOS = (8, 9, 10, 11, 12)
# the bias block's start-up bound (architecture, Blocks), which the bias bench holds; the model does not simulate it
BIAS_START = 1e-6
JITTER_N = 12
ISF_KICKS = 24
# the kicks are split over runs side by side, each with its own start-up
ISF_RUNS = 2
STAGE_POINTS = 16
NOISE_START, NOISE_STOP = 1e3, 1e9

# wire estimates on the detector's switching nodes (spice/txpll.spice), the capacitance of their kT/C noise
EDGE_CAPACITANCE = {"v(refb)": 10e-15, "v(fb)": 10e-15, "v(up)": 5e-15, "v(dn)": 5e-15}


def show(name, value, digits=5):
    if not math.isfinite(value):
        raise RunFailed(f"{name} is not finite")
    print(f"{name} = {value:.{digits}g}", flush=True)


def parameters(point, icp, filter_values, pole):
    r, c1, c2 = filter_values
    return loop.LoopParameters(f_ref=F_REF, n=point.n, icp=icp, kvco=point.kvco, r=r, c1=c1, c2=c2, bias_pole=pole)


def cycle_points(data, first_kick, vdd, count=STAGE_POINTS):
    """(vin, vout, rising) of the stage that drives node0 at count phases of the last clean cycle."""
    t = data["time"]
    edges = measure.crossings(t, data["v(xring.node0)"], vdd / 2, "rise")
    edges = edges[edges < first_kick]
    if edges.size < 3:
        raise RunFailed("the impulse-sensitivity run has no clean cycle before its first kick")
    start, stop = edges[-2], edges[-1]
    points = []
    for j in range(count):
        moment = start + (stop - start) * j / count
        vout = float(np.interp(moment, t, data["v(xring.node0)"]))
        vin = float(np.interp(moment, t, data["v(xring.node4)"]))
        later = float(np.interp(moment + (stop - start) / 200, t, data["v(xring.node0)"]))
        points.append((vin, vout, later > vout))
    return points


def jitter_shares(p, corner, frequency, spectra, ring, detector, icp):
    """Edge-time spectra at the output [s^2/Hz] by source."""
    carrier = p.n * p.f_ref
    closed, error = noise.transfers(p, frequency)
    to_time = noise.vctrl_to_time(p, frequency, carrier)
    duty = (detector["reset_up_s"] + detector["reset_down_s"]) / 2 * p.f_ref
    pump = spectra["pump_on"] * duty + spectra["pump_off"] * (1 - duty)
    edges = [EDGE_CAPACITANCE[name] for name in EDGE_CAPACITANCE]
    slews = [detector["slews"][name] for name in EDGE_CAPACITANCE]
    sigma = noise.edge_jitter(edges, slews, corner.kelvin)
    return {
        "ring": ring / (2 * np.pi * carrier) ** 2 * error,
        "bias_lines": spectra["bias"] * noise.vctrl_to_time(p, frequency, carrier, through_bias=False) * error,
        "pump_filter": (pump / (icp * p.f_ref) ** 2 * closed
                        + noise.rc_filter_noise(p, frequency, corner.kelvin) * to_time * error),
        "divider_detector": 2 * sigma ** 2 / p.f_ref * closed,
        "reference": noise.dbc_to_time_psd(noise.crystal_dbc(frequency), p.f_ref) * closed,
    }


def jitter_figures(corner, p, isf, cycle, stage, bias, pump, detector):
    """Ring sensitivity and stage noise over the cycle, then the jitter at the output by source."""
    vdd = corner.vdd
    frequency, bias_spectrum = bias
    pump_frequency, pump_on, pump_off = pump

    # impulse sensitivity from every kick run, and the stage noise over the first run's clean cycle
    runs = [(measure.crossings(data["time"], data["v(xring.node0)"], vdd / 2, "rise"), kick_times, charge)
            for data, kick_times, charge, _, _ in isf]
    phases, sensitivity, period = blocks.isf_from_runs(runs)

    stage_frequency, stage_spectra = stage
    split = [blocks.white_and_flicker(stage_frequency, spectrum) for spectrum in stage_spectra]
    white = np.array([w for w, _ in split])
    flicker = np.array([f for _, f in split])
    rising = np.array([r for _, _, r in cycle])
    x = np.arange(STAGE_POINTS) / STAGE_POINTS
    h = blocks.periodic_interp(x, phases, sensitivity)
    show("isf_kicks", phases.size)
    show("ring_period_ps", period * 1e12)
    show("isf_max_rad_per_fc", float(np.max(np.abs(sensitivity))) * 1e-15)
    show("isf_mean_rad_per_fc", float(np.mean(h)) * 1e-15)

    # jitter at 600 MHz by source
    grid = np.logspace(np.log10(NOISE_START), np.log10(NOISE_STOP), 601)
    ring = noise.ring_phase_psd(grid, h, white, flicker, rising)
    show("ring_free_running_1mhz_dbc", 10 * math.log10(float(noise.ring_phase_psd([1e6], h, white, flicker, rising)[0]) / 2))
    spectra = {
        "bias": np.exp(np.interp(np.log(grid), np.log(frequency), np.log(bias_spectrum))),
        "pump_on": np.exp(np.interp(np.log(grid), np.log(pump_frequency), np.log(pump_on))),
        "pump_off": np.exp(np.interp(np.log(grid), np.log(pump_frequency), np.log(np.maximum(pump_off, 1e-40)))),
    }
    shares = jitter_shares(p, corner, grid, spectra, ring, detector, p.icp)
    total = 0.0
    for name, spectrum in shares.items():
        share = noise.jitter_rms(grid, spectrum)
        total += share ** 2
        show(f"rj_{name}_ps", share * 1e12)
    show("rj_ps", math.sqrt(total) * 1e12)


def impulse_part(corner, point, first_kick, kicks):
    """One run of the kick plan; the run that starts the plan also gives the stage noise over its clean cycle."""
    isf = blocks.isf_run(corner, point, kicks=kicks, first=first_kick)
    if first_kick > 0:
        return isf, None
    data, kick_times, _, vn, vp = isf
    cycle = cycle_points(data, kick_times[0], corner.vdd)
    stage = blocks.stage_noise(corner, point, [(a, b) for a, b, _ in cycle], vn, vp, NOISE_START, NOISE_STOP)
    return isf, (cycle, stage)


def logic_build(corner):
    start = time.monotonic()
    sim.build(corner.folder / "logic", 1)
    blocks.say(f"logic build took {time.monotonic() - start:.0f} s")


def lock_times(corner, bands, pump_volts, points, filter_values, pump_run, build_run):
    """Reset to lock for each N, with the compiled logic around the plant fitted here."""
    up, down = pump_run.result()
    build_run.result()
    start = time.monotonic()
    r, c1, c2 = filter_values
    times = {}
    for n, point in points.items():
        icp = blocks.icp_at(pump_volts, up, down, point.vctrl)
        plant = {"vdd": corner.vdd, "icp": icp, "r": r, "c1": c1, "c2": c2, "bias_start_s": BIAS_START}
        try:
            times[n] = lock.lock_time_us(bands, plant, n, corner.folder / "logic")
        except lock.LockError as failure:
            times[n] = failure
    blocks.say(f"lock runs took {time.monotonic() - start:.0f} s")
    return times


def main(argv=None):
    argparse.ArgumentParser(description=__doc__).parse_args(argv)
    start = time.monotonic()
    corner, volts, pump_volts = blocks.bench_corner()
    vdd = corner.vdd

    # one pool for every run, each list submitted longest first
    pool = ThreadPoolExecutor(max_workers=blocks.PARALLEL_RUNS)
    try:
        band_runs, filter_run, pump_run = blocks.submit_block_runs(pool, corner, pump_volts)
        build_run = pool.submit(logic_build, corner)
        table = {band: np.array(band_runs[band].result()) for band in range(8)}
        for band in range(8):
            for fraction, frequency in zip(WINDOW, table[band]):
                show(f"band{band}_f{round(100 * fraction)}_mhz", frequency / 1e6)
        filter_values = filter_run.result()
        r, c1, c2 = filter_values
        show("r_kohm", r / 1e3)
        show("c1_pf", c1 * 1e12)
        show("c2_pf", c2 * 1e12)

        # an N that no band reaches fails the run, after the others have been measured
        points, unreached = blocks.lock_points(table, DIVIDE_RATIOS, vdd)
        ratios = sorted(points)
        if not ratios:
            raise RunFailed("no band holds any N from 8 to 12 inside the window")
        jitter_point = points.get(JITTER_N)

        # lock-point runs
        impulse_runs = []
        if jitter_point:
            impulse_runs = [pool.submit(impulse_part, corner, jitter_point, first_kick, ISF_KICKS // ISF_RUNS)
                            for first_kick in range(0, ISF_KICKS, ISF_KICKS // ISF_RUNS)]
        bands = {band: [(float(v), float(f)) for v, f in zip(volts, table[band])] for band in range(8)}
        detector_runs = {n: pool.submit(blocks.detector_run, corner, points[n]) for n in ratios}
        lock_run = pool.submit(lock_times, corner, bands, pump_volts, points, filter_values, pump_run, build_run)
        pole_run = pool.submit(blocks.bias_poles, corner, [(points[n].band, points[n].vctrl) for n in ratios])
        if jitter_point:
            bias_run = pool.submit(blocks.bias_noise, corner, jitter_point, NOISE_START, NOISE_STOP)
            pump_noise_run = pool.submit(blocks.pump_noise, corner, jitter_point, NOISE_START, NOISE_STOP)

        poles = dict(zip(ratios, pole_run.result()))
        detectors = {n: run.result() for n, run in detector_runs.items()}
        up, down = pump_run.result()
        lock_results = lock_run.result()

        # loop figures at each lock point
        fitted = {}
        for n in ratios:
            point = points[n]
            icp = blocks.icp_at(pump_volts, up, down, point.vctrl)
            p = parameters(point, icp, filter_values, poles[n])
            fitted[n] = p
            show(f"band_n{n}", point.band)
            show(f"vctrl_n{n}_v", point.vctrl)
            show(f"kvco_n{n}_mhz_per_v", point.kvco / 1e6)
            show(f"icp_n{n}_ua", icp * 1e6)
            show(f"icp_kvco_over_n_n{n}", p.gain)
            show(f"bias_pole_n{n}_mhz", p.bias_pole / 1e6)
            show(f"pm_n{n}_deg", loop.phase_margin_deg(p))
            bandwidth = loop.bandwidth_hz(p) / 1e6
            peaking = loop.peaking_db(p)
            show(f"bw_n{n}_mhz", bandwidth)
            show(f"peaking_n{n}_db", peaking)
            show("bw_min_mhz", bandwidth)
            show("bw_max_mhz", bandwidth)
            show("peaking_db", peaking)
            detector = detectors[n]
            spur = noise.spur_dbc(point.kvco, detector["ripple_v"], F_REF, p.bias_pole)
            show(f"reset_up_n{n}_ps", detector["reset_up_s"] * 1e12)
            show(f"reset_down_n{n}_ps", detector["reset_down_s"] * 1e12)
            show(f"ripple_n{n}_mv", detector["ripple_v"] * 1e3)
            show(f"spur_n{n}_dbc", spur)
            show("spur_dbc", spur)

        if jitter_point:
            parts = [run.result() for run in impulse_runs]
            isf = [part for part, _ in parts]
            cycle, stage = parts[0][1]
            jitter_figures(corner, fitted[JITTER_N], isf, cycle, stage, bias_run.result(),
                           pump_noise_run.result(), detectors[JITTER_N])
    finally:
        pool.shutdown(cancel_futures=True)

    # no lock within the bounded run prints the run's length, which fails the row, rather than voiding the
    # loop figures above
    for n in ratios:
        lock_time = lock_results[n]
        if isinstance(lock_time, lock.LockError):
            blocks.say(f"N = {n}: the logic did not lock around the model ({lock_time}); lock time given as the run's length")
            lock_time = lock.RUN_CYCLES / F_REF * 1e6
        show(f"lock_n{n}_us", lock_time)
        show("lock_time_us", lock_time)
    blocks.say(f"done in {(time.monotonic() - start) / 60:.1f} min")
    if unreached:
        raise RunFailed(f"no band holds N = {', '.join(map(str, unreached))} inside the window, so the model is incomplete")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunFailed, ValueError) as failure:
        print(f"model failed: {failure}", file=sys.stderr)
        sys.exit(1)
    finally:
        print(cpu_time.used(), flush=True)
