"""Closed loop at one corner: band and fit for N = 12, a settling run, and ten reference cycles on transistors.

The whole transistor loop runs at about 2.8 s of CPU time per simulated ns, so the 6 us of settling would
take hours. Two runs serve in its place. The settling run keeps refbuf, pfd, cp, lf, preset and bias on
transistors and replaces the ring and the divider by an oscillator fitted to the ring's frequencies at this
corner. The transistor run starts the whole loop in lock and runs ten reference cycles.
"""

import argparse
import math
import os
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

from txpll import measure

ROOT = Path(__file__).resolve().parents[1]
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

N = 12
NDIV_BITS = (1, 1, 0, 0)
F_REF = 50e6
T_REF = 1 / F_REF
PHASE_ERROR = 2e-9
FREQUENCY_STEP = 0.005
REF_EDGE = 0.5e-9
GUARD_COUNTS = 1 / 128
WINDOW = (0.3, 0.5, 0.7)

SETTLE_CYCLES = 200
STEP_CYCLES = 200
SETTLE_MAX_STEP = 0.25e-9

TRANSISTOR_CYCLES = 10
TRANSISTOR_LAG = 700e-12
TRANSISTOR_PROBE = 100e-9
RING_MAX_STEP = 25e-12
# a cycle's correction is judged where fb is at least this far from ref, clear of the static error
SIGN_THRESHOLD = 50e-12
FILTER_C1 = 24e-12
FILTER_C2 = 0.5e-12

# first two inverters of a kit flip-flop's clock pin, as in sg13g2_dfrbp_1
CLOCK_PIN = """.subckt clock_pin clk vdd vss
xn1 clkneg clk vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
xp1 clkneg clk vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
xn2 clkpos clkneg vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
xp2 clkpos clkneg vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends clock_pin
"""

SERIALIZER_LOAD = "* clock pins of eight serializer flip-flops and their wire\n" + "\n".join(
    f"xload{index} clk_out vdd vss clock_pin" for index in range(8)) + "\ncw_clk_out clk_out vss 100f\n"

# gate load of five ring stages with every band leg on, from the unit legs' areas
RING_GATE_LOAD = "cgate_vn vn vss 1.3p\ncgate_vp vp vss 3.8p\n"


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
    os.environ.update({"SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2", "SIGNOFF_VDD": "1.2", "SIGNOFF_CORNER": "tt",
                       "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder)})


def kit_cells(netlist_text, used_text):
    """Kit cells that the levels and the bench use but the netlist does not define."""
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist_text)}
    wanted = {name.lower() for name in re.findall(r"(?i)\bsg13g2_\w+", used_text)} - defined
    source = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELLS).read_text()
    blocks = []
    for name in sorted(wanted):
        found = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends", source)
        if not found:
            raise RunFailed(f"the kit's standard cells have no {name}")
        blocks.append(found[0])
    return "\n".join(blocks)


def deck_head(title, bench_text):
    header = Path(setting("HEADER")).read_text()
    netlist_path = Path(setting("NETLIST"))
    netlist = netlist_path.read_text()
    levels = "\n".join((ROOT / "spice" / name).read_text() for name in ("ring.spice", "mmd.spice", "txpll.spice"))
    kit = kit_cells(netlist, netlist + levels + bench_text)
    return "\n".join([f"* {title}", header, f".include {netlist_path}", kit, levels, CLOCK_PIN])


def run_ngspice(deck_text, folder, name, minutes):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    start = time.monotonic()
    done = threading.Event()

    def heartbeat():
        while not done.wait(60):
            say(f"{name} still running, {(time.monotonic() - start) / 60:.0f} min")

    threading.Thread(target=heartbeat, daemon=True).start()
    try:
        with open(log, "w") as stream:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                    timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise RunFailed(f"ngspice {name} had not finished after {minutes} minutes; see {log}") from None
    finally:
        done.set()
    text = log.read_text(errors="replace")
    bad = [line for line in text.split("\n")
           if re.match(r"(?i)^\s*(error|fatal)|.*simulation\(s\) aborted|.*timestep too small", line)]
    if result.returncode != 0 or bad:
        raise RunFailed(f"ngspice {name} failed ({bad[0].strip() if bad else f'exit {result.returncode}'}); see {log}")
    say(f"{name} took {(time.monotonic() - start) / 60:.1f} min")
    return text


def supply():
    return "vsupply vdd 0 {vdd}\nvground vss 0 0\n"


def bits_of(band):
    return [(band >> bit) & 1 for bit in (2, 1, 0)]


def ring_frequencies(folder, vdd, band, fractions, name):
    """Frequency at tap0 for one band at each vctrl fraction, with the real divider and output buffer loads."""
    body = "\n".join([
        supply(), SERIALIZER_LOAD, "vctrl vctrl 0 0", "vbias_en bias_en 0 {vdd}",
        *(f"vb{bit} band{bit} 0 {value * vdd}" for bit, value in zip((2, 1, 0), bits_of(band))),
        *(f"xinvb{bit} bandb{bit} band{bit} vdd vss sg13g2_inv_1" for bit in (2, 1, 0)),
        "xbias vctrl bias_en vn vp vdd vss bias",
        "xring vn vp band2 band1 band0 bandb2 bandb1 bandb0 tap0 tap1 tap2 tap3 tap4 vdd vss ring",
        "xmmd tap0 " + " ".join("vdd" if bit else "vss" for bit in NDIV_BITS) + " fb vdd vss mmd",
        "xoutbuf tap2 clk_out vdd vss outbuf",
        "cw_vn vn vss 30f", "cw_vp vp vss 30f",
        ".ic v(xring.node0)=0",
    ])
    control = [".control", "set num_threads=1"]
    for index, fraction in enumerate(fractions):
        control += [f"alter vctrl dc={fraction * vdd:.5f}",
                    f"tran {RING_MAX_STEP:.3g} 70n 0 {RING_MAX_STEP:.3g}",
                    f"meas tran t_first_{index} when v(tap0)={vdd / 2} rise=5",
                    f"meas tran t_last_{index} when v(tap0)={vdd / 2} rise=15",
                    f"echo ring_{index} $&t_first_{index} $&t_last_{index}"]
    deck = "\n".join([deck_head(f"ring frequency, band {band}", body), body, *control, ".endc", ".end"])
    text = run_ngspice(deck, folder, name, 30)
    found = {}
    for index, first, last in re.findall(r"(?m)^ring_(\d+) (\S+) (\S+)", text):
        try:
            found[int(index)] = 10 / (float(last) - float(first))
        except (ValueError, ZeroDivisionError):
            raise RunFailed(f"band {band}: the ring gave no 15 rising edges in 70 ns; see {folder / name}.log") from None
    if sorted(found) != list(range(len(fractions))):
        raise RunFailed(f"band {band}: frequencies missing from {folder / name}.log")
    return [found[index] for index in range(len(fractions))]


def search_band(folder, vdd, target):
    """The band search as the logic runs it: three binary trials at VDD/2, then the edge on the target's side."""
    band, seen = 0, {}
    for bit in (2, 1, 0):
        trial = band | (1 << bit)
        seen[trial] = ring_frequencies(folder, vdd, trial, [0.5], f"search{trial}")[0]
        say(f"trial band {trial}: {seen[trial] / 1e6:.1f} MHz at VDD/2")
        if seen[trial] <= target:
            band = trial
    for _ in range(2):
        low, middle, high = ring_frequencies(folder, vdd, band, WINDOW, f"band{band}")
        say(f"band {band}: {low / 1e6:.1f}, {middle / 1e6:.1f}, {high / 1e6:.1f} MHz at 0.3, 0.5, 0.7 of VDD")
        if middle <= target and high < target * (1 + GUARD_COUNTS) and band < 7:
            band += 1
        elif middle > target and low > target * (1 - GUARD_COUNTS) and band > 0:
            band -= 1
        else:
            return band, (low, middle, high)
    raise RunFailed(f"no band holds {target / 1e6:.0f} MHz inside its window at this corner")


def fitted_frequency(points, vdd):
    """A quadratic through the ring's frequencies at 0.3, 0.5 and 0.7 of VDD, as a B-source expression."""
    volts = [fraction * vdd for fraction in WINDOW]
    curvature, slope, offset = np.polyfit(volts, points, 2)
    return curvature, slope, offset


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


def settling_run(folder, vdd, fit, f_preset):
    """Transistor refbuf, pfd, cp, lf, preset and bias around the fitted oscillator and an exact divider."""
    ref_start = 1e-9
    t_fb = ref_start + 5 * T_REF + PHASE_ERROR
    t_release = t_fb - PHASE_ERROR - 10e-9
    edges = reference_edges(ref_start, math.inf, t_release + SETTLE_CYCLES * T_REF + T_REF / 2)
    t_step = edges[-1]
    t_end = t_step + STEP_CYCLES * T_REF
    # the oscillator's phase is kept as its excess over N times the reference phase, a few cycles at most,
    # so the solver's relative tolerance does not act on thousands of cycles
    reference_phase = f"{F_REF:.6e}*(time - {ref_start:.12e}) + {FREQUENCY_STEP * F_REF:.6e}*max(time - {t_step:.12e}, 0)"
    # fb rises where excess/N + reference phase is whole, so the first fb edge after release is PHASE_ERROR late
    excess0 = N * F_REF * ref_start - f_preset * t_fb
    curvature, slope, offset = fit
    body = "\n".join([
        supply(), reference_source(reference_edges(ref_start, t_step, t_end), vdd), common_controls(),
        control_source("vpreset", "preset_en", t_release, vdd, False),
        control_source("vloop", "loop_en", t_release, vdd, True),
        "xloop ref fb lockwin vctrl vn vp trim2 trim1 trim0 preset_en sel1 sel0 loop_en bias_en vdd vss txpll_loop",
        RING_GATE_LOAD,
        "* oscillator fitted to the ring at this corner, excess phase in cycles on 1 F",
        f"bosc 0 excess i={{max({offset:.6e} + {slope:.6e}*v(vctrl) + {curvature:.6e}*v(vctrl)*v(vctrl), 1e6)"
        f" - {N * F_REF:.6e}*(1 + {FREQUENCY_STEP}*u(time - {t_step:.12e}))}}",
        "cexcess excess 0 1",
        f"bdivide fb_source 0 v={{{vdd / 2}*(1 + tanh(24*sin(6.283185307179586*(v(excess)/{N} + {reference_phase}))))}}",
        "* the rc keeps the solver's steps short across the edge, where the flip-flops inside the pfd switch",
        "rdivide fb_source fb_driver 1k",
        "cdivide fb_driver vss 50f",
        "xfb_buffer fb fb_driver vdd vss sg13g2_buf_2",
        "xlockwin_load lockq lockqn ref lockwin vdd vdd vss sg13g2_dfrbp_1",
        f".ic v(excess)={excess0 - round(excess0 / N) * N:.9f}",
    ])
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               f"tran {SETTLE_MAX_STEP:.3g} {t_end:.6e} 0 {SETTLE_MAX_STEP:.3g}",
               "wrdata settle.txt v(xloop.refb) v(fb) v(vctrl) v(xloop.vc1) v(lockwin)", ".endc", ".end"]
    deck = "\n".join([deck_head("settling run, fitted oscillator", body), body, *control])
    run_ngspice(deck, folder, "settle", 60)
    data = measure.read_wrdata(folder / "settle.txt", ["time", "v(xloop.refb)", "v(fb)", "v(vctrl)", "v(xloop.vc1)"])
    t = data["time"]
    ref_edges = measure.crossings(t, data["v(xloop.refb)"], vdd / 2, "rise")
    fb_edges = measure.crossings(t, data["v(fb)"], vdd / 2, "rise")
    # the fitted oscillator gives exactly N cycles a fb cycle, so fb stands for the output with n = 1
    # the newest reference edge closes the verdict's window, so it needs its fb edge inside the run
    ref_edges = ref_edges[ref_edges < fb_edges[-1]]
    figures = measure.lock_figures(ref_edges, fb_edges, fb_edges, 1)
    before = measure.lock_figures(ref_edges[ref_edges < t_step], fb_edges, fb_edges, 1)
    when, errors = measure.phase_errors(ref_edges, fb_edges)
    released = (when > t_release) & (when < t_step)
    # settled means within 50 ps of the static error that the run ends the first part with
    static = float(np.mean(errors[released][-16:]))
    settle = measure.settle_time(when[released] - t_release, errors[released] - static, 50e-12)
    np.savetxt(folder / "settle_phase_error.csv", np.column_stack([when, errors]), delimiter=",",
               header="t_ref_s,error_s", comments="")
    v_lock = float(np.mean(data["v(vctrl)"][(t > t_step - 10 * T_REF) & (t < t_step)]))
    return figures, before, settle, v_lock


def transistor_run(folder, vdd, band, v_lock):
    """The whole loop on transistors, started in lock at v_lock, for ten reference cycles with fb late."""
    def body_for(ref_text, t_release):
        return "\n".join([
            supply(), ref_text, common_controls(), SERIALIZER_LOAD,
            "vpreset preset_en 0 0",
            control_source("vloop", "loop_en", t_release, vdd, True),
            *(f"vb{bit} band{bit} 0 {value * vdd}" for bit, value in zip((2, 1, 0), bits_of(band))),
            *(f"vndiv{bit} ndiv{bit} 0 {value * vdd}" for bit, value in zip((3, 2, 1, 0), NDIV_BITS)),
            "xdut ref clk_out fb lockwin band2 band1 band0 trim2 trim1 trim0 ndiv3 ndiv2 ndiv1 ndiv0",
            "+ preset_en sel1 sel0 loop_en bias_en vdd vss txpll",
            "xlockwin_load lockq lockqn ref lockwin vdd vdd vss sg13g2_dfrbp_1",
            f".ic v(xdut.xring.node0)=0 v(xdut.vctrl)={v_lock:.5f} v(xdut.xloop.vc1)={v_lock:.5f}",
        ])

    def control(t_end, name):
        return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                f"tran {RING_MAX_STEP:.3g} {t_end:.6e} 0 {RING_MAX_STEP:.3g}",
                f"wrdata {name}.txt v(xdut.xloop.refb) v(fb) v(clk_out) v(xdut.vctrl) v(xdut.xloop.vc1) i(vsupply)",
                ".endc", ".end"]

    quiet = "vref ref 0 0\n"
    body = body_for(quiet, 1.0)
    run_ngspice("\n".join([deck_head("transistor loop, fb phase probe", body), body, *control(TRANSISTOR_PROBE, "probe")]),
                folder, "probe", 30)
    data = measure.read_wrdata(folder / "probe.txt", ["time", "v(fb)"])
    fb_edges = measure.crossings(data["time"], data["v(fb)"], vdd / 2, "rise")
    if len(fb_edges) < 2:
        raise RunFailed("the divider gave fewer than two edges in the probe run on transistors")
    period = fb_edges[-1] - fb_edges[-2]
    next_fb = fb_edges[-1] + period
    first_ref = next_fb - TRANSISTOR_LAG
    ref_start = first_ref - math.floor((first_ref - 2e-9) / T_REF) * T_REF
    t_release = first_ref - 10e-9
    t_end = first_ref + TRANSISTOR_CYCLES * T_REF + 2e-9
    ref_text = reference_source(reference_edges(ref_start, 1.0, t_end), vdd)
    body = body_for(ref_text, t_release)
    run_ngspice("\n".join([deck_head("transistor loop started in lock", body), body, *control(t_end, "transistor")]),
                folder, "transistor", 60)
    names = ["time", "v(xdut.xloop.refb)", "v(fb)", "v(clk_out)", "v(xdut.vctrl)", "v(xdut.xloop.vc1)", "i(vsupply)"]
    data = measure.read_wrdata(folder / "transistor.txt", names)
    t = data["time"]
    ref_edges = measure.crossings(t, data["v(xdut.xloop.refb)"], vdd / 2, "rise")
    ref_edges = ref_edges[ref_edges > t_release]
    fb_edges = measure.crossings(t, data["v(fb)"], vdd / 2, "rise")
    fb_edges = fb_edges[fb_edges > t_release]
    out_edges = measure.crossings(t, data["v(clk_out)"], vdd / 2, "rise")
    if len(ref_edges) < TRANSISTOR_CYCLES or len(fb_edges) < TRANSISTOR_CYCLES:
        raise RunFailed(f"the transistor run gave {len(ref_edges)} reference and {len(fb_edges)} fb edges after release")
    window = (fb_edges[0], fb_edges[TRANSISTOR_CYCLES - 1])
    out_count = int(np.count_nonzero((out_edges >= window[0]) & (out_edges < window[1])))
    when, errors = measure.phase_errors(ref_edges, fb_edges)
    when, errors = when[:TRANSISTOR_CYCLES - 1], errors[:TRANSISTOR_CYCLES - 1]
    # charge on the filter from 5 ns before each reference edge to 5 ns before the next, when the pump is idle
    samples = np.append(when, when[-1] + T_REF) - 5e-9
    charges = measure.filter_charges(t, data["v(xdut.xloop.vc1)"], data["v(xdut.vctrl)"], FILTER_C1, FILTER_C2, samples)
    judged, agreeing = measure.correction_agrees(errors, charges, SIGN_THRESHOLD)
    power = measure.mean_power_mw(t, data["i(vsupply)"], vdd, ref_edges[1], ref_edges[TRANSISTOR_CYCLES - 1])
    return {
        "out_per_fb": out_count / (TRANSISTOR_CYCLES - 1),
        "fb_period_ratio": float(np.mean(np.diff(fb_edges[:TRANSISTOR_CYCLES])) / T_REF),
        "first_error_ps": float(errors[0] * 1e12),
        "mean_error_ps": float(np.mean(errors) * 1e12),
        "cycles_judged": judged,
        "cycles_agreeing": agreeing,
        "power_mw": power,
    }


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

    say(f"corner {setting('CORNER', 'tt')}: band search for {target / 1e6:.0f} MHz on the transistor ring")
    band, points = search_band(folder, vdd, target)
    fit = fitted_frequency(points, vdd)
    f_preset = points[1]

    say(f"settling run: band {band}, {SETTLE_CYCLES + STEP_CYCLES} reference cycles")
    settled, before, settle, v_lock = settling_run(folder, vdd, fit, f_preset)
    say(f"settled after {settle * 1e6:.2f} us, vctrl {v_lock:.3f} V before the step")

    say(f"transistor run: {TRANSISTOR_CYCLES} reference cycles started in lock, the reference source {TRANSISTOR_LAG * 1e12:.0f} ps ahead of fb")
    whole = transistor_run(folder, vdd, band, v_lock)
    count_ok = round(whole["out_per_fb"] * 1e6) == N * 1e6 and abs(whole["fb_period_ratio"] - 1) < 0.01
    sign_ok = whole["cycles_judged"] > 0 and whole["cycles_agreeing"] == whole["cycles_judged"]
    locked = int(settled["locked"] and count_ok and sign_ok)

    print(f"band = {band}")
    print(f"band_preset_mhz = {f_preset / 1e6:.2f}")
    print(f"settle_locked = {int(settled['locked'])}")
    print(f"settle_us = {settle * 1e6:.3f}")
    print(f"phase_error_ps = {settled['phase_error_ps']:.2f}")
    print(f"phase_error_before_step_ps = {before['phase_error_ps']:.2f}")
    print(f"max_error_ps = {settled['max_error_ps']:.2f}")
    print(f"vctrl_lock_v = {v_lock:.4f}")
    print(f"transistor_out_per_fb = {whole['out_per_fb']:.4f}")
    print(f"transistor_fb_period_ratio = {whole['fb_period_ratio']:.5f}")
    print(f"transistor_first_error_ps = {whole['first_error_ps']:.1f}")
    print(f"transistor_mean_error_ps = {whole['mean_error_ps']:.1f}")
    print(f"transistor_cycles_judged = {whole['cycles_judged']}")
    print(f"transistor_cycles_right_sign = {whole['cycles_agreeing']}")
    print(f"locked = {locked}")
    print(f"power_mw = {whole['power_mw']:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunFailed, ValueError) as error:
        print(f"loop failed: {error}", file=sys.stderr)
        sys.exit(1)
