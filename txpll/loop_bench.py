"""Closed loop at one corner: band search and tuning table for N = 12, settling runs, and transistor runs.

The whole transistor loop runs at about 2 s of CPU time per simulated ns, so the microseconds of settling
would take hours. The settling runs keep refbuf, pfd, cp, lf, preset and bias on transistors and replace the
ring and the divider by an event-driven oscillator, driven from vn through the ring's tuning table at this
corner, and an event-driven divider. The transistor runs start the whole loop in lock and run a few
reference cycles.
"""

import argparse
import math
import os
import re
import signal
import subprocess
import sys
import threading
import time
from concurrent.futures import FIRST_COMPLETED, Future, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

import measure
from measure import cpu_time
from model import blocks, loop

ROOT = Path(__file__).resolve().parents[1]

N = 12
NDIV_BITS = (1, 1, 0, 0)
F_REF = 50e6
T_REF = 1 / F_REF
PHASE_ERROR = 2e-9
FREQUENCY_STEP = 0.005
REF_EDGE = 0.5e-9
SEARCH_FRACTION = 0.5
FIRST_TRIALS = (4, 2, 6)
TABLE_FRACTIONS = (0.25, 0.3, 0.4, 0.5, 0.6, 0.7, 0.75)
PRESET_FRACTION = 0.5
# two reference edges ahead of the first fb edge leave the detector clear from any starting state
CLEAR_LEAD = 1e-9
CLEAR_GAP = 4e-9

# the ring runs stop at this tap0 rise and measure over the ten periods before it
RING_RISES = 17
RING_LIMIT = 150e-9
RING_MAX_STEP = 25e-12
# the held ring fails both gmin stepping methods at most points before source stepping finds its operating
# point, which took a quarter of a point's CPU time, so source stepping is tried first
SOURCE_STEPPING = ".option gminsteps=0"

RELEASE_CYCLES = (100, 240)
RELEASE_CHECK = 4
LOCK_CYCLES = 24
STEP_START = 14
STEP_CYCLES = (40, 120)
SETTLE_MAX_STEP = 0.2e-9
# the release's figures are means and limits over many cycles, so it can take a coarser step than the lock and step runs
RELEASE_MAX_STEP = 0.5e-9
SCATTER_CYCLES = 32

TRANSISTOR_CYCLES = 10
SETTLED_CYCLES = 12
SETTLED_LAST = 4
# the first two settled cycles hold the pump's enable transient and its spread from C2 to C1, off the charge line
SETTLED_SKIP = 2
# the fitted line needs errors this far apart, and every cycle this close to it, to place its zero
STATIC_SPREAD = 10e-12
STATIC_RESIDUAL = 20e-12
TRANSISTOR_LAG = 700e-12
TRANSISTOR_PROBE = 65e-9
TRANSISTOR_MAX_STEP = 25e-12
# a cycle's correction is judged where fb is at least this far from ref, clear of the static error
SIGN_THRESHOLD = 50e-12

# first two inverters of a kit flip-flop's clock pin, as in sg13g2_dfrbp_1
CLOCK_PIN = """.subckt clock_pin clk vdd vss
xn1 clkneg clk vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
xp1 clkneg clk vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
xn2 clkpos clkneg vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
xp2 clkpos clkneg vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends clock_pin
"""


def serializer_load(supply):
    return "\n".join(["* clock pins of eight serializer flip-flops and their wire",
                      f"xload clk_out {supply} vss clock_pin m=8", "cw_clk_out clk_out vss 100f", ""])


SERIALIZER_LOAD = serializer_load("vdd")

# supply pins of txpll, each fed from vdd through a zero-volt source of its own in the transistor runs, then
# the ring's tap buffers and tap dummies, which the bench takes off the ring's pin, and the bench's load of
# serializer clock pins and lockwin flip-flop
TXPLL_SUPPLIES = ("refbuf", "pfd", "cp", "preset", "bias", "band", "ring", "mmd", "outbuf")
POWER_BLOCKS = (*TXPLL_SUPPLIES, "taps", "load")
POWER_NAMES = {"band": "band_inverters", "load": "logic_load"}
POWER_MISS = 0.01
DIVIDER_RAMP = (10e-12, 210e-12)

# copies of the ring and txpll levels for the transistor runs, with vdd_taps as a last port
TAP_RING = "ring_tap_supply"
TAP_TXPLL = "txpll_tap_supply"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
RESISTOR_MODELS = ("rhigh", "rppd", "rsil")
# the tap outputs and the nets inside tap buffers and dummies, as the extraction flattens them (xtap2_net1)
TAP_NET = re.compile(r"tap\d+|xtap\d+_\w+|xdummy[a-z]*\d+_\w+", re.IGNORECASE)
STAGE_NET = re.compile(r"node\d+|xstage\d+_\w+", re.IGNORECASE)

SLOTS = threading.BoundedSemaphore(int(os.environ.get("LOOP_JOBS", "3")))
RUNNING = set()
STOPPING = threading.Event()


# a guard against a hung run only; runs slow down several times on a loaded CI machine,
# so it sits just under the bench's own limit in signoff/txpll.toml
RUN_MINUTES = 70


class RunFailed(RuntimeError):
    pass


def say(text):
    print(f"loop: {text}", file=sys.stderr, flush=True)


def setting(name, default=None):
    value = os.environ.get(f"SIGNOFF_{name}", default)
    if value is None:
        raise RunFailed(f"SIGNOFF_{name} is not set")
    return value


def hand_environment(folder):
    """Header, netlist and start-up file for a run outside signoff, at the typical corner."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    models = pdk / "ihp-sg13g2/libs.tech/ngspice/models"
    header = folder / "header.spice"
    header.write_text("\n".join([
        "* typical corner for a run by hand",
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        ".option seed=1 method=trap",
        ".temp 27",
        ".param vdd=1.2",
    ]) + "\n")
    cells = sorted((ROOT / "build/cells").glob("*.spice"))
    if not cells:
        raise RunFailed("build/cells holds no netlist; run make cells first")
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(path.read_text() for path in cells))
    osdi = sorted((pdk / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ng_nomodcheck", *(f"osdi {path}" for path in osdi)]) + "\n")
    os.environ.update({"SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2", "SIGNOFF_VDD": "1.2", "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27",
                       "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder)})


def deck_head(title, bench_text):
    header = Path(setting("HEADER")).read_text()
    netlist_path = Path(setting("NETLIST"))
    netlist = netlist_path.read_text()
    levels = blocks.levels(netlist)
    kit = blocks.kit_cells(netlist, netlist + levels + bench_text)
    return "\n".join([f"* {title}", header, f".include {netlist_path}", kit, levels, CLOCK_PIN])


def run_ngspice(deck_text, folder, name, minutes):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    done = threading.Event()

    def heartbeat():
        while not done.wait(60):
            say(f"{name} still running, {(time.monotonic() - start) / 60:.0f} min")

    with SLOTS:
        start = time.monotonic()
        threading.Thread(target=heartbeat, daemon=True).start()
        if STOPPING.is_set():
            raise RunFailed(f"ngspice {name} not started, because another run failed")
        with open(log, "w") as stream:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
            RUNNING.add(process)
            try:
                returncode = process.wait(timeout=minutes * 60)
            except subprocess.TimeoutExpired:
                process.kill()
                raise RunFailed(f"ngspice {name} had not finished after {minutes} minutes; see {log}") from None
            finally:
                RUNNING.discard(process)
                done.set()
    text = log.read_text(errors="replace")
    bad = [line for line in text.split("\n")
           if re.match(r"(?i)^\s*(error|fatal)|.*simulation\(s\) aborted|.*timestep too small", line)]
    if returncode != 0 or bad:
        raise RunFailed(f"ngspice {name} failed ({bad[0].strip() if bad else f'exit {returncode}'}); see {log}")
    say(f"{name} took {(time.monotonic() - start) / 60:.1f} min")
    return text


def run_ngspice_until(deck_text, folder, name, minutes, command, vectors, stops, finished, started=None):
    """A transient that pauses at each of stops, where the bench reads what it has written so far and
    ends the run once finished(stop) holds. The run goes on to the end of its command after the last stop.

    ngspice reads its commands from a pipe, and writes a mark file after each pause's data.
    """
    folder.mkdir(parents=True, exist_ok=True)
    for stale in [*folder.glob("*.txt"), *folder.glob("*.mark")]:
        stale.unlink()
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    mark = folder / f"{name}.mark"
    deck.write_text(deck_text)
    with SLOTS:
        start = time.monotonic()
        if started is not None:
            started.set()
        if STOPPING.is_set():
            raise RunFailed(f"ngspice {name} not started, because another run failed")
        with open(log, "w") as stream:
            process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=folder, stdin=subprocess.PIPE, stdout=stream,
                                       stderr=subprocess.STDOUT, text=True)
            RUNNING.add(process)
            try:
                for index, stop in enumerate([*stops, None]):
                    pause = f"delete all\nstop when time > {stop:.12e}\n" if stop is not None else "delete all\n"
                    process.stdin.write(pause + (f"{command}\n" if index == 0 else "resume\n")
                                        + f"wrdata {name}.txt {' '.join(vectors)}\necho {index} > {mark.name}\n")
                    process.stdin.flush()
                    while not (mark.exists() and mark.read_text().strip() == str(index)):
                        if process.poll() is not None:
                            raise RunFailed(f"ngspice {name} ended before its pause {index} (exit {process.returncode}); see {log}")
                        if time.monotonic() - start > minutes * 60:
                            raise RunFailed(f"ngspice {name} had not finished after {minutes} minutes; see {log}")
                        time.sleep(0.1)
                    text = log.read_text(errors="replace")
                    bad = [line for line in text.split("\n")
                           if re.match(r"(?i)^\s*(error|fatal)|.*simulation\(s\) aborted|.*timestep too small", line)]
                    if bad:
                        raise RunFailed(f"ngspice {name} failed ({bad[0].strip()}); see {log}")
                    if stop is None:
                        say(f"{name} ran to its end")
                        break
                    if finished(stop):
                        say(f"{name} ended at {stop * 1e6:.3f} us")
                        break
                    say(f"{name} goes on past {stop * 1e6:.3f} us, {(time.monotonic() - start) / 60:.1f} min")
                process.stdin.write("quit\n")
                process.stdin.close()
                returncode = process.wait(timeout=60)
            finally:
                if process.poll() is None:
                    process.kill()
                RUNNING.discard(process)
    if returncode != 0:
        raise RunFailed(f"ngspice {name} failed (exit {returncode}); see {log}")
    say(f"{name} took {(time.monotonic() - start) / 60:.1f} min")


def supply():
    return "vsupply vdd 0 {vdd}\nvground vss 0 0\n"


def bits_of(band):
    return [(band >> bit) & 1 for bit in (2, 1, 0)]


def band_sources(band, vdd):
    return "\n".join([
        *(f"vb{bit} band{bit} 0 {value * vdd}" for bit, value in zip((2, 1, 0), bits_of(band))),
        *(f"xinvb{bit} bandb{bit} band{bit} vdd vss sg13g2_inv_1" for bit in (2, 1, 0)),
    ])


def ring_point(folder, vdd, band, fraction):
    """Tap0 frequency, vn and the divider's delays for one band at one vctrl, on the transistor ring."""
    name = f"ring_b{band}_{round(fraction * 100):02d}"
    try:
        ring_run(folder, vdd, band, fraction, name, SOURCE_STEPPING)
    except RunFailed:
        log = folder / name / f"{name}.log"
        if not (log.exists() and "source stepping failed" in log.read_text(errors="replace").lower()):
            raise
        say(f"{name}: source stepping alone found no operating point; run again with gmin stepping")
        ring_run(folder, vdd, band, fraction, name, "")
    return ring_figures(folder, vdd, band, fraction, name)


def ring_run(folder, vdd, band, fraction, name, stepping):
    body = "\n".join([
        supply(), SERIALIZER_LOAD, f"vctrl vctrl 0 {fraction * vdd:.5f}", "vbias_en bias_en 0 {vdd}",
        band_sources(band, vdd),
        "xbias vctrl bias_en vn vp vdd vss bias",
        "xring vn vp band2 band1 band0 bandb2 bandb1 bandb0 tap0 tap1 tap2 tap3 tap4 vdd vss ring",
        "xmmd tap0 " + " ".join("vdd" if bit else "vss" for bit in NDIV_BITS) + " fb vdd vss mmd",
        "xoutbuf tap2 clk_out vdd vss outbuf",
        "cw_vn vn vss 30f", "cw_vp vp vss 30f", "cw_fb fb vss 10f",
        "* tap0 rise counter that ends the run",
        "asense [tap0] [tap0_event] sense",
        f".model sense adc_bridge(in_low={vdd / 2:.4f} in_high={vdd / 2:.4f})",
        "acount tap0_event count_event counter",
        f".model counter d_fdiv(div_factor=100 high_cycles=50 i_count={102 - RING_RISES} rise_delay=1e-12 fall_delay=1e-12)",
        "acount_out [count_event] [count] count_bridge",
        ".model count_bridge dac_bridge(out_low=0 out_high=1 t_rise=1e-12 t_fall=1e-12)",
        "rcount count 0 1meg",
        ".ic v(xring.node0)=0",
        stepping,
    ])
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               "stop when v(count) > 0.5",
               f"tran {RING_MAX_STEP:.3g} {RING_LIMIT:.3g} 0 {RING_MAX_STEP:.3g}",
               f"wrdata {name}.txt v(tap0) v(xmmd.mod1) v(fb) v(vn)", ".endc", ".end"]
    deck = "\n".join([deck_head(f"ring point, band {band} at {fraction} of vdd", body), body, *control])
    run_ngspice(deck, folder / name, name, RUN_MINUTES)


def ring_figures(folder, vdd, band, fraction, name):
    data = measure.read_wrdata(folder / name / f"{name}.txt", ["time", "v(tap0)", "v(xmmd.mod1)", "v(fb)", "v(vn)"])
    t = data["time"]
    rises = measure.crossings(t, data["v(tap0)"], vdd / 2, "rise")
    if rises.size < RING_RISES - 1:
        raise RunFailed(f"band {band} at {fraction} of vdd: {rises.size} tap0 rises in {t[-1] * 1e9:.0f} ns; see {folder / name}")
    first, last = rises[RING_RISES - 12], rises[RING_RISES - 2]
    inside = (t >= first) & (t <= last)
    point = {
        "band": band, "fraction": fraction, "vctrl": fraction * vdd,
        "frequency": 10 / (last - first),
        "vn": float(np.trapezoid(data["v(vn)"][inside], t[inside]) / (t[inside][-1] - t[inside][0])),
    }
    mod1_rises = measure.crossings(t, data["v(xmmd.mod1)"], vdd / 2, "rise")
    point["divider_delay"] = measure.divider_delay(rises, mod1_rises[mod1_rises > rises[3]])
    point["buffer_delay"] = measure.stage_delay(mod1_rises, measure.crossings(t, data["v(fb)"], vdd / 2, "rise"))
    point["rise_time"], point["fall_time"] = measure.edge_times(t, data["v(xmmd.mod1)"], vdd)
    return point


def refbuf_delay(folder, vdd):
    """Delay from a reference source edge to the detector's refb, with the detector as its load."""
    edges = [5e-9 + k * T_REF for k in range(3)]
    body = "\n".join([
        supply(), reference_source(edges, vdd), "vfb fb 0 0",
        "xrefbuf ref refb vdd vss refbuf",
        "xpfd refb fb up upb dn dnb lockwin vdd vss pfd",
        "cw_refb refb vss 10f",
    ])
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               f"tran 20p {edges[-1] + 5e-9:.6e} 0 20p", "wrdata refbuf.txt v(refb)", ".endc", ".end"]
    run_ngspice("\n".join([deck_head("refbuf delay", body), body, *control]), folder / "refbuf", "refbuf", RUN_MINUTES)
    data = measure.read_wrdata(folder / "refbuf" / "refbuf.txt", ["time", "v(refb)"])
    return measure.stage_delay(np.array(edges), measure.crossings(data["time"], data["v(refb)"], vdd / 2, "rise"))


def search_band(folder, vdd, target, pool, first_trials):
    """The band search as the logic runs it: three binary trials at VDD/2, then the nearer bracketing band.

    Both candidates of the second trial run beside the first, so the search takes two rounds.
    """
    def trial(band):
        return pool.submit(ring_point, folder, vdd, band, SEARCH_FRACTION)

    seen = dict(first_trials)
    band = 0
    for bit in (2, 1, 0):
        candidate = band | (1 << bit)
        # the last trial's lower neighbour runs beside it, since the bracket needs it whenever the trial is too fast
        for needed in (candidate, band) if bit == 0 else (candidate,):
            if needed not in seen:
                seen[needed] = trial(needed)
        frequency = seen[candidate].result()["frequency"]
        say(f"trial band {candidate}: {frequency / 1e6:.1f} MHz at VDD/2")
        if frequency <= target:
            band = candidate
    if band < 7:
        for neighbour in (band, band + 1):
            if neighbour not in seen:
                seen[neighbour] = trial(neighbour)
        below, above = (seen[neighbour].result()["frequency"] for neighbour in (band, band + 1))
        if abs(above - target) < abs(below - target):
            band += 1
    return band, seen


def tuning_table(folder, vdd, band, seen, pool, target):
    """Ring points of the chosen band, nearest the lock side first, as futures by fraction. The first three
    are submitted at once, and each further one by the returned call, so that they never queue ahead of the
    release run."""
    faster = seen[band].result()["frequency"] < target

    def nearness(fraction):
        distance = abs(fraction - SEARCH_FRACTION)
        return distance - 0.05 if (fraction > SEARCH_FRACTION) == faster else distance

    runs = {SEARCH_FRACTION: seen[band]}
    waiting = [fraction for fraction in sorted(TABLE_FRACTIONS, key=nearness) if fraction not in runs]

    def submit_next():
        if waiting:
            fraction = waiting.pop(0)
            runs[fraction] = pool.submit(ring_point, folder, vdd, band, fraction)
        return bool(waiting)

    for _ in range(3):
        submit_next()
    return runs, submit_next


def release_points(points, target):
    """The table points that a release run reads, once they are in: the segment that holds target, the preset
    point, and one point beyond them on each side. None while they are not all in.

    d_osc interpolates between neighbouring points only, so a release whose vn stays inside these points runs
    exactly as it would on the whole table.
    """
    fractions = sorted(TABLE_FRACTIONS)
    preset = fractions.index(PRESET_FRACTION)
    for index in range(len(fractions) - 1):
        pair = [points.get(fractions[index]), points.get(fractions[index + 1])]
        if None in pair or not pair[0]["frequency"] <= target <= pair[1]["frequency"]:
            continue
        low, high = min(index, preset) - 1, max(index + 1, preset) + 1
        if low < 0 or high >= len(fractions):
            return None
        needed = [points.get(fraction) for fraction in fractions[low:high + 1]]
        return None if None in needed else needed
    return None


def first_table(runs, submit_next, target):
    """Waits for the points that the release run needs, submitting one more point as each finishes, or for the
    whole table if those points never suffice alone."""
    done = {}
    while True:
        pending = {future: fraction for fraction, future in runs.items() if fraction not in done}
        if not pending:
            return [done[fraction] for fraction in TABLE_FRACTIONS]
        finished, _ = wait(list(pending), return_when=FIRST_COMPLETED)
        for future in finished:
            done[pending[future]] = future.result()
        needed = release_points(done, target)
        if needed and len(done) < len(TABLE_FRACTIONS):
            return needed
        for future in finished:
            if pending[future] != SEARCH_FRACTION:
                submit_next()


def reference_edges(start, t_step, t_end):
    edges, edge = [], start
    while edge < t_end:
        edges.append(edge)
        edge += T_REF if edge < t_step else T_REF / (1 + FREQUENCY_STEP)
    return edges


def reference_source(edges, vdd):
    """A square wave with REF_EDGE ramps through 50 ohm, rising at each edge and falling halfway to the next."""
    points = [(0.0, 0.0)]
    for edge, following in zip(edges, [*edges[1:], edges[-1] + T_REF]):
        fall = (edge + following) / 2
        points += [(edge, 0.0), (edge + REF_EDGE, vdd), (fall, vdd), (fall + REF_EDGE, 0.0)]
    if points[1][0] <= 0:
        points.pop(0)
    lines, chunk = ["vref ref_source 0 pwl("], []
    for t, v in points:
        chunk.append(f"{t:.12e} {v:.4g}")
        if len(chunk) == 8:
            lines.append("+ " + " ".join(chunk))
            chunk = []
    lines.append("+ " + " ".join(chunk) + ")")
    return "\n".join(lines) + "\nrref ref_source ref 50\ncw_ref ref 0 50f\n"


def control_source(name, node, t_release, vdd, rising):
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    return f"{name} {node} 0 pwl(0 {low} {t_release:.12e} {low} {t_release + 0.2e-9:.12e} {high})"


def common_controls():
    return "\n".join(["vtrim2 trim2 0 {vdd}", "vtrim1 trim1 0 0", "vtrim0 trim0 0 0",
                      "vsel1 sel1 0 0", "vsel0 sel0 0 {vdd}", "vbias_en bias_en 0 {vdd}"])


class Oscillator:
    """Event-driven stand-in for the ring and the divider, from the ring's own table and delays."""

    def __init__(self, table, vdd):
        self.vn = np.array([point["vn"] for point in table])
        self.frequency = np.array([point["frequency"] for point in table])
        self.vctrl = np.array([point["vctrl"] for point in table])
        self.vdd = vdd
        nearest = min(table, key=lambda point: abs(point["frequency"] - N * F_REF))
        self.rise_time, self.fall_time = nearest["rise_time"], nearest["fall_time"]
        self.buffer_delay = nearest["buffer_delay"]
        # the bridge reaches vdd/2 half its ramp after the divider's event
        self.divider_delay = nearest["divider_delay"] - self.rise_time / 2
        if self.divider_delay <= 0:
            raise RunFailed(f"divider delay {nearest['divider_delay'] * 1e12:.0f} ps is shorter than half the edge")
        order = np.argsort(self.vn)
        if np.any(np.diff(self.vn[order]) <= 0) or np.any(np.diff(self.frequency[order]) <= 0):
            raise RunFailed("the ring's frequency does not rise with vn across the table")
        self.lock = measure.lock_point(self.vn, self.frequency, self.vctrl, N * F_REF)
        self.correction = None

    def vn_at(self, vctrl):
        order = np.argsort(self.vctrl)
        vn = float(np.interp(vctrl, self.vctrl[order], self.vn[order]))
        if self.correction:
            centre, offset, low, high = self.correction
            share = (vctrl - low) / (centre - low) if vctrl <= centre else (high - vctrl) / (high - centre)
            vn += offset * min(max(share, 0.0), 1.0)
        return vn

    def calibrate(self, vn_lock):
        """Takes vn at the lock point from the bias itself, because vn bends between the table's points,
        and moves the lock point to match. The correction fades to zero at the segment's table points."""
        order = np.argsort(self.vctrl)
        centre = self.lock["vctrl"]
        position = int(np.searchsorted(self.vctrl[order], centre))
        low, high = self.vctrl[order][max(position - 1, 0)], self.vctrl[order][min(position, len(order) - 1)]
        self.correction = None
        if low < centre < high:
            self.correction = (centre, vn_lock - self.vn_at(centre), low, high)
        slope = self.lock["kvco"] / self.lock["kvco_vn"]
        vctrl = centre
        for _ in range(3):
            vctrl += (self.lock["vn"] - self.vn_at(vctrl)) / slope
        self.lock = {**self.lock, "vctrl": vctrl}

    def frequency_at(self, vn):
        order = np.argsort(self.vn)
        return float(np.interp(vn, self.vn[order], self.frequency[order]))

    def first_fb(self, frequency):
        """Time of the first fb rise at VDD/2 with the oscillator running at frequency from time zero.

        The divider starts one count in, so its first output comes at the oscillator's Nth rise, and a
        run can place its first reference edge ahead of it.
        """
        return (N - 0.5) / frequency + 1e-12 + self.divider_delay + self.rise_time / 2 + self.buffer_delay

    def netlist(self, band):
        order = np.argsort(self.vn)
        cells = " ".join(f"{value:.6f}" for value in self.vn[order])
        frequencies = " ".join(f"{value:.6e}" for value in self.frequency[order])
        return "\n".join([
            gate_load(band, self.vdd),
            "aosc vn osc_event oscillator",
            f".model oscillator d_osc(cntl_array=[{cells}] freq_array=[{frequencies}] duty_cycle=0.5 init_phase=0"
            " rise_delay=1e-12 fall_delay=1e-12)",
            "adivide osc_event fb_event divider",
            f".model divider d_fdiv(div_factor={N} high_cycles={N // 2} i_count=1 rise_delay={self.divider_delay:.4e}"
            f" fall_delay={self.divider_delay:.4e})",
            "abridge [fb_event] [fb_driver] bridge",
            f".model bridge dac_bridge(out_low=0 out_high={self.vdd:.4f} t_rise={self.rise_time:.4e} t_fall={self.fall_time:.4e})",
            "cw_fb_driver fb_driver vss 2f",
            "xfb_buffer fb fb_driver vdd vss sg13g2_buf_2",
            "cw_fb fb vss 10f",
        ])


def gate_load(band, vdd):
    return "\n".join([
        band_sources(band, vdd),
        "* five ring stages held still, as the gate load on vn and vp, three with their input low and two high",
        "xgate_low vss gate_low vn vp band2 band1 band0 bandb2 bandb1 bandb0 vdd vss ring_stage m=3",
        "xgate_high vdd gate_high vn vp band2 band1 band0 bandb2 bandb1 bandb0 vdd vss ring_stage m=2",
        blocks.ring_decoupling(Path(setting("NETLIST")).read_text()),
        "cw_vn vn vss 30f", "cw_vp vp vss 30f",
    ])


def bias_vn(folder, vdd, band, v_lock):
    """vn that the bias makes at the lock point, with the ring's gate load on it."""
    body = "\n".join([
        supply(), "vbias_en bias_en 0 {vdd}", gate_load(band, vdd),
        f"vctrl vctrl 0 {v_lock:.6f}",
        "xbias vctrl bias_en vn vp vdd vss bias",
    ])
    control = [".control", "set num_threads=1", "op", "let vn_lock = v(vn)", "echo vn_lock $&vn_lock", ".endc", ".end"]
    text = run_ngspice("\n".join([deck_head("bias at the lock point", body), body, *control]), folder / "bias_vn", "bias_vn", RUN_MINUTES)
    found = re.findall(r"(?m)^vn_lock (\S+)\s*$", text)
    if not found:
        raise RunFailed(f"the bias run printed no vn; see {folder / 'bias_vn'}")
    return float(found[-1])


def block_parameters(band, v_lock, pool):
    """Pump current, filter values and bias pole at the lock point from the model's block runs."""
    corner = blocks.corner_from_environment()

    def held(job):
        with SLOTS:
            return job()

    # the pump run takes at least two points, since ngspice cannot index a one-point vector
    pump = pool.submit(held, lambda: blocks.pump_currents(corner, [v_lock, v_lock + 0.02]))
    filter_values = pool.submit(held, lambda: blocks.filter_values(corner))
    pole = pool.submit(held, lambda: blocks.bias_poles(corner, [(band, v_lock)]))
    up, down = (currents[0] for currents in pump.result())
    r, c1, c2 = filter_values.result()
    return {"icp_up": float(up), "icp_dn": float(down), "filter_r": r, "filter_c1": c1, "filter_c2": c2,
            "bias_pole": pole.result()[0]}


SETTLE_VECTORS = ["time", "v(xloop.refb)", "v(fb)", "v(vctrl)", "v(xloop.vc1)", "v(vn)", "v(lockwin)"]


# KLU gives the same edges as the default solver within 1 ps on the lock run, in 9 % less CPU time
LOOP_SOLVER = ".option klu"
# the whole transistor loop finds its operating point only by source stepping, and with KLU the first time
# step after it failed at 1e-14 s in six of eight runs of the probe deck; the default solver with 1 Tohm
# from every node to ground (1.2 pA) ran both of its runs
TRANSISTOR_SOLVER = ".option rshunt=1e12"
PAUSED_CONTROL = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set noaskquit", ".endc", ".end"]


def transient(max_step, t_end):
    return f"tran {max_step:.3g} {t_end:.6e} 0 {max_step:.3g}"


def recorded_deck(title, name, body, t_end, max_step, vectors, solver=LOOP_SOLVER):
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", transient(max_step, t_end),
               f"wrdata {name}.txt " + " ".join(vectors[1:]), ".endc", ".end"]
    return "\n".join([deck_head(title, body), solver, body, *control])


def settling_deck(title, name, body, t_end):
    return recorded_deck(title, name, body, t_end, SETTLE_MAX_STEP, SETTLE_VECTORS)


def settling_edges(folder, name, vdd):
    data = measure.read_wrdata(folder / name / f"{name}.txt", SETTLE_VECTORS)
    t = data["time"]
    ref_edges = measure.crossings(t, data["v(xloop.refb)"], vdd / 2, "rise")
    fb_edges = measure.crossings(t, data["v(fb)"], vdd / 2, "rise")
    return data, ref_edges, fb_edges


def loop_deck(oscillator, band, vdd, sources, controls, initial=""):
    return "\n".join([
        supply(), reference_source(sources, vdd), common_controls(), controls,
        "xloop ref fb lockwin vctrl vn vp trim2 trim1 trim0 preset_en sel1 sel0 loop_en bias_en",
        "+ vdd vdd vdd vdd vdd vss txpll_loop",
        oscillator.netlist(band),
        "xlockwin_load lockq lockqn ref lockwin vdd vdd vss sg13g2_dfrbp_1",
        initial,
    ])


def release_run(folder, vdd, band, oscillator, d_ref, started=None):
    """Release from the preset with fb PHASE_ERROR late, until the last 64 cycles pass the lock test."""
    # a first reference edge just ahead of the first fb edge clears the detector before release
    f_preset = oscillator.frequency_at(oscillator.vn_at(PRESET_FRACTION * vdd))
    t_fb = oscillator.first_fb(f_preset)
    first_ref = t_fb + N / f_preset - PHASE_ERROR - d_ref
    t_release = t_fb + 2e-9
    if first_ref - t_release < 5e-9:
        raise RunFailed(f"the preset frequency {f_preset / 1e6:.0f} MHz leaves no time between release and the first error")
    t_end = first_ref + RELEASE_CYCLES[1] * T_REF + T_REF / 2
    clear = t_fb - d_ref - CLEAR_LEAD
    sources = [clear - CLEAR_GAP, clear, *reference_edges(first_ref, math.inf, t_end)]
    controls = "\n".join([control_source("vpreset", "preset_en", t_release, vdd, False),
                          control_source("vloop", "loop_en", t_release, vdd, True)])
    body = loop_deck(oscillator, band, vdd, sources, controls)
    stops = [first_ref + cycles * T_REF + T_REF / 2 for cycles in range(RELEASE_CYCLES[0], RELEASE_CYCLES[1], RELEASE_CHECK)]

    def locked(stop):
        _, ref_edges, fb_edges = settling_edges(folder, "release", vdd)
        return bool(measure.lock_figures(ref_edges[ref_edges < fb_edges[-1]], fb_edges, fb_edges, 1)["locked"])

    deck = "\n".join([deck_head("settling run from the preset, event-driven oscillator", body), LOOP_SOLVER, body, *PAUSED_CONTROL])
    run_ngspice_until(deck, folder / "release", "release", RUN_MINUTES, transient(RELEASE_MAX_STEP, t_end), SETTLE_VECTORS[1:],
                      stops, locked, started)
    data, ref_edges, fb_edges = settling_edges(folder, "release", vdd)
    t = data["time"]
    ref_edges = ref_edges[ref_edges < fb_edges[-1]]
    figures = measure.lock_figures(ref_edges, fb_edges, fb_edges, 1)
    when, errors = measure.phase_errors(ref_edges, fb_edges)
    released = when > t_release
    when, errors = when[released], errors[released]
    static = float(np.mean(errors[-16:]))
    settle = measure.settle_time(when - t_release, errors - static, 50e-12)
    np.savetxt(folder / "release" / "phase_error.csv", np.column_stack([when, errors]), delimiter=",",
               header="t_ref_s,error_s", comments="")
    return {
        "figures": figures, "settle": settle, "when": when, "errors": errors, "static": static,
        "vn_range": (float(np.min(data["v(vn)"])), float(np.max(data["v(vn)"]))),
        "scatter": measure.cycle_scatter(errors[-SCATTER_CYCLES:]),
        "vctrl": float(np.mean(data["v(vctrl)"][t > t[-1] - 10 * T_REF])),
        "f_preset": f_preset,
        "f_release": oscillator.frequency_at(float(np.interp(t_release, t, data["v(vn)"]))),
    }


def release_in_table(folder, vdd, band, partial, whole_table, d_ref, started=None):
    """The release run on the table points around its path, run again on the whole table if vn left them."""
    release = release_run(folder, vdd, band, partial, d_ref, started)
    low, high = release["vn_range"]
    if partial.vn.size == len(TABLE_FRACTIONS) or partial.vn.min() <= low and high <= partial.vn.max():
        return release
    say(f"release vn went from {low:.4f} to {high:.4f} V, outside the points {partial.vn.min():.4f} to "
        f"{partial.vn.max():.4f} V; run again on the whole table")
    return release_run(folder, vdd, band, whole_table.result(), d_ref)


def in_lock(oscillator, vdd, v_ctrl, v_c1, offset, d_ref, cycles, t_step=math.inf):
    """Reference edges that meet the oscillator's fb edges offset late at the detector.

    The detector's flip-flops start in whatever state the operating point gives them, so two reference
    edges come ahead of the first fb edge and the pump is enabled only after that pair has reset it.
    """
    frequency = oscillator.frequency_at(oscillator.vn_at(v_ctrl))
    t_fb = oscillator.first_fb(frequency)
    first_ref = t_fb - offset - d_ref
    if first_ref - CLEAR_GAP < 2e-9:
        raise RunFailed(f"the first fb edge at {t_fb * 1e9:.1f} ns comes too early to lead")
    t_end = first_ref + cycles * T_REF + T_REF / 2
    sources = reference_edges(first_ref, t_step, t_end)
    controls = "\n".join(["vpreset preset_en 0 0", control_source("vloop", "loop_en", t_fb + 2e-9, vdd, True)])
    initial = f".ic v(vctrl)={v_ctrl:.6f} v(xloop.vc1)={v_c1:.6f}"
    return first_ref, sources, controls, initial, t_end


def lock_run(folder, vdd, band, oscillator, d_ref):
    """Started in lock at the table's lock point, for the settled vctrl and phase."""
    v_lock = oscillator.lock["vctrl"]
    first_ref, sources, controls, initial, t_end = in_lock(oscillator, vdd, v_lock, v_lock, 0.0, d_ref, LOCK_CYCLES)
    body = loop_deck(oscillator, band, vdd, [first_ref - CLEAR_GAP, *sources], controls, initial)
    run_ngspice(settling_deck("settling run started in lock, event-driven oscillator", "lock", body, t_end),
                folder / "lock", "lock", RUN_MINUTES)
    data, ref_edges, fb_edges = settling_edges(folder, "lock", vdd)
    t = data["time"]
    when, errors = measure.phase_errors(ref_edges[ref_edges < fb_edges[-1]], fb_edges)
    when, errors = when[when > first_ref + T_REF / 2], errors[when > first_ref + T_REF / 2]
    if errors.size < LOCK_CYCLES - 2:
        raise RunFailed(f"the lock run matched {errors.size} cycles")
    # the offset is fb against the reference source, which is what a later run places
    source_when, source_errors = measure.phase_errors(np.array(sources), fb_edges)
    last = t > when[-1] - 2 * T_REF
    return {
        "when": when, "errors": errors, "static": float(np.mean(errors[-8:])),
        "scatter": measure.cycle_scatter(errors[-8:]),
        "offset": float(np.mean(source_errors[-4:])) - d_ref,
        "vctrl": float(np.mean(data["v(vctrl)"][last])), "vc1": float(np.mean(data["v(xloop.vc1)"][last])),
    }


def stepped_run(folder, vdd, band, oscillator, d_ref, settled, cycles, name, title, edges):
    """Started at the lock run's settled state, with a step in the reference source once the pump's enable has
    settled. edges(first_ref, t_step, t_end) gives the source edges and the time of the step, from the lock's
    edges and the time of its edge STEP_START."""
    first_ref, sources, controls, initial, t_end = in_lock(oscillator, vdd, settled["vctrl"], settled["vc1"], settled["offset"],
                                                           d_ref, STEP_START + cycles)
    sources, t_step = edges(first_ref, sources[STEP_START], t_end)
    body = loop_deck(oscillator, band, vdd, [first_ref - CLEAR_GAP, *sources], controls, initial)
    run_ngspice(settling_deck(title, name, body, t_end), folder / name, name, RUN_MINUTES)
    data, ref_edges, fb_edges = settling_edges(folder, name, vdd)
    when, errors = measure.phase_errors(ref_edges[ref_edges < fb_edges[-1]], fb_edges)
    np.savetxt(folder / name / "phase_error.csv", np.column_stack([when, errors]), delimiter=",",
               header="t_ref_s,error_s", comments="")
    # the step reaches the detector one refbuf delay after the source edge
    t_step += d_ref
    before = (when < t_step - T_REF / 2) & (when > first_ref + T_REF / 2)
    if np.count_nonzero(before) < STEP_START - 2 or np.count_nonzero(when > t_step + T_REF / 2) < cycles - 2:
        raise RunFailed(f"the {name} run matched {np.count_nonzero(before)} cycles before the step and "
                        f"{np.count_nonzero(when > t_step + T_REF / 2)} after it")
    return {"when": when, "errors": errors, "t_step": t_step, "static": float(np.mean(errors[before][-4:]))}


def step_run(folder, vdd, band, oscillator, d_ref, settled, cycles):
    """A reference frequency step from lock, at the end of the source's period STEP_START."""
    return stepped_run(folder, vdd, band, oscillator, d_ref, settled, cycles, "step",
                       "settling run in lock with a frequency step, event-driven oscillator",
                       lambda first_ref, t_step, t_end: (reference_edges(first_ref, t_step, t_end), t_step))


def phase_step_edges(start, t_step, t_end, step):
    """Reference edges every T_REF from start, those from t_step on moved step earlier, and the first moved edge."""
    edges = [edge - step if edge > t_step - T_REF / 2 else edge for edge in reference_edges(start, math.inf, t_end)]
    return edges, t_step - step


def phase_run(folder, vdd, band, oscillator, d_ref, settled, cycles):
    """A reference phase step of PHASE_ERROR from lock: source edge STEP_START and every later one come that much
    earlier, so fb lags by PHASE_ERROR at the first of them."""
    return stepped_run(folder, vdd, band, oscillator, d_ref, settled, cycles, "phase",
                       "settling run in lock with a reference phase step, event-driven oscillator",
                       lambda first_ref, t_step, t_end: phase_step_edges(first_ref, t_step, t_end, PHASE_ERROR))


def block_supplies(vdd):
    """A meter on each block's supply. The divider's source holds it at 0 V in the operating point and lets
    it rise to VDD within DIVIDER_RAMP, because its TSPC nodes rest on leakage while its clock stands still
    (doc note loop-divider-start)."""
    lines = [f"vpower_{name} vdd_{name} vdd 0" for name in POWER_BLOCKS if name != "mmd"]
    start, end = DIVIDER_RAMP
    lines.append(f"vpower_mmd vdd_mmd vdd pwl(0 {-vdd} {start:g} {-vdd} {end:g} 0)")
    return "\n".join(lines) + "\n"


def spice_lines(text):
    """Lines of a netlist with continuations joined and inline comments dropped."""
    lines = []
    for line in text.split("\n"):
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(text, name):
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text)
    if not found:
        raise RunFailed(f"the netlist and levels define no {name}")
    return found[0]


def named_net(net, stage_ports):
    """Whether a net of the ring is a supply, a port, a stage net or a tap net."""
    net = net.lower()
    return net in ("vdd", "vss") or net in stage_ports or bool(STAGE_NET.fullmatch(net) or TAP_NET.fullmatch(net))


def tap_supply_ring(ring_text, cells):
    """The ring subcircuit as TAP_RING, whose last port vdd_taps feeds its tap buffers and tap dummies.

    A device or cell instance belongs to the taps when it touches a tap output or a net inside a tap buffer or
    dummy, and its drain, source and bulk on vdd move to vdd_taps. The nets decide, because the extraction
    renumbers the devices. A line of another form, or a net of neither side, stops the run.
    """
    lines = spice_lines(ring_text)
    header = lines[0].split()
    ports = [port.lower() for port in header[2:]]
    if header[0].lower() != ".subckt" or "vdd" not in ports:
        raise RunFailed(f"the ring text starts with no subcircuit line with vdd: {lines[0]}")
    stage_ports = {port for port in ports if port not in ("vdd", "vss") and not TAP_NET.fullmatch(port)}
    copy = [" ".join([".subckt", TAP_RING, *header[2:], "vdd_taps"])]
    taps = moved = 0
    for line in lines[1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            copy.append(line)
            continue
        if words[0].lower() == ".ends":
            copy.append(f".ends {TAP_RING}")
            break
        positional = [word for word in words if "=" not in word]
        kind, model, nets = words[0][0].lower(), positional[-1].lower(), positional[1:-1]

        # wiring and decoupling
        if kind == "c" and len(positional) == 4 or kind == "x" and model == "cap_cmim" and len(nets) == 2:
            copy.append(line)
            continue

        # the extraction's tie-off of a floating wiring island to ground
        if kind == "r" and len(positional) == 4 and positional[2] == "0" and not named_net(positional[1], stage_ports):
            copy.append(line)
            continue
        if kind != "x" or not (model in MOS_MODELS and len(nets) == 4 or model in RESISTOR_MODELS and len(nets) == 3
                               or model in cells and nets):
            raise RunFailed(f"the ring holds a line of unknown form: {line}")

        for net in nets:
            if not named_net(net, stage_ports):
                raise RunFailed(f"{words[0]} in the ring touches {net}, which is neither a stage net nor a tap net")
        if not any(TAP_NET.fullmatch(net) for net in nets):
            copy.append(line)
            continue

        # a cell instance moves whole, a device by its drain, source and bulk
        taps += 1
        supplies = (0, 2, 3) if model in MOS_MODELS else (2,) if model in RESISTOR_MODELS else range(len(nets))
        split = ["vdd_taps" if index in supplies and net.lower() == "vdd" else net for index, net in enumerate(nets)]
        if split != nets:
            moved += 1
        copy.append(" ".join([words[0], *split, positional[-1], *(word for word in words if "=" in word)]))
    else:
        raise RunFailed("the ring subcircuit has no .ends")
    if not taps:
        raise RunFailed("no tap buffer or tap dummy found in the ring, so the taps' power cannot be told apart")
    if not moved:
        raise RunFailed(f"none of the {taps} tap buffer and tap dummy devices of the ring is on vdd")
    return "\n".join(copy) + "\n"


def tap_supply_levels(netlist_text):
    """The ring and txpll levels as TAP_RING and TAP_TXPLL, with the tap buffers and tap dummies on vdd_taps,
    from the ring that the netlist defines (the extracted one) or else from spice/ring.spice."""
    text = "\n".join([netlist_text, blocks.levels(netlist_text)])
    cells = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}
    ring = tap_supply_ring(subcircuit(text, "ring"), cells)
    lines = spice_lines(subcircuit(text, "txpll"))
    copy = [" ".join([".subckt", TAP_TXPLL, *lines[0].split()[2:], "vdd_taps"])]
    rings = 0
    for line in lines[1:]:
        words = line.split()
        model = max((index for index, word in enumerate(words) if "=" not in word), default=0)
        if words and words[0][0].lower() == "x" and words[model].lower() == "ring":
            words[model:model + 1] = ["vdd_taps", TAP_RING]
            line = " ".join(words)
            rings += 1
        elif words and words[0].lower() == ".ends":
            line = f".ends {TAP_TXPLL}"
        copy.append(line)
    if rings != 1:
        raise RunFailed(f"txpll instances the ring {rings} times, not once")
    return ring + "\n".join(copy) + "\n"


def transistor_body(band, ref_text, t_release, v_ctrl, v_c1, vdd):
    return "\n".join([
        supply(), block_supplies(vdd), ref_text, common_controls(), serializer_load("vdd_load"),
        "vpreset preset_en 0 0",
        control_source("vloop", "loop_en", t_release, vdd, True),
        *(f"vb{bit} band{bit} 0 {value * vdd}" for bit, value in zip((2, 1, 0), bits_of(band))),
        *(f"vndiv{bit} ndiv{bit} 0 {value * vdd}" for bit, value in zip((3, 2, 1, 0), NDIV_BITS)),
        "xdut ref clk_out fb lockwin band2 band1 band0 trim2 trim1 trim0 ndiv3 ndiv2 ndiv1 ndiv0",
        "+ preset_en sel1 sel0 loop_en bias_en " + " ".join(f"vdd_{name}" for name in TXPLL_SUPPLIES) + f" vss vdd_taps {TAP_TXPLL}",
        "xlockwin_load lockq lockqn ref lockwin vdd_load vdd_load vss sg13g2_dfrbp_1",
        "* a 100 fC pull on node0 just after the start sets the ring's phase alike in every run; an .ic there left",
        "* the extracted loop at ss_hot with no operating point, and its transient search never ended",
        "ikick xdut.xring.node0 0 pwl(0 0 1p 4m 26p 4m 27p 0)",
        f".ic v(xdut.vctrl)={v_ctrl:.5f} v(xdut.xloop.vc1)={v_c1:.5f}",
    ])


TRANSISTOR_VECTORS = ["time", "v(xdut.xloop.refb)", "v(fb)", "v(clk_out)", "v(xdut.vctrl)", "v(xdut.xloop.vc1)", "i(vsupply)",
                      *(f"i(vpower_{name})" for name in POWER_BLOCKS)]


def transistor_deck(title, name, body, t_end):
    levels = tap_supply_levels(Path(setting("NETLIST")).read_text())
    return recorded_deck(title, name, "\n".join([levels, body]), t_end, TRANSISTOR_MAX_STEP, TRANSISTOR_VECTORS,
                         TRANSISTOR_SOLVER)


def probe_run(folder, vdd, band, v_lock):
    """The whole loop on transistors with the loop open, for the times of its first fb edges."""
    body = transistor_body(band, "vref ref 0 0\n", 1.0, v_lock, v_lock, vdd)
    run_ngspice(transistor_deck("transistor loop, fb phase probe", "probe", body, TRANSISTOR_PROBE),
                folder / "probe", "probe", RUN_MINUTES)
    data = measure.read_wrdata(folder / "probe" / "probe.txt", ["time", "v(fb)"])
    fb_edges = measure.crossings(data["time"], data["v(fb)"], vdd / 2, "rise")
    if len(fb_edges) < 2:
        raise RunFailed("the divider gave fewer than two edges in the probe run on transistors")
    return {"last": float(fb_edges[-1]), "period": float(fb_edges[-1] - fb_edges[-2]), "vctrl": v_lock}


def transistor_run(folder, vdd, band, name, probe, v_ctrl, v_c1, lead, cycles, kvco, measured, early=False):
    """The whole loop on transistors from the probe's state, with the reference source lead ahead of fb.

    The loop is released just after the pair of edges before the first judged one, or with early just after
    the run's first pair, which gives the pump's enable transient (doc note loop-pump-enable) time to settle.
    """
    # a start away from the probe's vctrl moves every fb edge by the relative frequency change
    scale = 1 / (1 + kvco * (v_ctrl - probe["vctrl"]) / (N * F_REF))
    next_fb = (probe["last"] + probe["period"]) * scale
    first_ref = next_fb - lead
    ref_start = first_ref - math.floor((first_ref - 2e-9 - CLEAR_GAP) / T_REF) * T_REF
    t_release = (ref_start if early else first_ref - T_REF) + max(lead, 0.0) + 2e-9
    t_end = first_ref + cycles * T_REF + 2e-9
    sources = [ref_start - CLEAR_GAP, *reference_edges(ref_start, 1.0, t_end)]
    body = transistor_body(band, reference_source(sources, vdd), t_release, v_ctrl, v_c1, vdd)
    run_ngspice(transistor_deck("transistor loop started in lock", name, body, t_end), folder / name, name, RUN_MINUTES)
    data = measure.read_wrdata(folder / name / f"{name}.txt", TRANSISTOR_VECTORS)
    t = data["time"]
    ref_edges = measure.crossings(t, data["v(xdut.xloop.refb)"], vdd / 2, "rise")
    ref_edges = ref_edges[ref_edges > t_release]
    fb_edges = measure.crossings(t, data["v(fb)"], vdd / 2, "rise")
    fb_edges = fb_edges[fb_edges > t_release]
    if len(ref_edges) < cycles or len(fb_edges) < cycles:
        raise RunFailed(f"{name} gave {len(ref_edges)} reference and {len(fb_edges)} fb edges after release")
    out_edges = measure.crossings(t, data["v(clk_out)"], vdd / 2, "rise")
    window = (fb_edges[0], fb_edges[cycles - 1])
    out_count = int(np.count_nonzero((out_edges >= window[0]) & (out_edges < window[1])))
    when, errors = measure.phase_errors(ref_edges, fb_edges)
    when, errors = when[:cycles - 1], errors[:cycles - 1]
    # charge on the filter from 5 ns before each reference edge to 5 ns before the next, when the pump is idle
    samples = np.append(when, when[-1] + T_REF) - 5e-9
    charges = measure.filter_charges(t, data["v(xdut.xloop.vc1)"], data["v(xdut.vctrl)"], measured["filter_c1"],
                                     measured["filter_c2"], samples)
    judged, agreeing = measure.correction_agrees(errors, charges, SIGN_THRESHOLD)
    enable_charge = measure.filter_charges(t, data["v(xdut.xloop.vc1)"], data["v(xdut.vctrl)"], measured["filter_c1"],
                                           measured["filter_c2"], [t_release, samples[0]])[0]
    power, block_power, power_miss = block_powers(data, vdd, ref_edges[1], ref_edges[cycles - 1])
    return {
        "errors": errors, "charges": charges, "enable_charge": float(enable_charge),
        "out_per_fb": out_count / (cycles - 1),
        "fb_period_ratio": float(np.mean(np.diff(fb_edges[:cycles])) / T_REF),
        "cycles_judged": judged, "cycles_agreeing": agreeing, "power_mw": power,
        "block_power_mw": block_power, "power_miss": power_miss,
    }


def block_powers(data, vdd, t0, t1):
    """Supply power, each block's power and the share by which their sum misses the supply's, from a transistor run."""
    currents = {name: data[f"i(vpower_{name})"] for name in POWER_BLOCKS}
    return measure.split_power_mw(data["time"], data["i(vsupply)"], currents, vdd, t0, t1)


def power_lines(power, block_power, miss):
    """The power figures. Blocks that miss the supply's power by more than POWER_MISS leave power_mw out, so that
    its row fails, since some block then draws its current past its own source."""
    lines = [f"power_{POWER_NAMES.get(name, name)}_mw = {block_power[name]:.4f}" for name in POWER_BLOCKS]
    if abs(miss) > POWER_MISS:
        say(f"the blocks draw {sum(block_power.values()):.4f} mW, {miss * 100:+.2f} % off the supply's {power:.4f} mW, "
            "so power_mw is left out")
        return lines
    return [f"power_mw = {power:.3f}", *lines]



def static_error(errors, charges):
    """Phase error at which the pump puts no net charge on the filter, the charge per second of error, and the
    largest distance of a cycle from the fitted line, as error at that gain.

    A straight line is fitted to each cycle's filter charge against its phase error. Its zero is the error
    that the loop holds once the filter stops moving, whatever frequency offset the run starts with.
    """
    try:
        errors = np.asarray(errors, dtype=float)
        charges = np.asarray(charges, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError("errors and charges must be numbers") from error
    if errors.ndim != 1 or charges.ndim != 1 or errors.size != charges.size:
        raise ValueError(f"errors and charges must be records of one length, not {errors.shape} and {charges.shape}")
    if errors.size < 6:
        raise ValueError(f"a static error needs at least 6 cycles, not {errors.size}")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise ValueError("errors and charges must be finite")
    if np.ptp(errors) < STATIC_SPREAD:
        raise ValueError(f"the errors span {np.ptp(errors) * 1e12:.1f} ps, too little to place the zero of the fit")
    gain, offset = np.polyfit(errors, charges, 1)
    if not gain > 0:
        raise ValueError(f"the filter charge falls as fb lags ({gain * 1e6:.3g} uA), so the pump does not correct")
    residual = float(np.max(np.abs(charges - (gain * errors + offset))) / gain)
    if residual > STATIC_RESIDUAL:
        raise ValueError(f"a cycle lies {residual * 1e12:.1f} ps from the fitted line, too far to trust its zero")
    return float(-offset / gain), float(gain), residual


def model_parameters(measured, lock):
    return loop.LoopParameters(f_ref=F_REF, n=N, icp=0.5 * (measured["icp_up"] + measured["icp_dn"]), kvco=lock["kvco"],
                               r=measured["filter_r"], c1=measured["filter_c1"], c2=measured["filter_c2"],
                               bias_pole=measured["bias_pole"])


def release_agreement(parameters, release):
    """The release from the preset against the model: a phase step of the first error, plus the frequency
    step that the preset's offset from the lock point stands for."""
    when, errors = release["when"], release["errors"] - release["static"]
    times = when - when[0]
    relative = N * F_REF / release["f_release"] - 1
    model = loop.phase_step_error(parameters, times, errors[0]) + loop.frequency_step_error(parameters, times, relative)
    return loop.agreement_pct(model, errors, errors[0]), model


def phase_step_agreement(parameters, step, size=PHASE_ERROR):
    """The phase run against the model's response to a reference phase step of size, as a share of the step.
    The record starts at the first moved edge, which must be there."""
    after = step["when"] > step["t_step"] - T_REF / 2
    if not np.any(after) or abs(step["when"][after][0] - step["t_step"]) > T_REF / 4:
        raise ValueError("the phase record holds no edge at the step")
    times = step["when"][after] - step["when"][after][0]
    measured = step["errors"][after] - step["static"]
    model = loop.phase_step_error(parameters, times, size)
    return loop.agreement_pct(model, measured, size), model


def frequency_step_agreement(parameters, step):
    after = step["when"] > step["t_step"]
    times = step["when"][after] - step["t_step"]
    measured = step["errors"][after] - step["static"]
    model = loop.frequency_step_error(parameters, times, FREQUENCY_STEP)
    return loop.agreement_pct(model, measured, np.max(np.abs(model))), model



def run_lengths(parameters, oscillator, vdd):
    """Cycles by which the model's release passes the lock test with half its drift and max error, which the
    log compares with the release run's own stop, and the step and phase runs' lengths, until the model's
    response stays within a twentieth of its peak."""
    times = np.arange(RELEASE_CYCLES[1]) * T_REF
    f_preset = oscillator.frequency_at(oscillator.vn_at(PRESET_FRACTION * vdd))
    release = (loop.phase_step_error(parameters, times, PHASE_ERROR)
               + loop.frequency_step_error(parameters, times, N * F_REF / f_preset - 1))
    cycles = RELEASE_CYCLES[1]
    for end in range(RELEASE_CYCLES[0], RELEASE_CYCLES[1] + 1):
        window = release[end - 64:end]
        if abs(np.mean(window[32:]) - np.mean(window[:32])) < 5e-12 and np.max(np.abs(window)) < 250e-12:
            cycles = end + 4
            break
    times = np.arange(STEP_CYCLES[1]) * T_REF
    lengths = []
    for response in (loop.frequency_step_error(parameters, times, FREQUENCY_STEP), loop.phase_step_error(parameters, times, PHASE_ERROR)):
        response = np.abs(response)
        back = int(np.nonzero(response > 0.05 * response.max())[0][-1]) + 1
        lengths.append(int(np.clip(back + 4, *STEP_CYCLES)))
    return min(cycles, RELEASE_CYCLES[1]), *lengths


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--progress", action="store_true", help="kept for the make target; progress always goes to stderr")
    parser.add_argument("--folder", help="run folder for a run outside signoff (default build/runs/loop)")
    args = parser.parse_args(argv)
    if "SIGNOFF_HEADER" in os.environ:
        folder = Path(setting("DIR"))
    else:
        folder = Path(args.folder or ROOT / "build/runs/loop").resolve()
        folder.mkdir(parents=True, exist_ok=True)
        hand_environment(folder)
    vdd = float(setting("VDD"))
    target = N * F_REF
    start = time.monotonic()
    pool = ThreadPoolExecutor(max_workers=8)

    say(f"corner {setting('CORNER', 'tt')}: band search for {target / 1e6:.0f} MHz on the transistor ring")
    first_trials = {trial: pool.submit(ring_point, folder, vdd, trial, SEARCH_FRACTION) for trial in FIRST_TRIALS}
    # refbuf takes the first slot that a trial frees, so the first round of trials runs at once
    def refbuf_after_first_trial():
        wait(first_trials.values(), return_when=FIRST_COMPLETED)
        return refbuf_delay(folder, vdd)

    refbuf = pool.submit(refbuf_after_first_trial)
    band, seen = search_band(folder, vdd, target, pool, first_trials)
    runs, submit_next = tuning_table(folder, vdd, band, seen, pool, target)
    partial = Oscillator(first_table(runs, submit_next, target), vdd)
    table_lock = partial.lock["vctrl"]
    d_ref = refbuf.result()
    vn_lock = bias_vn(folder, vdd, band, table_lock)
    partial.calibrate(vn_lock)
    say(f"vn at the lock point {vn_lock:.4f} V from the bias, lock point moved to vctrl {partial.lock['vctrl']:.4f} V")

    whole_table = Future()
    say(f"release run first, as the longest, on the {partial.vn.size} table points around its path")
    started = threading.Event()
    release = pool.submit(release_in_table, folder, vdd, band, partial, whole_table, d_ref, started)
    # a table point submitted at once can take the free slot while the release still writes its deck
    while not started.wait(0.1) and not release.done():
        pass
    while submit_next():
        pass

    # the release run may wait on the whole table, so it must hear of a failure here
    try:
        table = [runs[fraction].result() for fraction in TABLE_FRACTIONS]
        oscillator = Oscillator(table, vdd)
        lock = oscillator.lock
        for point in table:
            say(f"band {band} at {point['fraction']:.2f} of vdd: vn {point['vn']:.4f} V, {point['frequency'] / 1e6:.1f} MHz")
        say(f"lock point vctrl {lock['vctrl']:.4f} V, vn {lock['vn']:.4f} V, Kvco {lock['kvco'] / 1e6:.0f} MHz/V; "
            f"divider {oscillator.divider_delay * 1e12:.0f} ps, fb buffer {oscillator.buffer_delay * 1e12:.0f} ps")
        if lock["vctrl"] != table_lock:
            raise RunFailed(f"the whole table puts the lock point at {lock['vctrl']:.6f} V, "
                            f"the release's points at {table_lock:.6f} V")
        oscillator.calibrate(vn_lock)
        lock = oscillator.lock
    except BaseException as error:
        whole_table.set_exception(error)
        raise
    whole_table.set_result(oscillator)

    say("then the block runs, the lock run and the probe run")
    measured = block_parameters(band, table_lock, pool)
    settled = pool.submit(lock_run, folder, vdd, band, oscillator, d_ref)
    probe = pool.submit(probe_run, folder, vdd, band, lock["vctrl"])
    parameters = model_parameters(measured, lock)
    release_cycles, step_cycles, phase_cycles = run_lengths(parameters, oscillator, vdd)
    say(f"model: {loop.bandwidth_hz(parameters) / 1e6:.2f} MHz, {loop.peaking_db(parameters):.2f} dB; "
        f"release locked by {release_cycles} cycles, step run {step_cycles} and phase run {phase_cycles} cycles after the step")

    step = pool.submit(lambda: step_run(folder, vdd, band, oscillator, d_ref, settled.result(), step_cycles))
    first = pool.submit(lambda: transistor_run(folder, vdd, band, "transistor", probe.result(), lock["vctrl"], lock["vctrl"],
                                               TRANSISTOR_LAG, TRANSISTOR_CYCLES, lock["kvco"], measured))
    second = pool.submit(lambda: transistor_run(folder, vdd, band, "settled", probe.result(), settled.result()["vctrl"],
                                                settled.result()["vc1"], settled.result()["offset"] + d_ref,
                                                SETTLED_CYCLES, lock["kvco"], measured, early=True))
    phase = pool.submit(lambda: phase_run(folder, vdd, band, oscillator, d_ref, settled.result(), phase_cycles))
    settled, release, step, whole, second = settled.result(), release.result(), step.result(), first.result(), second.result()
    phase = phase.result()

    release_agreement_pct, _ = release_agreement(parameters, release)
    phase_agreement, _ = phase_step_agreement(parameters, phase)
    frequency_agreement, _ = frequency_step_agreement(parameters, step)
    model_charge = loop.first_correction(parameters, whole["errors"][0])

    figures = release["figures"]
    count_ok = round(whole["out_per_fb"] * 1e6) == N * 1e6 and abs(whole["fb_period_ratio"] - 1) < 0.01
    sign_ok = whole["cycles_judged"] > 0 and whole["cycles_agreeing"] == whole["cycles_judged"]
    locked = int(figures["locked"] and count_ok and sign_ok)
    settled_mean = float(np.mean(second["errors"][-SETTLED_LAST:]))
    # a settled run that cannot place the zero leaves phase_error unprinted, so that row alone fails
    try:
        settled_error, settled_gain, settled_residual = static_error(second["errors"][SETTLED_SKIP:], second["charges"][SETTLED_SKIP:])
    except ValueError as error:
        say(f"no static phase error: {error}")
        settled_error = None

    print(f"band = {band}")
    print(f"band_preset_mhz = {release['f_preset'] / 1e6:.2f}")
    for index, point in enumerate(table):
        print(f"table_vn{index}_v = {point['vn']:.5f}")
        print(f"table_f{index}_mhz = {point['frequency'] / 1e6:.3f}")
    print(f"vctrl_lock_v = {lock['vctrl']:.4f}")
    print(f"kvco_lock_mhz_per_v = {lock['kvco'] / 1e6:.2f}")
    print(f"divider_delay_ps = {oscillator.divider_delay * 1e12:.1f}")
    print(f"refbuf_delay_ps = {d_ref * 1e12:.1f}")
    print(f"icp_up_ua = {measured['icp_up'] * 1e6:.3f}")
    print(f"icp_dn_ua = {measured['icp_dn'] * 1e6:.3f}")
    print(f"filter_r_kohm = {measured['filter_r'] / 1e3:.3f}")
    print(f"filter_c1_pf = {measured['filter_c1'] * 1e12:.3f}")
    print(f"filter_c2_pf = {measured['filter_c2'] * 1e12:.4f}")
    print(f"bias_pole_mhz = {measured['bias_pole'] / 1e6:.2f}")
    print(f"model_bw_mhz = {loop.bandwidth_hz(parameters) / 1e6:.3f}")
    print(f"model_peaking_db = {loop.peaking_db(parameters):.3f}")
    print(f"model_pm_deg = {loop.phase_margin_deg(parameters):.2f}")
    print(f"settle_locked = {int(figures['locked'])}")
    print(f"settle_us = {release['settle'] * 1e6:.3f}")
    print(f"settle_phase_error_ps = {figures['phase_error_ps']:.2f}")
    print(f"settle_scatter_ps = {release['scatter'] * 1e12:.2f}")
    print(f"settle_max_error_ps = {figures['max_error_ps']:.2f}")
    print(f"settle_vctrl_v = {release['vctrl']:.4f}")
    print(f"lock_static_error_ps = {settled['static'] * 1e12:.2f}")
    print(f"lock_scatter_ps = {settled['scatter'] * 1e12:.2f}")
    print(f"step_static_error_ps = {step['static'] * 1e12:.2f}")
    print(f"phase_static_error_ps = {phase['static'] * 1e12:.2f}")
    print(f"phase_step_error_pct = {phase_agreement:.2f}")
    print(f"release_error_pct = {release_agreement_pct:.2f}")
    print(f"freq_step_error_pct = {frequency_agreement:.2f}")
    print(f"transistor_out_per_fb = {whole['out_per_fb']:.4f}")
    print(f"transistor_fb_period_ratio = {whole['fb_period_ratio']:.5f}")
    print(f"transistor_first_error_ps = {whole['errors'][0] * 1e12:.1f}")
    print(f"transistor_first_charge_fc = {whole['charges'][0] * 1e15:.3f}")
    print(f"model_first_charge_fc = {model_charge * 1e15:.3f}")
    print(f"transistor_enable_charge_fc = {whole['enable_charge'] * 1e15:.3f}")
    print(f"transistor_cycles_judged = {whole['cycles_judged']}")
    print(f"transistor_cycles_right_sign = {whole['cycles_agreeing']}")
    print(f"settled_first_error_ps = {second['errors'][0] * 1e12:.2f}")
    print(f"settled_mean_error_ps = {settled_mean * 1e12:.2f}")
    if settled_error is not None:
        print(f"settled_pump_gain_ua = {settled_gain * 1e6:.3f}")
        print(f"settled_fit_residual_ps = {settled_residual * 1e12:.2f}")
        print(f"phase_error_ps = {settled_error * 1e12:.2f}")
    print(f"locked = {locked}")
    for line in power_lines(whole["power_mw"], whole["block_power_mw"], whole["power_miss"]):
        print(line)
    say(f"bench took {(time.monotonic() - start) / 60:.1f} min")
    return 0


def stop_runs():
    """Ends the runs still going when one has failed, so that no ngspice outlives the bench."""
    STOPPING.set()
    for process in list(RUNNING):
        process.terminate()


if __name__ == "__main__":
    signal.signal(signal.SIGTERM, lambda number, frame: sys.exit(1))
    try:
        sys.exit(main())
    except (RunFailed, blocks.RunFailed, ValueError) as error:
        stop_runs()
        print(f"loop failed: {error}", file=sys.stderr)
        sys.exit(1)
    except BaseException:
        stop_runs()
        raise
    finally:
        print(cpu_time.used(), flush=True)
