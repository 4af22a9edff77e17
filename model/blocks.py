"""Block simulations that the model is fitted to, each in its own folder under $SIGNOFF_DIR."""

import math
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import crossings

ROOT = Path(__file__).resolve().parents[1]
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LEVELS = ("ring.spice", "mmd.spice", "txpll.spice")

F_REF = 50e6
SETTLE_TIME = 22e-9
SETTLED_SPREAD = 0.005
# a band point's run ends this many of the previous point's periods and steps after SETTLE_TIME, the first
# point's this many periods of its own rises before the pause
POINT_END = (4, 3)
FIRST_POINT_END = 4.4
WINDOW = (0.3, 0.4, 0.5, 0.6, 0.7)
TRIM_CENTRE = (1, 0, 0)
PARALLEL_RUNS = 4

# wire estimates of the top level, as in spice/txpll.spice
WIRES = "cw_vn vn vss 30f\ncw_vp vp vss 30f\ncw_vctrl vctrl vss 20f\n"


class RunFailed(RuntimeError):
    pass


def say(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float
    folder: Path
    header: Path
    netlist: Path

    @property
    def kelvin(self):
        return self.temp + 273.15


def corner_from_environment():
    values = {}
    for name in ("CORNER", "VDD", "TEMP", "DIR", "HEADER", "NETLIST"):
        value = os.environ.get(f"SIGNOFF_{name}")
        if not value:
            raise RunFailed(f"SIGNOFF_{name} is not set")
        values[name] = value
    for name in ("HEADER", "NETLIST"):
        if not Path(values[name]).is_file():
            raise RunFailed(f"SIGNOFF_{name} names no file ({values[name]})")
    return Corner(values["CORNER"], float(values["VDD"]), float(values["TEMP"]), Path(values["DIR"]),
                  Path(values["HEADER"]), Path(values["NETLIST"]))


def kit_cells(netlist_text, used_text):
    """Kit standard cells that the levels and the deck use but the netlist does not define."""
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist_text)}
    wanted = {name.lower() for name in re.findall(r"(?i)\bsg13g2_\w+", used_text)} - defined
    wanted = {name for name in wanted if name != "sg13g2_stdcell"}
    if not wanted:
        return ""
    source = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELLS).read_text()
    blocks = []
    for name in sorted(wanted):
        found = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends", source)
        if not found:
            raise RunFailed(f"the kit's standard cells have no {name}")
        blocks.append(found[0])
    return "\n".join(blocks)


def levels(netlist_text):
    """The hand-written levels above the cells, less any subcircuit that the netlist already defines.

    A drawn level (the ring) comes extracted in the netlist, and a second definition would replace it.
    """
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist_text)}
    kept = []
    for name in LEVELS:
        text = (ROOT / "spice" / name).read_text()
        blocks = re.findall(r"(?ims)^(\.subckt\s+(\S+)\s.*?^\.ends\b[^\n]*)", text)
        if not blocks:
            raise RunFailed(f"spice/{name} defines no subcircuit")
        kept += [block for block, subckt in blocks if subckt.lower() not in defined]
    return "\n".join(kept) + "\n"


def deck(corner, title, body, control, supply="vsupply vdd 0 {vdd}"):
    netlist = corner.netlist.read_text()
    levels_text = levels(netlist)
    kit = kit_cells(netlist, netlist + levels_text + body)
    lines = [f"* {title}", corner.header.read_text(), f".include {corner.netlist}", kit, levels_text,
             supply, "vground vss 0 0", body,
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(corner, name, text, minutes=40):
    """Runs one deck in its own folder and returns (folder, log text)."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    start = time.monotonic()
    expired = threading.Event()
    with open(log, "w") as stream:
        try:
            process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream,
                                       stderr=subprocess.STDOUT)
        except OSError as error:
            raise RunFailed(f"ngspice did not start ({error})") from None

        def expire():
            expired.set()
            process.kill()

        timer = threading.Timer(minutes * 60, expire)
        timer.start()
        # wait4 rather than wait, so the run's own CPU time is known while other runs go on beside it
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    if expired.is_set():
        raise RunFailed(f"{name} had not finished after {minutes} minutes; see {log}")
    output = log.read_text(errors="replace")
    bad = [line for line in output.split("\n")
           if re.match(r"(?i)^\s*(error|fatal)|.*simulation\(s\) aborted|.*timestep too small|.*no such vector", line)]
    if process.returncode != 0 or bad:
        raise RunFailed(f"{name} failed ({bad[0].strip() if bad else f'exit {process.returncode}'}); see {log}")
    say(f"{name} took {time.monotonic() - start:.0f} s, {usage.ru_utime + usage.ru_stime:.0f} s of CPU")
    return folder, output


def in_parallel(jobs):
    """Runs callables side by side, at most PARALLEL_RUNS ngspice processes, and returns their results in order."""
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]


def echoed(output, name):
    """Every value printed as 'name = number' in a log, in order."""
    values = []
    for text in re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", output):
        try:
            values.append(float(text))
        except ValueError:
            raise RunFailed(f"{name} printed as {text!r}") from None
    if not values:
        raise RunFailed(f"no {name} in the log")
    if not all(math.isfinite(value) for value in values):
        raise RunFailed(f"{name} is not finite ({values})")
    return values


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise RunFailed(f"{path} was not written")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise RunFailed(f"{path} has no column {missing[0]}")
    rows = [line.split() for line in lines[1:] if line.strip()]
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise RunFailed(f"{path} holds a line that is not numbers") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise RunFailed(f"{path} holds no table")
    if not np.all(np.isfinite(data)):
        raise RunFailed(f"{path} holds values that are not finite")
    return {name: data[:, header.index(name)] for name in names}


def band_sources(band):
    bits = [(band >> bit) & 1 for bit in (2, 1, 0)]
    return "\n".join([*(f"vband{bit} band{bit} 0 {{{value}*vdd}}" for bit, value in zip((2, 1, 0), bits)),
                      *(f"xinvb{bit} bandb{bit} band{bit} vdd vss sg13g2_inv_1" for bit in (2, 1, 0))])


def trim_sources():
    return "\n".join(f"vtrim{bit} trim{bit} 0 {{{value}*vdd}}" for bit, value in zip((2, 1, 0), TRIM_CENTRE))


def oscillator(band, vctrl, idle_pump=True):
    """Bias, ring with its tap loads, and the idle pump as the gate load on vn and vp."""
    return "\n".join([
        f"vctl vctrl 0 dc {vctrl:.6f} ac 1",
        "vbias_en bias_en 0 {vdd}",
        band_sources(band),
        trim_sources(),
        "vpump_off pump_off 0 0",
        "vpump_on pump_on 0 {vdd}",
        "xbias vctrl bias_en vn vp vdd vss bias",
        "xring vn vp band2 band1 band0 bandb2 bandb1 bandb0 tap0 tap1 tap2 tap3 tap4 vdd vss ring",
        "xdiv tap0 vdd vss tap_dummy_div",
        "xout tap2 vdd vss tap_dummy_out",
        "xcp pump_off pump_on pump_off pump_on vctrl vn vp trim2 trim1 trim0 pump_off vdd vss cp" if idle_pump else "",
        WIRES,
    ])


def ring_decoupling(netlist_text):
    """The ring level's MIM capacitors from vn and vp to the rails, as lines for a deck without the ring."""
    text = netlist_text if re.search(r"(?im)^\.subckt\s+ring\s", netlist_text) else levels("")
    found = re.search(r"(?ims)^\.subckt\s+ring\s+(.*?)^\.ends", text)
    if not found:
        raise RunFailed("no ring subcircuit to take the decoupling of vn and vp from")
    lines = []
    for line in found[1].splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "xX" and words[3].lower() == "cap_cmim" \
                and {words[1].lower(), words[2].lower()} <= {"vn", "vp", "vdd", "vss"}:
            lines.append(" ".join([f"xring_{words[0]}", *words[1:]]))
    return "\n".join(lines)


def ring_gate_load(band, netlist_text):
    """Five ring stages held still, three with their input low and two high, and the ring's decoupling of vn and vp."""
    # stages held alike are identical, so each group is one instance with m, which this ngspice applies to every
    # device inside it
    return "\n".join([
        band_sources(band),
        "xload_low vss load_low vn vp band2 band1 band0 bandb2 bandb1 bandb0 vdd vss ring_stage m=3",
        "xload_high vdd load_high vn vp band2 band1 band0 bandb2 bandb1 bandb0 vdd vss ring_stage m=2",
        ring_decoupling(netlist_text),
    ])


# band table

def ring_table(corner, band, fractions=WINDOW):
    """Ring frequency at tap0 for one band at each vctrl fraction of VDD."""
    # the idle pump only adds gate load on vn and vp, which does not move the frequency
    body = oscillator(band, fractions[0] * corner.vdd, idle_pump=False) + "\n.ic v(xring.node0)=0\n"
    folder, _ = run(corner, f"band{band}", deck(corner, f"ring frequency, band {band}", body,
                                                "\n".join(ring_table_control(corner.vdd, fractions))))
    frequencies = []
    for index in range(len(fractions)):
        data = read_table(folder / f"point{index}.txt", ["time", "v(tap0)"])
        frequencies.append(ring_frequency(data["time"], data["v(tap0)"], corner.vdd / 2, SETTLE_TIME))
    return frequencies


def ring_table_control(vdd, fractions=WINDOW):
    """Control lines that run the band table's points one after the other, each writing point<index>.txt."""
    # each point starts from an operating point with the ring stopped, and the bias lines move for about
    # 20 ns once the ring runs, so the period is taken from SETTLE_TIME on
    # gmin stepping is skipped, because source stepping alone finds each point's operating point sooner
    # ngspice's meas misplaces the first crossing when an edge starts within a step after from=, by up to a
    # step, so it only sizes the next point's step and the frequency is taken from the written record
    if any(later <= earlier for earlier, later in zip(fractions, fractions[1:])):
        raise RunFailed(f"the band table's points must rise in vctrl, since each run is sized from the last ({fractions})")
    level = vdd / 2
    probe = SETTLE_TIME - 1e-9
    # the first point ends FIRST_POINT_END periods past the settling time, so its bound of 40 ns beyond that holds
    # rings down to about 110 MHz (band 0 at 0.3·VDD runs at about 150 MHz at ss, 1.14 V and -40 C)
    control = ["option gminsteps=0", "let tstep = 25p", f"let tstop = {SETTLE_TIME + 40e-9:.4e}"]
    for index, fraction in enumerate(fractions):
        control.append(f"alter vctl dc={fraction * vdd:.6f}")
        if index == 0:
            # no earlier period sizes the first point, so it pauses 1 ns before the settling time and then runs
            # FIRST_POINT_END of its latest periods past it, or to tstop
            # ngspice logs the first pause as too many iterations without convergence, but no iteration failed
            # and the run goes on as if a source had a corner there
            control += [f"stop when time > {probe:.4e}",
                        "tran $&tstep $&tstop 0 $&tstep",
                        f"meas tran t_probe when v(tap0)={level} rise=last",
                        "let t_probe_to = t_probe - 1p",
                        f"meas tran t_probe_before when v(tap0)={level} rise=last to=$&t_probe_to",
                        f"let t_end = {SETTLE_TIME:.4e} + {FIRST_POINT_END} * (t_probe - t_probe_before)",
                        "delete all",
                        "stop when time > $&t_end",
                        "resume",
                        "delete all"]
        else:
            control.append("tran $&tstep $&tstop 0 $&tstep")
        # later points are faster, so POINT_END of the previous point's periods and steps after the settling
        # time hold the first rise, three periods and the sample after the last rise
        control += [f"wrdata point{index}.txt v(tap0)",
                    f"meas tran t_first when v(tap0)={level} rise=1 from={SETTLE_TIME:.4e}",
                    f"meas tran t_last when v(tap0)={level} rise=4 from={SETTLE_TIME:.4e}",
                    "let period = (t_last - t_first) / 3",
                    "let tstep = period / 50",
                    f"let tstop = {SETTLE_TIME:.4e} + {POINT_END[0]} * period + {POINT_END[1]} * tstep",
                    "destroy all"]
    return control


def ring_frequency(t, v, level, start, periods=3):
    """Frequency over whole periods from the first rising crossing of level at or after start."""
    edges = crossings(t, v, level, "rise")
    edges = edges[edges >= start]
    if edges.size < periods + 1:
        raise RunFailed(f"the ring gave {edges.size} rising edges after {start * 1e9:.0f} ns, fewer than {periods + 1}")
    return periods / (edges[periods] - edges[0])


def bench_corner():
    """The corner from signoff's environment, said on standard error, with the band table's and the pump's vctrl points."""
    corner = corner_from_environment()
    say(f"corner {corner.name}, {corner.vdd} V, {corner.temp} C")
    return corner, np.array(WINDOW) * corner.vdd, np.linspace(0.25, 0.75, 11) * corner.vdd


def submit_block_runs(pool, corner, pump_volts):
    """The band table's runs, the higher bands first as they take the finer steps, the filter and the pump."""
    band_runs = {band: pool.submit(ring_table, corner, band) for band in reversed(range(8))}
    return band_runs, pool.submit(filter_values, corner), pool.submit(pump_currents, corner, pump_volts)


def lock_points(table, ratios, vdd):
    """Lock points of the divide ratios that a band holds inside the window, and the ratios that none holds."""
    points, unreached = {}, []
    for n in ratios:
        try:
            points[n] = lock_point(table, n, vdd)
        except RunFailed as failure:
            say(f"N = {n}: {failure}")
            unreached.append(n)
    return points, unreached


def band_table(corner):
    tables = in_parallel([lambda band=band: ring_table(corner, band) for band in range(8)])
    return {band: np.array(frequencies) for band, frequencies in enumerate(tables)}


@dataclass(frozen=True)
class LockPoint:
    n: int
    band: int
    vctrl: float
    kvco: float


def tuning_fit(volts, frequencies):
    return np.polyfit(volts, frequencies, min(3, len(volts) - 1))


def pick_band(table, target, fractions=WINDOW):
    """The band that the search keeps: the nearer at VDD/2 of the two that bracket the target, moved once
    when the target lies beyond its window edge."""
    middle = fractions.index(0.5)
    at_middle = np.array([table[band][middle] for band in range(8)])
    if np.any(np.diff(at_middle) <= 0):
        raise RunFailed(f"the band table does not rise with the band code at VDD/2 ({at_middle / 1e6} MHz)")
    below = int(np.searchsorted(at_middle, target, side="right")) - 1
    candidates = [band for band in (below, below + 1) if 0 <= band < 8]
    band = min(candidates, key=lambda band: abs(at_middle[band] - target))
    low, high = table[band][0], table[band][-1]
    if target > high and band < 7:
        band += 1
    elif target < low and band > 0:
        band -= 1
    if not table[band][0] <= target <= table[band][-1]:
        raise RunFailed(f"no band holds {target / 1e6:.0f} MHz inside the window")
    return band


def lock_point(table, n, vdd, fractions=WINDOW):
    """Band, vctrl and Kvco where the search leaves the loop for N, from a table of all eight bands."""
    band = pick_band(table, n * F_REF, fractions)
    return fitted_lock_point(band, table[band], n, vdd, fractions)


def fitted_lock_point(band, frequencies, n, vdd, fractions=WINDOW):
    """vctrl where one band's fitted tuning curve reaches N * f_ref, and its slope there."""
    target = n * F_REF
    volts = np.array(fractions) * vdd
    fit = tuning_fit(volts, frequencies)
    roots = [root.real for root in np.roots(fit - np.array([0] * (len(fit) - 1) + [target]))
             if abs(root.imag) < 1e-9 and volts[0] - 1e-6 <= root.real <= volts[-1] + 1e-6]
    if len(roots) != 1:
        raise RunFailed(f"band {band} does not reach {target / 1e6:.0f} MHz once inside the window")
    vctrl = roots[0]
    kvco = float(np.polyval(np.polyder(fit), vctrl))
    if kvco <= 0:
        raise RunFailed(f"band {band} falls with vctrl at {vctrl:.3f} V")
    return LockPoint(n, band, float(vctrl), kvco)


def band_lock_point(corner, band, n, fractions=WINDOW):
    """Lock point of N in a band already chosen, from that band's own ring run."""
    return fitted_lock_point(band, ring_table(corner, band, fractions), n, corner.vdd, fractions)


# pump

def pump_currents(corner, volts):
    """Up and down pump currents at each vctrl, with the bias making vn and vp from that vctrl."""
    body = "\n".join([
        f"vctl vctrl 0 dc {volts[0]:.6f}",
        "vbias_en bias_en 0 {vdd}",
        trim_sources(),
        "vup_in up_in 0 0",
        "vdn_in dn_in 0 0",
        "xiu1 upb up_in vdd vss sg13g2_inv_1",
        "xiu2 up upb vdd vss sg13g2_inv_1",
        "xid1 dnb dn_in vdd vss sg13g2_inv_1",
        "xid2 dn dnb vdd vss sg13g2_inv_1",
        "xbias vctrl bias_en vn vp vdd vss bias",
        "xcp up upb dn dnb out vn vp trim2 trim1 trim0 vdd vdd vss cp",
        "vmeter out vctrl 0",
    ])
    _, output = run(corner, "pump", deck(corner, "pump currents over the control window", body,
                                         "\n".join(pump_control(corner.vdd, volts))))
    return pump_readings(output, volts)


def pump_control(vdd, volts):
    """Control lines for three dc sweeps of vctl (pump off, up on, down on) that echo each point's currents."""
    volts = np.asarray(volts, dtype=float)
    step = (volts[-1] - volts[0]) / max(volts.size - 1, 1)
    if volts.size < 2 or not step > 0 or not np.allclose(np.diff(volts), step, rtol=0, atol=1e-9):
        raise RunFailed(f"the pump needs two or more rising points evenly spaced ({volts})")
    # each point of a sweep starts from the last one's solution rather than from gmin stepping
    sweep = f"dc vctl {volts[0]:.6f} {volts[-1] + step / 2:.6f} {step:.6f}"
    return [sweep, "let off = i(vmeter)", "let swept = v(vctrl)",
            f"alter vup_in dc = {vdd}", sweep, "let upon = i(vmeter)",
            "alter vup_in dc = 0", f"alter vdn_in dc = {vdd}", sweep, "let dnon = i(vmeter)",
            "let up_all = dc2.upon - dc1.off", "let down_all = dc1.off - dc3.dnon", "let swept = dc1.swept",
            "let k = 0",
            "while k < length(up_all)",
            "  let up_a = up_all[k]", "  let down_a = down_all[k]", "  let point_v = swept[k]",
            '  echo "point_v = $&point_v"', '  echo "up_a = $&up_a"', '  echo "down_a = $&down_a"',
            "  let k = k + 1", "end"]


def pump_readings(output, volts):
    """Up and down currents [A] from the log of the pump sweeps, checked against the points asked for."""
    volts = np.asarray(volts, dtype=float)
    up, down = np.array(echoed(output, "up_a")), np.array(echoed(output, "down_a"))
    swept = np.array(echoed(output, "point_v"))
    if up.size != volts.size or down.size != volts.size or swept.size != volts.size:
        raise RunFailed("the pump run gave a current for other points than asked")
    if not np.allclose(swept, volts, rtol=0, atol=1e-5):
        raise RunFailed(f"the pump run swept {swept} rather than {volts}")
    if np.any(up <= 0) or np.any(down <= 0):
        raise RunFailed(f"a pump current has the wrong sign (up {up}, down {down})")
    return up, down


def icp_at(volts, up, down, vctrl):
    return float(np.interp(vctrl, volts, (up + down) / 2))


# filter

def filter_values(corner):
    """R from a dc run and C1, C2 from the imaginary admittance at 100 kHz, on the lf cell as netlisted."""
    body = "\n".join([
        "vr vctrl 0 dc {vdd/2} ac 0",
        "vc vc1 0 dc {vdd/2} ac 0",
        "xlf vctrl vc1 vss lf",
    ])
    control = [
        "alter vr dc = {}".format(0.55 * corner.vdd), "alter vc dc = {}".format(0.45 * corner.vdd), "op",
        "let r_ohm = {} / (-i(vr))".format(0.1 * corner.vdd), 'echo "r_ohm = $&r_ohm"', "destroy",
        "alter vr dc = {}".format(0.5 * corner.vdd), "alter vc dc = {}".format(0.5 * corner.vdd),
        "alter vr ac = 1", "ac lin 1 100k 100k", "let c2_f = imag(-i(vr)) / (2 * pi * 1e5)", 'echo "c2_f = $&c2_f"',
        "destroy", "alter vr ac = 0", "alter vc ac = 1", "ac lin 1 100k 100k",
        "let c1_f = imag(-i(vc)) / (2 * pi * 1e5)", 'echo "c1_f = $&c1_f"',
    ]
    _, output = run(corner, "filter", deck(corner, "loop filter values", body, "\n".join(control)))
    values = {name: echoed(output, name)[-1] for name in ("r_ohm", "c1_f", "c2_f")}
    if min(values.values()) <= 0:
        raise RunFailed(f"the filter gave a value that is not positive ({values})")
    return values["r_ohm"], values["c1_f"], values["c2_f"]


# bias path

def bias_poles(corner, points):
    """Pole of the vctrl-to-leg path at each (band, vctrl), from the mean of the vn and vp responses."""
    body = oscillator(points[0][0], points[0][1])
    control = []
    for index, (band, vctrl) in enumerate(points):
        bits = [(band >> bit) & 1 for bit in (2, 1, 0)]
        control += [*(f"alter vband{bit} dc = {value * corner.vdd}" for bit, value in zip((2, 1, 0), bits)),
                    f"alter vctl dc = {vctrl:.6f}",
                    "ac dec 40 100k 5g",
                    "let legs = (v(vn) / v(vn)[0] + v(vp) / v(vp)[0]) / 2",
                    "let magnitude = abs(legs)",
                    "meas ac pole when magnitude=0.70710678 fall=1",
                    f'echo "pole_{index} = $&pole"',
                    "destroy all"]
    _, output = run(corner, "bias_pole", deck(corner, "bias path from vctrl to the legs", body, "\n".join(control)))
    return [echoed(output, f"pole_{index}")[-1] for index in range(len(points))]


# detector, pump and filter in lock

def detector_run(corner, point, cycles=5, skip=1):
    """Reference and feedback aligned at the detector; returns reset pulses, vctrl ripple at f_ref and drift."""
    period = 1 / F_REF
    start = 4e-9
    edge = 0.3e-9
    source = (f"pulse(0 {{vdd}} {start:.4e} {edge:.3e} {edge:.3e} {period / 2 - edge:.4e} {period:.4e})")
    body = "\n".join([
        "vbias_en bias_en 0 {vdd}",
        trim_sources(),
        "xbias vctrl bias_en vn vp vdd vss bias",
        "* the oscillating ring would set the time step; its gate load is taken from stages held still",
        ring_gate_load(point.band, corner.netlist.read_text()),
        WIRES,
        f"vref ref_source 0 {source}",
        "rref ref_source ref 50",
        "xrefbuf ref refb vdd vss refbuf",
        "* the divider's output stage is taken as a second reference buffer, so both edges reach the detector alike",
        f"vfb fb_source 0 {source}",
        "rfb fb_source fb_in 50",
        "xfbbuf fb_in fb vdd vss refbuf",
        "xpfd refb fb up upb dn dnb lockwin vdd vss pfd",
        "xlockwin_load lockq lockqn refb lockwin vdd vdd vss sg13g2_dfrbp_1",
        "xcpl up upb dn dnb vctrl vn vp trim2 trim1 trim0 vdd vdd vss cp",
        "xlf vctrl vc1 vss lf",
        "cw_refb refb vss 10f\ncw_fb fb vss 10f\ncw_up up vss 5f\ncw_upb upb vss 5f\ncw_dn dn vss 5f\ncw_dnb dnb vss 5f",
        f".ic v(vctrl)={point.vctrl:.6f} v(vc1)={point.vctrl:.6f}",
    ])
    # the run ends once the last edge's reset pulse is over, because the record after it is not used
    t_end = start + (cycles - 1) * period + 2e-9
    # both gmin steppings fail on this deck before source stepping finds the operating point, so they are skipped
    control = ["option rshunt=1e12 gminsteps=0", f"tran 10p {t_end:.4e} 0 50p",
               "wrdata detector.txt v(refb) v(fb) v(up) v(dn) v(vctrl)"]
    folder, _ = run(corner, f"detector_n{point.n}", deck(corner, f"detector and pump in lock, N = {point.n}", body,
                                                         "\n".join(control)), minutes=40)
    data = read_table(folder / "detector.txt", ["time", "v(refb)", "v(fb)", "v(up)", "v(dn)", "v(vctrl)"])
    edges = crossings(data["time"], data["v(refb)"], corner.vdd / 2, "rise")
    if edges.size != cycles:
        raise RunFailed(f"the detector run gave {edges.size} reference edges instead of {cycles}")
    return detector_figures(data, corner.vdd, F_REF, skip=skip)


def rising_slews(t, v, level):
    """dv/dt at each rising crossing of level [V/s]."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    above = v > level
    index = np.nonzero(above[1:] & ~above[:-1])[0]
    return (v[index + 1] - v[index]) / (t[index + 1] - t[index])


def pulse_widths(t, v, level):
    rises, falls = crossings(t, v, level, "rise"), crossings(t, v, level, "fall")
    widths = []
    for rise in rises:
        after = falls[falls > rise]
        if after.size:
            widths.append(after[0] - rise)
    return np.array(widths)


def ripple_amplitude(t, v, frequency, start, cycles):
    """Amplitude of the component at frequency over whole cycles from start, fitted together with a straight line."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if cycles < 2 or start < t[0] or start + cycles / frequency > t[-1] * (1 + 1e-9):
        raise RunFailed("the record is shorter than the cycles asked for")
    grid = start + np.arange(cycles * 256) / (256 * frequency)
    values = np.interp(grid, t, v)
    phase = 2 * np.pi * frequency * grid
    basis = np.column_stack([np.ones_like(grid), grid - grid[0], np.cos(phase), np.sin(phase)])
    coefficients = np.linalg.lstsq(basis, values, rcond=None)[0]
    return float(math.hypot(coefficients[2], coefficients[3]))


def detector_figures(data, vdd, f_ref, skip):
    t = data["time"]
    edges = crossings(t, data["v(refb)"], vdd / 2, "rise")
    if edges.size < skip + 3:
        raise RunFailed(f"the detector run gave {edges.size} reference edges")
    up = pulse_widths(t, data["v(up)"], vdd / 2)
    down = pulse_widths(t, data["v(dn)"], vdd / 2)
    if up.size < skip + 2 or down.size < skip + 2:
        raise RunFailed("the detector gave no up or down pulse every cycle")
    cycles = edges.size - skip - 1
    start = edges[skip] - 1e-9
    amplitude = ripple_amplitude(t, data["v(vctrl)"], f_ref, start, cycles)
    slews = {}
    for name in ("v(refb)", "v(fb)", "v(up)", "v(dn)"):
        found = rising_slews(t, data[name], vdd / 2)[skip:]
        if found.size == 0 or np.any(found <= 0):
            raise RunFailed(f"no rising edge of {name} to take a slew from")
        slews[name] = float(np.mean(found))
    return {"reset_up_s": float(np.mean(up[skip:])), "reset_down_s": float(np.mean(down[skip:])),
            "ripple_v": amplitude, "slews": slews}


# noise

def noise_table(folder, name):
    data = read_table(folder / f"{name}.txt", ["frequency", "onoise_spectrum"])
    return data["frequency"], data["onoise_spectrum"] ** 2


def bias_noise(corner, point, start=1e3, stop=1e9):
    """Noise of the leg control in vctrl volts [V^2/Hz]: vn and vp, each divided by its own gain from vctrl,
    averaged with their correlation kept, with the ring and pump gate load, at a lock point."""
    body = "\n".join([
        oscillator(point.band, point.vctrl),
        "* noiseless weighting of vn and vp, set from their gains below",
        "elegs_n legs_half 0 vn 0 1",
        "elegs_p legs legs_half vp 0 1",
    ])
    control = ["ac lin 1 1k 1k",
               "let weight_n = 0.5 / real(v(vn))", "let weight_p = 0.5 / real(v(vp))",
               'echo "weight_n = $&weight_n"', 'echo "weight_p = $&weight_p"',
               "alter elegs_n gain = $&weight_n", "alter elegs_p gain = $&weight_p", "destroy all",
               f"noise v(legs) vctl dec 10 {start:g} {stop:g}", "setplot noise1", "wrdata legs.txt onoise_spectrum"]
    folder, output = run(corner, "bias_noise", deck(corner, "bias line noise in vctrl volts", body, "\n".join(control)))
    weights = echoed(output, "weight_n")[-1], echoed(output, "weight_p")[-1]
    if not (weights[0] > 0 > weights[1]):
        raise RunFailed(f"vn should rise and vp fall with vctrl (weights {weights})")
    return noise_table(folder, "legs")


def pump_noise(corner, point, start=1e3, stop=1e9):
    """Output current noise of the pump [A^2/Hz] at the lock vctrl, with both sources on and with both off."""
    body = "\n".join([
        oscillator(point.band, point.vctrl, idle_pump=False),
        "vup up 0 {vdd}", "vupb upb 0 0", "vdn dn 0 {vdd}", "vdnb dnb 0 0",
        "xcpn up upb dn dnb out vn vp trim2 trim1 trim0 vdd vdd vss cp",
        f"vhold held 0 dc {point.vctrl:.6f}",
        "vsense out held 0",
        "hsense sense 0 vsense 1",
    ])
    control = [f"noise v(sense) vctl dec 10 {start:g} {stop:g}", "setplot noise1", "wrdata pump_on.txt onoise_spectrum",
               "destroy all", "alter vup dc = 0", "alter vupb dc = {}".format(corner.vdd), "alter vdn dc = 0",
               "alter vdnb dc = {}".format(corner.vdd),
               f"noise v(sense) vctl dec 10 {start:g} {stop:g}", "setplot noise1", "wrdata pump_off.txt onoise_spectrum"]
    folder, _ = run(corner, "pump_noise", deck(corner, "pump output noise", body, "\n".join(control)))
    frequency, on = noise_table(folder, "pump_on")
    _, off = noise_table(folder, "pump_off")
    return frequency, on, off


# impulse sensitivity

def isf_run(corner, point, kicks=24, charge=5e-15, spacing=4, settle=SETTLE_TIME + 4e-9, first=0):
    """Ring transient with small charge kicks on node0; returns the clean waveform, kick times and vn, vp.

    Kicks first to first + kicks - 1 of the plan are placed, so the plan can be shared between runs.
    """
    period = 1 / (point.n * F_REF)
    times = kick_plan(settle, period, kicks, spacing, first)
    width = 10e-12
    peak = charge / width
    pwl = ["0 0"]
    for t in times:
        pwl += [f"{t:.6e} 0", f"{t + width:.6e} {peak:.6e}", f"{t + 2 * width:.6e} 0"]
    t_end = times[-1] + spacing * period
    # the idle pump is left out, because its gate load moves the sensitivity far less than the kick plan's
    # spread and its devices cost a quarter of the run
    body = "\n".join([
        oscillator(point.band, point.vctrl, idle_pump=False),
        "* charge kicks into node0 of the ring",
        "ikick 0 xring.node0 pwl(" + " ".join(pwl) + ")",
        ".ic v(xring.node0)=0",
    ])
    control = [f"tran 10p {t_end:.6e} 0 10p",
               f"meas tran vn_v avg v(vn) from={SETTLE_TIME:.4e}", f"meas tran vp_v avg v(vp) from={SETTLE_TIME:.4e}",
               'echo "vn_v = $&vn_v"', 'echo "vp_v = $&vp_v"',
               "wrdata isf.txt v(xring.node0) v(xring.node4)"]
    name = f"isf{first}" if first else "isf"
    title = f"ring impulse sensitivity, kicks {first} to {first + kicks - 1}"
    folder, output = run(corner, name, deck(corner, title, body, "\n".join(control)), minutes=40)
    data = read_table(folder / "isf.txt", ["time", "v(xring.node0)", "v(xring.node4)"])
    return data, np.array(times), charge, echoed(output, "vn_v")[-1], echoed(output, "vp_v")[-1]


def kick_plan(settle, period, kicks, spacing=4, first=0):
    """Times of kicks first to first + kicks - 1 of the plan, the first of them at settle."""
    if kicks < 1 or first < 0 or spacing < 1 or not period > 0:
        raise ValueError("a kick plan needs kicks, a period and a spacing of a cycle or more")
    # each kick lands 1/20 of a cycle later in the cycle than the one before, so 24 kicks span the whole
    # cycle with room for the ring's period to differ from the target's
    return [settle + k * spacing * period + (first + k) * period / 20 for k in range(kicks)]


def kick_response(edges, kick_times, skip=1):
    """Phase of each kick in the cycle (0 at a rising edge) and the edge shift it caused [s], later positive."""
    edges = np.asarray(edges, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    if edges.size < 4 or kick_times.size < 1 or np.any(np.diff(edges) <= 0):
        raise ValueError("kick_response needs rising edges in order and at least one kick")
    # a ring still settling moves its edges by more than the kicks do
    clean = np.diff(edges[edges < kick_times[0]][-5:])
    if clean.size < 4 or (clean.max() - clean.min()) > SETTLED_SPREAD * clean.mean():
        raise ValueError("the ring's period is not settled over the four cycles before the first kick")
    phases, shifts = [], []
    bounds = np.append(kick_times, edges[-1] + 1)
    for k, kick in enumerate(kick_times):
        before = edges[(edges < kick)]
        if k > 0:
            before = before[before > kick_times[k - 1]][skip:]
        else:
            before = before[-4:]
        after = edges[(edges > kick) & (edges < bounds[k + 1])][skip:]
        if before.size < 2 or after.size < 2:
            raise ValueError(f"kick {k} has too few edges on one side")
        slope, offset = np.polyfit(np.arange(before.size), before, 1)
        last = before[-1]
        # index of each later edge counted from the last edge before the kick
        counts = np.round((after - last) / slope)
        predicted = offset + slope * (before.size - 1 + counts)
        shifts.append(float(np.mean(after - predicted)))
        phases.append(float(((kick - last) / slope) % 1.0))
    return np.array(phases), np.array(shifts), slope


def isf_from_kicks(phases, shifts, period, charge):
    """Sensitivity h(x) = dphi/dq [rad/C] at each kick phase, sorted by phase; an advance is a positive phase."""
    phases, shifts = np.asarray(phases, dtype=float), np.asarray(shifts, dtype=float)
    if phases.size < 4 or phases.size != shifts.size or not (period > 0 and charge != 0):
        raise ValueError("isf needs at least four kicks, a period and a charge")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(shifts))):
        raise ValueError("kick phases and shifts must be finite")
    order = np.argsort(phases)
    return phases[order], -2 * np.pi * shifts[order] / period / charge


def isf_from_runs(runs):
    """Sensitivity over every kick of several runs, each given as (rising edges, kick times, charge),
    sorted by phase, and the mean period of the runs."""
    if not runs:
        raise ValueError("isf needs at least one kick run")
    phases, sensitivity, periods = [], [], []
    for edges, kick_times, charge in runs:
        found, shifts, period = kick_response(edges, kick_times)
        found, values = isf_from_kicks(found, shifts, period, charge)
        phases.append(found)
        sensitivity.append(values)
        periods.append(period)
    phases, sensitivity = np.concatenate(phases), np.concatenate(sensitivity)
    order = np.argsort(phases)
    return phases[order], sensitivity[order], float(np.mean(periods))


def periodic_interp(x, xp, fp):
    xp = np.asarray(xp, dtype=float)
    fp = np.asarray(fp, dtype=float)
    return np.interp(np.asarray(x) % 1.0, np.concatenate([xp - 1, xp, xp + 1]), np.tile(fp, 3))


def stage_noise(corner, point, bias_points, vn, vp, start=1e3, stop=1e9):
    """Short-circuit output noise current [A^2/Hz] of one ring stage held at each (vin, vout) of the cycle."""
    body = "\n".join([
        band_sources(point.band),
        f"vvn vn 0 dc {vn:.6f}", f"vvp vp 0 dc {vp:.6f}",
        f"vin in 0 dc {bias_points[0][0]:.6f} ac 1",
        f"vhold held 0 dc {bias_points[0][1]:.6f}",
        "vsense out held 0",
        "hsense sense 0 vsense 1",
        "xstage in out vn vp band2 band1 band0 bandb2 bandb1 bandb0 vdd vss ring_stage",
    ])
    control = []
    for index, (vin, vout) in enumerate(bias_points):
        control += [f"alter vin dc = {vin:.6f}", f"alter vhold dc = {vout:.6f}",
                    f"noise v(sense) vin dec 10 {start:g} {stop:g}", "setplot noise1",
                    f"wrdata stage_{index}.txt onoise_spectrum", "destroy all"]
    folder, _ = run(corner, "stage_noise", deck(corner, "ring stage noise over the cycle", body, "\n".join(control)))
    tables = [noise_table(folder, f"stage_{index}") for index in range(len(bias_points))]
    return tables[0][0], np.array([spectrum for _, spectrum in tables])


def white_and_flicker(frequency, spectrum, white_at=100e6):
    """Splits a spectrum into W + F/f, W read near white_at and F from the lowest decade."""
    frequency, spectrum = np.asarray(frequency, dtype=float), np.asarray(spectrum, dtype=float)
    if frequency.size < 4 or frequency[0] > 10e3 or frequency[-1] < white_at:
        raise ValueError("the spectrum must run from 10 kHz or lower to the white frequency")
    white = float(np.interp(np.log(white_at), np.log(frequency), spectrum))
    low = frequency < 10 * frequency[0]
    flicker = float(np.mean((spectrum[low] - white) * frequency[low]))
    return white, max(flicker, 0.0)
