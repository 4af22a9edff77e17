"""Self-checking bench of the control logic, loops closed around model/plant.py, and the Icarus reset test."""

import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from logic import sim
from logic.band_tables import CASES, read_table, table_name
from logic.package import read_package
from measure import cpu_time

ROOT = Path(__file__).resolve().parents[1]
F_REF = 50e6
VDD = {"tt": 1.2, "ss": 1.14}
TABLES = {"tt_m40": ("tt", -40), "tt_125": ("tt", 125), "ss_m40": ("ss", -40), "ss_125": ("ss", 125)}
SEED = 20261220

# sweep across every band edge
SWEEP_TABLES = ("tt_m40", "tt_125", "ss_m40", "ss_125")
SWEEP_STEP_HZ = 0.5e6
SWEEP_SPAN_HZ = 1e6
SCALE_RANGE = (0.7, 1.4)
SWEEP_CYCLES = 1100
BATCH = 50

# bounds, in reference cycles from reset release
LOCK_DEADLINE = 1000
CASE_CYCLES = 2600
HOLD_CYCLE = 1100
DROP_DEADLINE = 200
BLEND_CYCLE = 1100
BLEND_CYCLES = 1000
SETTLED_CYCLES = 50
FREQUENCY_AT_LOCK = 0.002

# band_ovr writes: override enable and band
OVERRIDE_ENABLE = 8
# overrides meant to lie beyond their band's range, as (band, N), run on every table
FAR_OVERRIDES = ((0, 12), (7, 8))
OVERRIDE_N = 10
# a band edge within this share of the target is left to the one-count guard, either outcome being right
EDGE_MARGIN = 0.01


def drift_cause(process):
    return (f"at VDD/2 the extracted ring's bands run {{{process}_drift}} faster at 125 C than at -40 C on the "
            f"{process} tables (ring_drift and drift rows), so the vctrl that holds the target at one end leaves the "
            "window at the other")


def range_cause(target):
    return f"band 7 of the ss -40 C table reaches only {{ss_top}} at 0.7 VDD, so the ring cannot run at {target} there"


# failing cases kept in the bench, each with its cause, whose figures listed_causes takes from the tables
LISTED_MISSES = {
    "band override above the target":
        "band 7 spans {band7} between the preset's taps on the tt -40 C table, so it holds 600 MHz, passes "
        "its edge check and locks, and the case no longer sets an unreachable target",
    **{f"search tt m40 C, run 125 C, N{n}": drift_cause("tt") for n in (8, 9, 10, 11, 12)},
    **{f"search tt 125 C, run m40 C, N{n}": drift_cause("tt") for n in (8, 10, 11, 12)},
    **{f"search ss m40 C, run 125 C, N{n}": drift_cause("ss") for n in (8, 9, 10)},
    **{f"search ss m40 C, run 125 C, N{n}": range_cause(f"{50 * n} MHz") for n in (11, 12)},
    **{f"search ss 125 C, run m40 C, N{n}": drift_cause("ss") for n in (8, 9, 10, 11, 12)},
    "band 0 override at N12 written in lock on ss_m40":
        range_cause("600 MHz") + ", and the loop is never locked when band_ovr is written",
}


class BenchError(RuntimeError):
    pass


def load_tables():
    tables = {}
    for key, (process, temp) in TABLES.items():
        path = CASES / table_name(process, temp)
        if not path.exists():
            raise BenchError(f"band table {path} is missing; run make band-tables")
        tables[key] = read_table(path)
    return tables


def window_volts(table):
    volts = [v for v, _ in table[0]]
    return min(volts), max(volts)


def edge_frequency(table, band, top):
    points = sorted(table[band])
    return points[-1][1] if top else points[0][1]


def band_range(table, band):
    """Frequencies at the preset's low and high taps, the ends of the band that the edge check sees."""
    return edge_frequency(table, band, False), edge_frequency(table, band, True)


def override_outcome(table, band, n):
    """What an override of band at N must give on this table: oor, lock, or either near an edge."""
    low, high = band_range(table, band)
    target = n * F_REF
    if target < low * (1 - EDGE_MARGIN) or target > high * (1 + EDGE_MARGIN):
        return "oor"
    if low * (1 + EDGE_MARGIN) < target < high * (1 - EDGE_MARGIN):
        return "lock"
    return "either"


def listed_causes(tables):
    low, high = band_range(tables["tt_m40"], 7)
    figures = {"band7": f"{low / 1e6:.0f} to {high / 1e6:.0f} MHz",
               "ss_top": f"{band_range(tables['ss_m40'], 7)[1] / 1e6:.0f} MHz"}
    for process in ("tt", "ss"):
        cold, hot = tables[f"{process}_m40"], tables[f"{process}_125"]
        middle = len(cold[0]) // 2
        rise = [hot[band][middle][1] / cold[band][middle][1] - 1 for band in range(8)]
        figures[f"{process}_drift"] = f"{100 * min(rise):.0f} to {100 * max(rise):.0f} %"
    return {name: cause.format(**figures) for name, cause in LISTED_MISSES.items()}


def scaled(table, factors):
    return {band: [(v, f * factors.get(band, 1.0)) for v, f in points] for band, points in table.items()}


# case construction

def sweep_loops(tables, rng):
    loops = []
    offsets = np.arange(-SWEEP_SPAN_HZ, SWEEP_SPAN_HZ + SWEEP_STEP_HZ / 2, SWEEP_STEP_HZ)
    for key in SWEEP_TABLES:
        table = tables[key]
        for n in range(8, 13):
            target = n * F_REF
            for band in range(8):
                for top in (False, True):
                    edge = edge_frequency(table, band, top)
                    for offset in offsets:
                        scale = target / (edge + offset)
                        if not SCALE_RANGE[0] <= scale <= SCALE_RANGE[1]:
                            continue
                        outer = (band == 0 and not top) or (band == 7 and top)
                        loops.append({
                            "name": f"sweep {key} N{n} band{band} {'top' if top else 'bottom'} {offset / 1e6:+.1f}MHz",
                            "tables": table, "scale": scale, "phase": rng.random(), "n": n, "vdd": VDD[key[:2]],
                            "window": window_volts(table), "check": "outer_edge" if outer else "inner_edge",
                            "events": [(4, ("write", 0, n))]})
    return loops


def case_loops(tables, rng, package):
    cold = tables["tt_m40"]
    vdd = VDD["tt"]
    window = window_volts(cold)
    ndiv, band_ovr = package["ADDR_NDIV"], package["ADDR_BAND_OVR"]
    common = {"tables": cold, "vdd": vdd, "window": window}
    loops = []

    def add(name, check, n=12, **extra):
        entry = dict(common, name=name, check=check, n=n, phase=rng.random())
        entry.update(extra)
        entry.setdefault("events", [(4, ("write", ndiv, n))])
        loops.append(entry)

    # reference loops for the comparisons below
    add("reference N12", "locks")
    add("reference N10", "locks", n=10)
    reference_phase = loops[0]["phase"]

    # outside every band, and a gap
    band0_bottom, band7_top = edge_frequency(cold, 0, False), edge_frequency(cold, 7, True)
    add("target below band 0", "oor", n=8, scale=400e6 / 0.9 / band0_bottom)
    add("target above band 7", "oor", n=12, scale=600e6 * 0.9 / band7_top)
    top3, bottom4 = edge_frequency(cold, 3, True), edge_frequency(cold, 4, False)
    lift = 1.1 * top3 / bottom4
    gapped = scaled(cold, {band: lift for band in range(4, 8)})
    middle = np.sqrt(top3 * bottom4 * lift)
    add("gap between bands 3 and 4", "oor", n=10, tables=gapped, scale=500e6 / middle)

    # register writes
    add("ndiv written in mid-search", "restarted", n=12, events=[(4, ("write", ndiv, 12)), (150, ("write", ndiv, 10))],
        final_n=10, write_cycle=150)
    add("illegal ndiv 13 and 7", "refused", n=12,
        events=[(4, ("write", ndiv, 12)), (100, ("write", ndiv, 13)), (300, ("write", ndiv, 7))],
        refused_cycles=(100, 300), reference="reference N12", phase=reference_phase)
    add("band override above the target", "never_locks", n=12,
        events=[(4, ("write", ndiv, 12)), (6, ("write", band_ovr, 8 | 7))])

    # ring pinned fast after lock
    for percent in (1, 3, 20):
        add(f"ring held {percent}% fast after lock", "drops", n=12,
            events=[(4, ("write", ndiv, 12)), (HOLD_CYCLE, ("hold", 1 + percent / 100))])

    # a 0.5 % frequency step in lock, the ring's side of a reference step
    for sign in (1, -1):
        add(f"ring stepped {'+' if sign > 0 else '-'}0.5% in lock", "keeps_lock", n=12,
            events=[(4, ("write", ndiv, 12)), (HOLD_CYCLE, ("step", 1 + sign * 0.005))])

    # slow bias, and release from the high preset
    add("bias starting at 1.0 us", "locks", n=10, bias_start_s=1.0e-6, reference="reference N10")
    mid2, mid3 = cold[2][len(cold[2]) // 2][1], cold[3][len(cold[3]) // 2][1]
    target = mid2 + 0.35 * (mid3 - mid2)
    add("release from the high preset", "high_release", n=12, scale=600e6 / target)

    # search at one temperature end, run at the other
    for process in ("tt", "ss"):
        for first, second in (("m40", "125"), ("125", "m40")):
            pair = (tables[f"{process}_{first}"], tables[f"{process}_{second}"])
            for n in range(8, 13):
                loops.append({"name": f"search {process} {first} C, run {second} C, N{n}", "check": "holds",
                              "tables": pair, "vdd": VDD[process], "window": window_volts(pair[0]), "n": n,
                              "phase": rng.random(), "events": [(4, ("write", ndiv, n)),
                                                                (BLEND_CYCLE, ("blend", BLEND_CYCLES))]})

    # overrides from reset and written in lock, checked against each band's range on its table
    def override(name, key, band, n, written):
        table = tables[key]
        write = (HOLD_CYCLE if written else 6, ("write", band_ovr, OVERRIDE_ENABLE | band))
        loops.append({"name": name, "check": "override", "expect": override_outcome(table, band, n), "band": band,
                      "tables": table, "vdd": VDD[key[:2]], "window": window_volts(table), "n": n,
                      "phase": rng.random(), "write_cycle": write[0] if written else None,
                      "events": [(4, ("write", ndiv, n)), write]})

    for key in TABLES:
        for band, n in FAR_OVERRIDES:
            override(f"band {band} override at N{n} from reset on {key}", key, band, n, False)
            override(f"band {band} override at N{n} written in lock on {key}", key, band, n, True)
    for band in range(8):
        override(f"band {band} override at N{OVERRIDE_N} written in lock", "tt_m40", band, OVERRIDE_N, True)
    reachable = [band for band in range(8) if override_outcome(cold, band, OVERRIDE_N) == "lock"]
    if not reachable:
        raise BenchError(f"no band of the tt_m40 table holds {OVERRIDE_N * F_REF / 1e6:.0f} MHz clear of its edges")
    override(f"band {reachable[0]} override at N{OVERRIDE_N} from reset", "tt_m40", reachable[0], OVERRIDE_N, False)
    return loops


# checks, each returning a list of failed checks

def first_cycle(flags):
    return int(np.argmax(flags)) if flags.any() else None


def settled_inside(trace, index, entry, upto=None):
    end = len(trace["vctrl"]) if upto is None else upto
    vctrl = trace["vctrl"][end - SETTLED_CYCLES:end, index]
    low, high = entry["window"]
    return bool(np.all((vctrl >= low) & (vctrl <= high))), float(vctrl.mean() / entry["vdd"])


def check_loop(entry, index, trace, names, package):
    lock = trace["lock"][:, index] > 0
    oor = trace["oor"][:, index] > 0
    locked_at = first_cycle(lock)
    failures = []
    notes = []
    if locked_at is not None:
        notes.append(f"lock at {locked_at * 1e6 / F_REF:.2f} us")
    check = entry["check"]

    def must_lock(start=0):
        """The cycle of the first lock from start on, which must come within the deadline with no oor after
        start and vctrl settled inside the window, or None."""
        relocked = first_cycle(lock[start:])
        if relocked is None or relocked > LOCK_DEADLINE:
            failures.append(f"no lock within {LOCK_DEADLINE} cycles")
            return None
        if oor[start:].any():
            failures.append("oor set")
        inside, share = settled_inside(trace, index, entry)
        notes.append(f"vctrl {share:.3f} VDD")
        if not inside:
            failures.append("settled vctrl outside the window")
        return start + relocked

    def loop_open_under_oor():
        if np.any(trace["loop_en"][oor, index]) or not np.all(trace["preset_en"][oor, index]):
            failures.append("loop closed under oor")

    def on_band(start):
        locked = must_lock(start)
        if locked is None:
            return
        if not np.all(trace["band"][locked:, index] == entry["band"]):
            failures.append(f"locked on band {trace['band'][-1, index]} and not on the overridden band")
        if start:
            notes.append(f"lock {(locked - start) * 1e6 / F_REF:.2f} us after the write")
        frequency_right(locked)

    def frequency_right(cycle):
        n = entry.get("final_n", entry["n"])
        error = trace["frequency"][cycle, index] / (n * F_REF) - 1
        if abs(error) > FREQUENCY_AT_LOCK:
            failures.append(f"ring {100 * error:+.2f}% off its target at lock")

    if check == "inner_edge":
        must_lock()
    elif check == "outer_edge":
        # near the outermost edges either outcome is right, but one of them must come
        if locked_at is not None and locked_at <= LOCK_DEADLINE:
            must_lock()
        elif not oor[:LOCK_DEADLINE].any():
            failures.append("neither lock nor oor")
        elif lock.any():
            failures.append("lock with oor")
    elif check == "locks":
        if must_lock() is not None:
            frequency_right(locked_at)
        reference = entry.get("reference")
        if reference:
            other = names.index(reference)
            if trace["band"][-1, index] != trace["band"][-1, other]:
                failures.append(f"band {trace['band'][-1, index]} against {trace['band'][-1, other]} of {reference}")
    elif check == "oor":
        if not oor[:LOCK_DEADLINE].any():
            failures.append(f"no oor within {LOCK_DEADLINE} cycles")
        if lock.any():
            failures.append("lock reported")
        loop_open_under_oor()
    elif check == "override":
        write = entry["write_cycle"]
        start = 0
        if write is not None:
            if not lock[write]:
                failures.append("not locked when band_ovr was written")
            # the write reaches the logic two falling edges after the bench sets it
            start = write + 3
        expect = entry["expect"]
        if expect == "either":
            expect = "oor" if oor[start:].any() else "lock"
        notes.append(f"expected {entry['expect']}")
        if expect == "lock":
            on_band(start)
        else:
            if not oor[start:start + LOCK_DEADLINE].any():
                failures.append(f"no oor within {LOCK_DEADLINE} cycles")
            if lock[start:].any():
                failures.append(f"lock reported {first_cycle(lock[start:]) + start - (write or 0)} cycles after "
                                + ("the write" if write is not None else "reset"))
            loop_open_under_oor()
    elif check == "never_locks":
        if lock.any():
            failures.append("lock reported")
    elif check == "restarted":
        write = entry["write_cycle"]
        # the write reaches the logic two falling edges after the bench sets it
        state = trace["reg_rdata"][write + 3, index] >> 8
        if state != package["STATE_TRIAL_SETTLE"] or trace["band"][write + 3, index] != package["SEARCH_FIRST_BAND"]:
            failures.append("search not restarted by the write")
        if trace["ndiv"][-1, index] != entry["final_n"]:
            failures.append("ndiv not taken")
        if locked_at is None or locked_at > write + LOCK_DEADLINE:
            failures.append("no lock after the restart")
        elif lock[:write + 3].any():
            failures.append("lock before the write")
        else:
            frequency_right(locked_at)
    elif check == "refused":
        for cycle in entry["refused_cycles"]:
            if not trace["cfg_err"][cycle + 3, index]:
                failures.append(f"cfg_err not set by the write at cycle {cycle}")
        if np.any(trace["ndiv"][10:, index] != entry["n"]):
            failures.append("ndiv changed")
        other = names.index(entry["reference"])
        if locked_at is None or locked_at != first_cycle(trace["lock"][:, other] > 0):
            failures.append("lock time differs from the loop without the writes (search restarted)")
    elif check == "drops":
        if locked_at is None or not lock[HOLD_CYCLE]:
            failures.append("not locked when the ring was held")
        else:
            after = lock[HOLD_CYCLE:]
            dropped = first_cycle(~after)
            if dropped is None or dropped > DROP_DEADLINE:
                failures.append(f"lock held {DROP_DEADLINE} cycles after the ring was pinned")
            elif after[dropped:].any():
                failures.append("lock came back with the ring pinned")
            else:
                notes.append(f"dropped after {dropped} cycles")
    elif check == "keeps_lock":
        if locked_at is None or not lock[HOLD_CYCLE]:
            failures.append("not locked before the step")
        elif not lock[HOLD_CYCLE:].all():
            failures.append(f"lock dropped {first_cycle(~lock[HOLD_CYCLE:])} cycles after the step")
        else:
            error = trace["frequency"][-1, index] / (entry["n"] * F_REF) - 1
            notes.append(f"ring {100 * error:+.3f}% at the end")
    elif check == "high_release":
        release = first_cycle(trace["loop_en"][:, index] > 0)
        if release is None or trace["preset_sel"][release - 1, index] != package["PRESET_HIGH"]:
            failures.append("not released from the high preset")
        if must_lock() is not None:
            frequency_right(locked_at)
    elif check == "holds":
        if locked_at is None or locked_at > LOCK_DEADLINE:
            failures.append(f"no lock within {LOCK_DEADLINE} cycles")
        else:
            if not lock[locked_at:].all():
                failures.append(f"lock dropped at {first_cycle(~lock[locked_at:]) + locked_at} cycles")
            low, high = entry["window"]
            vctrl = trace["vctrl"][locked_at:, index]
            notes.append(f"vctrl {vctrl.min() / entry['vdd']:.3f} to {vctrl.max() / entry['vdd']:.3f} VDD")
            if np.any((vctrl < low) | (vctrl > high)):
                failures.append("vctrl left the window")
    else:
        raise BenchError(f"unknown check {check}")
    return failures, notes


def run_batches(folder, loops, cycles):
    """Traces of every loop, run BATCH loops at a time in one build; the last batch is padded."""
    sim.build(folder, BATCH)
    traces = []
    for first in range(0, len(loops), BATCH):
        batch = loops[first:first + BATCH]
        padded = batch + [batch[0]] * (BATCH - len(batch))
        job = {"cycles": cycles, "params": {},
               "loops": [{key: entry[key] for key in ("tables", "scale", "phase", "events", "bias_start_s", "vdd")
                          if key in entry} for entry in padded]}
        trace = sim.run(folder, job)["trace"]
        traces.append({name: values[:, :len(batch)] for name, values in trace.items()})
    return {name: np.concatenate([trace[name] for trace in traces], axis=1) for name in traces[0]}


def closed_loops(folder, only_cases=False):
    package = read_package()
    tables = load_tables()
    rng = np.random.default_rng(SEED)
    jobs = []
    if not only_cases:
        jobs.append(("sweep", sweep_loops(tables, rng), SWEEP_CYCLES))
    jobs.append(("cases", case_loops(tables, rng, package), CASE_CYCLES))

    causes = listed_causes(tables)
    names = {entry["name"] for _, loops, _ in jobs for entry in loops}
    lost = [name for name in causes if name not in names]
    if lost:
        raise BenchError(f"listed misses without a case: {', '.join(lost)}")

    failed = {}
    checked = 0
    misses = {}
    lock_times = {}
    for name, loops, cycles in jobs:
        failed[name] = 0
        if not loops:
            continue
        start = time.monotonic()
        trace = run_batches(Path(folder) / "array", loops, cycles)
        print(f"job {name}: {len(loops)} loops, {cycles} cycles, {time.monotonic() - start:.0f} s", file=sys.stderr)
        names = [entry["name"] for entry in loops]
        for index, entry in enumerate(loops):
            failures, notes = check_loop(entry, index, trace, names, package)
            checked += 1
            failed[name] += len(failures)
            verdict = "pass" if not failures else "FAIL " + "; ".join(failures)
            print(f"case {entry['name']}: {verdict} ({', '.join(notes) or 'no lock'})")
            if failures:
                misses[entry["name"]] = failures
            locked = trace["lock"][:, index] > 0
            if entry["check"] in ("inner_edge", "outer_edge", "locks") and locked.any():
                key = entry["name"].split()[1] if entry["name"].startswith("sweep") else "tt_m40"
                lock_times.setdefault(key, []).append(first_cycle(locked) / F_REF * 1e6)
    for key, values in sorted(lock_times.items()):
        print(f"lock time on {key}: {min(values):.2f} to {max(values):.2f} us over {len(values)} locked loops")
    print(f"cases checked: {checked}, failed checks: {sum(failed.values())}")

    # every failed check counts above; the listed ones are known and carry their cause
    for name, failures in misses.items():
        checks = f"{len(failures)} failed check{'s' if len(failures) > 1 else ''}"
        if name in causes:
            print(f"listed miss: {name} ({checks}): {causes[name]}")
        else:
            print(f"unlisted miss: {name} ({checks}): {'; '.join(failures)}")
    for name in causes:
        if name not in misses:
            print(f"listed miss passed: {name}")
    return failed


def reset_test(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str(path) for path in sim.RTL] + [str(ROOT / "tb/reset_test.sv")]
    image = folder / "reset_test.vvp"
    try:
        subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources], check=True, capture_output=True, text=True)
        result = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise BenchError(f"Icarus is not installed: {error}") from None
    except subprocess.CalledProcessError as error:
        raise BenchError(f"the Icarus reset test failed: {error.stderr or error.stdout}") from None
    found = re.search(r"(?m)^unknown_outputs (\d+)$", result.stdout)
    if not found:
        raise BenchError(f"the reset test printed no count:\n{result.stdout}")
    print(result.stdout.strip().split("\n")[0])
    return int(found[1])


def lint_and_synthesis(folder):
    """Verilator lint with every warning, and Yosys synthesis through read_slang; failed checks counted."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str(path) for path in sim.RTL]
    runs = {
        "verilator lint": ["verilator", "--lint-only", "-Wall", "--top-module", "txpll_ctrl", *sources],
        "yosys synthesis": ["yosys", "-q", "-l", str(folder / "yosys.log"), "-p",
                            f"read_slang {' '.join(sources)} --top txpll_ctrl; synth -top txpll_ctrl; "
                            "check -assert; tee -o " + str(folder / "stat.txt") + " stat"],
    }
    failed = 0
    for name, command in runs.items():
        try:
            result = subprocess.run(command, capture_output=True, text=True)
            ok = result.returncode == 0
            detail = (result.stdout + result.stderr).strip().split("\n")[-1] if not ok else ""
        except FileNotFoundError as error:
            ok, detail = False, str(error)
        if ok and name == "yosys synthesis":
            cells = re.search(r"(\d+)\s+cells", (folder / "stat.txt").read_text())
            detail = f"{cells[1]} cells" if cells else ""
            ok = cells is not None
        failed += not ok
        print(f"case {name}: {'pass' if ok else 'FAIL'} ({detail})")
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=ROOT / "build/logic/bench")
    parser.add_argument("--cases-only", action="store_true", help="skip the band-edge sweep")
    args = parser.parse_args(argv)
    unknown = reset_test(args.folder / "reset")
    print(f"unknown_outputs = {unknown}")
    failures = lint_and_synthesis(args.folder / "rtl")
    by_job = closed_loops(args.folder, only_cases=args.cases_only)
    # the band-edge sweep alone, so that a broken search shows while other cases are listed misses
    if "sweep" in by_job:
        print(f"sweep_failures = {by_job['sweep']}")
    print(f"failures = {failures + sum(by_job.values())}")


if __name__ == "__main__":
    try:
        main()
    finally:
        print(cpu_time.used(), flush=True)
