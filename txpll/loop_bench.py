"""Closed loop on transistors: band and preset for N = 12, then lock from a 2 ns phase error and a 0.5 % step."""

import argparse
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
F_REF = 50e6
T_REF = 1 / F_REF
PHASE_ERROR = 2e-9
FREQUENCY_STEP = 0.005
REF_EDGE = 0.5e-9
T_RELEASE_MIN = 150e-9
SETTLE_CYCLES = 200
STEP_CYCLES = 200
STEPS_PER_CYCLE = 50
F_MAX = 800e6

SERIALIZER_LOAD = """* serializer clock input estimate, on its own supply
xload1 q1 qn1 clk_out vload vload vload vss sg13g2_dfrbp_1
xload2 q2 qn2 clk_out vload vload vload vss sg13g2_dfrbp_1
xload3 q3 qn3 clk_out vload vload vload vss sg13g2_dfrbp_1
xload4 q4 qn4 clk_out vload vload vload vss sg13g2_dfrbp_1
xload5 q5 qn5 clk_out vload vload vload vss sg13g2_dfrbp_1
xload6 q6 qn6 clk_out vload vload vload vss sg13g2_dfrbp_1
xload7 q7 qn7 clk_out vload vload vload vss sg13g2_dfrbp_1
xload8 q8 qn8 clk_out vload vload vload vss sg13g2_dfrbp_1
cw_clk_out clk_out vss 100f
vload vload 0 {vdd}
"""


class RunFailed(RuntimeError):
    pass


def say(text):
    print(f"loop: {text}", file=sys.stderr, flush=True)


def setting(name, default=None):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None and default is None:
        raise RunFailed(f"SIGNOFF_{name} is not set")
    return value if value is not None else default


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


def missing_kit_cells(netlist_text):
    """Kit cells that the levels and the bench use but the netlist does not define."""
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist_text)}
    wanted = {"sg13g2_inv_1", "sg13g2_dfrbp_1"} - defined
    source = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELLS).read_text()
    blocks = []
    for name in sorted(wanted):
        found = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends", source)
        if not found:
            raise RunFailed(f"the kit's standard cells have no {name}")
        blocks.append(found[0])
    return "\n".join(blocks)


def deck_head(title):
    header = Path(setting("HEADER")).read_text()
    netlist_path = Path(setting("NETLIST"))
    netlist = netlist_path.read_text()
    levels = "\n".join((ROOT / "spice" / name).read_text() for name in ("ring.spice", "mmd.spice", "txpll.spice"))
    return "\n".join([f"* {title}", header, f".include {netlist_path}", missing_kit_cells(netlist), levels])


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
    bad = [line for line in text.split("\n") if re.match(r"(?i)^\s*(error|fatal)|simulation\(s\) aborted|timestep too small", line)]
    if result.returncode != 0 or bad:
        raise RunFailed(f"ngspice {name} failed ({bad[0] if bad else f'exit {result.returncode}'}); see {log}")
    say(f"{name} took {(time.monotonic() - start) / 60:.1f} min")
    return text


def supply(vdd):
    return f"vsupply vdd 0 {vdd}\nvss vss 0 0\n"


def band_frequencies(folder, vdd):
    """Ring frequency at vctrl = VDD/2 for every band, with the real divider and output buffer as its loads."""
    lines = [deck_head("band frequencies at the search preset"), supply(vdd), SERIALIZER_LOAD,
             f"vctrl vctrl 0 {vdd / 2}",
             "vbias_en bias_en 0 {vdd}",
             "vb2 band2 0 0", "vb1 band1 0 0", "vb0 band0 0 0",
             "xinvb2 bandb2 band2 vdd vss sg13g2_inv_1", "xinvb1 bandb1 band1 vdd vss sg13g2_inv_1",
             "xinvb0 bandb0 band0 vdd vss sg13g2_inv_1",
             "xbias vctrl bias_en vn vp vdd vss bias",
             "xring vn vp band2 band1 band0 bandb2 bandb1 bandb0 tap0 tap1 tap2 tap3 tap4 vdd vss ring",
             "xmmd tap0 vdd vdd 0 0 fb vdd vss mmd",
             "xoutbuf tap2 clk_out vdd vss outbuf",
             ".ic v(xring.n0)=0",
             ".control", "set num_threads=1"]
    step = 1 / (F_MAX * STEPS_PER_CYCLE)
    for band in range(8):
        bits = [(band >> bit) & 1 for bit in (2, 1, 0)]
        lines += [f"alter vb{bit} dc={value * vdd}" for bit, value in zip((2, 1, 0), bits)]
        lines += [f"tran {step:.4g} 80n 0 {step:.4g}",
                  f"meas tran t_first when v(tap0)={vdd / 2} rise=20",
                  f"meas tran t_last when v(tap0)={vdd / 2} rise=60",
                  f"echo band_{band}_mhz = $&t_first $&t_last"]
    lines += [".endc", ".end"]
    text = run_ngspice("\n".join(lines), folder, "bands", 20)
    found = {}
    for band, first, last in re.findall(r"band_(\d)_mhz = (\S+) (\S+)", text):
        try:
            found[int(band)] = 40 / (float(last) - float(first)) / 1e6
        except (ValueError, ZeroDivisionError):
            raise RunFailed(f"band {band}: the ring gave no 60 rising edges at VDD/2; see {folder / 'bands.log'}") from None
    if sorted(found) != list(range(8)):
        raise RunFailed(f"band frequencies missing from {folder / 'bands.log'}")
    return found


def choose_band(frequencies, target):
    """The band whose frequency at the preset lies nearest the target, as the search leaves it."""
    return min(frequencies, key=lambda band: abs(frequencies[band] - target))


def reference_edges(start, t_step, t_end):
    """Rising-edge times of the reference: period T_REF, then 0.5 % faster from t_step on."""
    edges, edge = [], start
    while edge < t_end:
        edges.append(edge)
        edge += T_REF if edge < t_step else T_REF / (1 + FREQUENCY_STEP)
    return edges


def reference_pwl(edges, vdd):
    """A square wave with REF_EDGE ramps, rising at each edge and falling halfway to the next."""
    points = [(0.0, 0.0)]
    for edge, following in zip(edges, [*edges[1:], edges[-1] + T_REF]):
        fall = (edge + following) / 2
        points += [(edge, 0.0), (edge + REF_EDGE, vdd), (fall, vdd), (fall + REF_EDGE, 0.0)]
    if points[1][0] <= 0:
        points.pop(0)
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def control_pwl(t_release, vdd, rising):
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    return f"pwl(0 {low} {t_release:.6e} {low} {t_release + 0.2e-9:.6e} {high})"


def loop_deck(band, vdd, t_release, ref_start, t_step, t_end, save_all=True):
    bits = [(band >> bit) & 1 for bit in (2, 1, 0)]
    edges = reference_edges(ref_start, t_step, t_end)
    step = 1 / (F_MAX * STEPS_PER_CYCLE)
    lines = [deck_head("closed loop on transistors"), supply(vdd), SERIALIZER_LOAD,
             f"vref ref_source 0 pwl({reference_pwl(edges, vdd)})",
             "rref ref_source ref 50",
             *(f"vb{bit} band{bit} 0 {value * vdd}" for bit, value in zip((2, 1, 0), bits)),
             "vtrim2 trim2 0 {vdd}", "vtrim1 trim1 0 0", "vtrim0 trim0 0 0",
             "vndiv3 ndiv3 0 {vdd}", "vndiv2 ndiv2 0 {vdd}", "vndiv1 ndiv1 0 0", "vndiv0 ndiv0 0 0",
             f"vpreset preset_en 0 {control_pwl(t_release, vdd, False)}",
             "vsel1 sel1 0 0", "vsel0 sel0 0 {vdd}",
             f"vloop loop_en 0 {control_pwl(t_release, vdd, True)}",
             "vbias_en bias_en 0 {vdd}",
             "xdut ref clk_out fb lockwin band2 band1 band0 trim2 trim1 trim0 ndiv3 ndiv2 ndiv1 ndiv0",
             "+ preset_en sel1 sel0 loop_en bias_en vdd vss txpll",
             "* logic inputs that fb and lockwin drive",
             "xfb_load fbq fbqn fb vload lockwin vload vss sg13g2_dfrbp_1",
             ".ic v(xdut.xring.n0)=0",
             ".save v(xdut.refb) v(fb) v(clk_out) v(xdut.vctrl) v(xdut.vc1) i(vsupply) v(lockwin)",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
             f"tran {step:.4g} {t_end:.6e} 0 {step:.4g}",
             "wrdata loop.txt v(xdut.refb) v(fb) v(clk_out) v(xdut.vctrl) v(xdut.vc1) i(vsupply) v(lockwin)",
             ".endc", ".end"]
    return "\n".join(lines), edges


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--progress", action="store_true", help="say what runs (always on; kept for the make target)")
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

    say(f"corner {setting('CORNER', 'tt')}: ring frequency of every band at the preset")
    frequencies = band_frequencies(folder, vdd)
    band = choose_band(frequencies, target)
    say("bands at VDD/2: " + ", ".join(f"{b}: {f:.0f} MHz" for b, f in sorted(frequencies.items())) + f"; band {band} chosen")

    # the fb phase at release comes from a first run with the pump off, since the divider's start is not known ahead
    t_probe = T_RELEASE_MIN + 3 * T_REF
    deck, _ = loop_deck(band, vdd, t_probe, 1e-9, 1, t_probe)
    run_ngspice(deck, folder, "prerun", 30)
    data = measure.read_wrdata(folder / "loop.txt", ["time", "fb"])
    fb_edges = measure.crossings(data["time"], data["fb"], vdd / 2, "rise")
    later = fb_edges[fb_edges > T_RELEASE_MIN]
    if len(later) < 2:
        raise RunFailed("the divider gave no output edge after the preset time in the first run")
    first_fb = later[0]
    t_release = first_fb - 10e-9
    ref_start = (first_fb - PHASE_ERROR) % T_REF
    t_step = t_release + SETTLE_CYCLES * T_REF
    t_end = t_step + STEP_CYCLES * T_REF
    say(f"release at {t_release * 1e9:.1f} ns with fb {PHASE_ERROR * 1e9:.0f} ns late; step at {t_step * 1e6:.2f} us; "
        f"end at {t_end * 1e6:.2f} us")

    deck, edges = loop_deck(band, vdd, t_release, ref_start, t_step, t_end)
    run_ngspice(deck, folder, "loop", 60)
    names = ["time", "v(xdut.refb)", "fb", "clk_out", "v(xdut.vctrl)", "v(xdut.vc1)", "i(vsupply)", "lockwin"]
    data = measure.read_wrdata(folder / "loop.txt", names)
    t = data["time"]
    ref_edges = measure.crossings(t, data["v(xdut.refb)"], vdd / 2, "rise")
    fb_edges = measure.crossings(t, data["fb"], vdd / 2, "rise")
    out_edges = measure.crossings(t, data["clk_out"], vdd / 2, "rise")
    figures = measure.lock_figures(ref_edges, fb_edges, out_edges, N)
    window = ref_edges[-33], ref_edges[-1]
    power = measure.mean_power_mw(t, data["i(vsupply)"], vdd, *window)

    errors = measure.phase_errors(ref_edges, fb_edges)
    np.savetxt(folder / "phase_error.csv", np.column_stack(errors), delimiter=",", header="t_ref_s,error_s", comments="")
    say(f"band {band}, vctrl at the end {data['v(xdut.vctrl)'][-1]:.3f} V")
    print(f"band = {band}")
    print(f"band_mhz = {frequencies[band]:.2f}")
    print(f"locked = {int(figures['locked'])}")
    print(f"phase_error_ps = {figures['phase_error_ps']:.2f}")
    print(f"max_error_ps = {figures['max_error_ps']:.2f}")
    print(f"drift_ps = {figures['drift_ps']:.2f}")
    print(f"cycles_per_ref = {figures['cycles_per_ref']:.4f}")
    print(f"power_mw = {power:.3f}")
    print(f"vctrl_end_v = {data['v(xdut.vctrl)'][-1]:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunFailed, ValueError) as error:
        print(f"loop failed: {error}", file=sys.stderr)
        sys.exit(1)
