import numpy as np
import pytest

from logic import bench
from logic.package import read_package


def fake_bench(monkeypatch, failing, listed=None):
    """closed_loops over two sweep and three case loops, with the named loops failing twice each."""
    monkeypatch.setattr(bench, "read_package", lambda: {})
    monkeypatch.setattr(bench, "load_tables", lambda: {})
    monkeypatch.setattr(bench, "listed_causes", lambda tables: dict(listed or {}))
    monkeypatch.setattr(bench, "sweep_loops", lambda tables, rng: [{"name": f"sweep {k}", "check": "inner_edge"} for k in range(2)])
    monkeypatch.setattr(bench, "case_loops", lambda tables, rng, package: [{"name": f"case {k}", "check": "locks"} for k in range(3)])
    monkeypatch.setattr(bench, "run_batches", lambda folder, loops, cycles: {"lock": np.zeros((4, len(loops)))})
    monkeypatch.setattr(bench, "check_loop", lambda entry, index, trace, names, package:
                        (["one", "two"] if entry["name"] in failing else [], []))


@pytest.mark.parametrize("failing, expected", [
    ({"sweep 1"}, {"sweep": 2, "cases": 0}),
    ({"case 0", "case 2"}, {"sweep": 0, "cases": 4}),
    ({"sweep 0", "sweep 1", "case 1"}, {"sweep": 4, "cases": 2}),
])
def test_failures_counted_by_job(monkeypatch, tmp_path, capsys, failing, expected):
    fake_bench(monkeypatch, failing)
    assert bench.closed_loops(tmp_path) == expected
    out = capsys.readouterr().out
    assert f"failed checks: {sum(expected.values())}" in out
    assert out.count("unlisted miss: ") == len(failing)


def test_listed_misses_counted_and_printed_with_cause(monkeypatch, tmp_path, capsys):
    fake_bench(monkeypatch, {"case 0", "case 2"}, {"case 0": "cause zero", "case 1": "cause one"})
    assert bench.closed_loops(tmp_path) == {"sweep": 0, "cases": 4}
    lines = capsys.readouterr().out.split("\n")
    assert "cases checked: 5, failed checks: 4" in lines
    assert "listed miss: case 0 (2 failed checks): cause zero" in lines
    assert "unlisted miss: case 2 (2 failed checks): one; two" in lines
    assert "listed miss passed: case 1" in lines
    assert not any(line.startswith("listed miss: case 1") or " = " in line for line in lines)


def test_listed_miss_without_its_case_fails(monkeypatch, tmp_path):
    fake_bench(monkeypatch, set(), {"case 9": "gone"})
    with pytest.raises(bench.BenchError, match="case 9"):
        bench.closed_loops(tmp_path)


def test_cases_only_has_no_sweep_count(monkeypatch, tmp_path):
    fake_bench(monkeypatch, {"sweep 0"})
    assert bench.closed_loops(tmp_path, only_cases=True) == {"cases": 0}


def test_missing_band_table_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "CASES", tmp_path)
    with pytest.raises(bench.BenchError, match="missing"):
        bench.load_tables()


# checks on made-up traces of one loop

CYCLES = 2600
WRITE = bench.HOLD_CYCLE


def trace(lock=(), oor=(), loop_en=(), band=3, vctrl=0.6, frequency=500e6):
    """Flags set over the given (start, stop) spans, everything else steady."""
    values = {name: np.zeros((CYCLES, 1)) for name in ("lock", "oor", "loop_en")}
    for name, spans in (("lock", lock), ("oor", oor), ("loop_en", loop_en)):
        for start, stop in spans:
            values[name][start:stop] = 1
    values["preset_en"] = 1 - values["loop_en"]
    values["band"] = np.full((CYCLES, 1), band)
    values["vctrl"] = np.full((CYCLES, 1), vctrl)
    values["frequency"] = np.full((CYCLES, 1), frequency)
    return values


def entry(check, **extra):
    return dict({"name": "x", "check": check, "n": 10, "vdd": 1.2, "window": (0.36, 0.84), "band": 3}, **extra)


def failures(check, values, **extra):
    return bench.check_loop(entry(check, **extra), 0, values, ["x"], read_package())[0]


def override(values, expect, written=True):
    return failures("override", values, expect=expect, write_cycle=WRITE if written else None)


def test_oor_after_write_passes():
    values = trace(lock=[(600, WRITE + 2)], oor=[(WRITE + 300, CYCLES)], loop_en=[(500, WRITE + 2)])
    assert override(values, "oor") == []


@pytest.mark.parametrize("values, expected", [
    (trace(lock=[(600, WRITE + 2), (WRITE + 900, CYCLES)], oor=[(WRITE + 300, WRITE + 400)],
           loop_en=[(500, WRITE + 2)]), "lock reported 900 cycles after the write"),
    (trace(lock=[(600, WRITE + 2)], loop_en=[(500, WRITE + 2)]), "no oor"),
    (trace(lock=[(600, WRITE + 2)], oor=[(WRITE + 300, CYCLES)], loop_en=[(500, CYCLES)]), "loop closed"),
    (trace(oor=[(WRITE + 300, CYCLES)]), "not locked"),
])
def test_oor_after_write_fails(values, expected):
    assert any(expected in failure for failure in override(values, "oor"))


def test_oor_from_reset_with_a_lock_fails():
    values = trace(lock=[(700, 800)], oor=[(900, CYCLES)], loop_en=[(600, 800)])
    assert override(values, "oor", written=False) == ["lock reported 700 cycles after reset"]


def test_oor_from_reset_with_preset_off_fails():
    values = trace(oor=[(400, CYCLES)])
    values["preset_en"][500:] = 0
    assert failures("oor", values) == ["loop closed under oor"]
    assert override(values, "oor", written=False) == ["loop closed under oor"]


@pytest.mark.parametrize("band, ok", [(3, True), (4, False)])
def test_locks_on_the_overridden_band(band, ok):
    values = trace(lock=[(600, CYCLES)], loop_en=[(500, CYCLES)], band=band)
    assert (override(values, "lock", written=False) == []) == ok


@pytest.mark.parametrize("relock, oor, ok", [(True, False, True), (False, True, True), (False, False, False),
                                             (True, True, False)])
def test_edge_band_after_write_locks_or_sets_oor(relock, oor, ok):
    lock = [(600, WRITE + 2)] + ([(WRITE + 700, CYCLES)] if relock else [])
    values = trace(lock=lock, oor=[(WRITE + 300, CYCLES)] if oor else [],
                   loop_en=[(500, WRITE + 2)] + ([(WRITE + 400, CYCLES)] if relock and not oor else []))
    assert (override(values, "either") == []) == ok


def test_expected_lock_with_oor_fails():
    values = trace(lock=[(600, WRITE + 2)], oor=[(WRITE + 300, CYCLES)], loop_en=[(500, WRITE + 2)])
    assert "no lock within 1000 cycles" in override(values, "lock")


def test_locked_on_band_with_frequency_off_fails():
    values = trace(lock=[(600, CYCLES)], loop_en=[(500, CYCLES)], frequency=503e6)
    assert override(values, "lock", written=False) == ["ring +0.60% off its target at lock"]


# override outcomes from a band's range

def two_point_table(low, high):
    return {band: [(0.36, low * (1 + 0.1 * band)), (0.84, high * (1 + 0.1 * band))] for band in range(8)}


@pytest.mark.parametrize("band, n, expected", [
    (0, 12, "oor"), (0, 8, "either"), (0, 10, "lock"), (7, 8, "oor"), (7, 12, "oor"),
    (0, 11, "either"), (2, 9.6, "either"), (2, 12, "lock"),
])
def test_override_outcome_from_band_range(band, n, expected):
    # band 0 spans 400 to 550 MHz, band 2 480 to 660 MHz, band 7 680 to 935 MHz
    assert bench.override_outcome(two_point_table(400e6, 550e6), band, n) == expected


def test_override_outcome_sees_both_edges():
    table = two_point_table(400e6, 550e6)
    assert bench.override_outcome(table, 0, 7.9) == "oor"
    assert bench.override_outcome(table, 0, 11.2) == "oor"
    assert bench.override_outcome(table, 0, 8.2) == "lock"
    assert bench.override_outcome(table, 0, 10.8) == "lock"


# cases built from the committed band tables

def test_override_cases_follow_each_table():
    tables = bench.load_tables()
    loops = bench.case_loops(tables, np.random.default_rng(1), read_package())
    cases = {loop["name"]: loop for loop in loops}
    for band, n in bench.FAR_OVERRIDES:
        for key in bench.TABLES:
            for when in ("from reset", "written in lock"):
                case = cases[f"band {band} override at N{n} {when} on {key}"]
                assert case["expect"] == bench.override_outcome(tables[key], band, n)
                assert case["events"][-1][1] == ("write", 1, 8 | band)
    assert set(bench.listed_causes(tables)) <= set(cases)
    assert sum(loop["check"] == "override" and loop["expect"] == "lock" for loop in loops) >= 2


def test_band_0_at_n12_lies_beyond_band_0_in_every_table():
    for key, table in bench.load_tables().items():
        assert bench.override_outcome(table, 0, 12) == "oor", key


def test_no_reachable_band_fails():
    tables = {key: two_point_table(100e6, 200e6) for key in bench.TABLES}
    with pytest.raises(bench.BenchError, match="no band"):
        bench.case_loops(tables, np.random.default_rng(1), read_package())


def test_override_cause_gives_band_7_of_the_cold_table():
    tables = {key: {band: [(0.36, (300 + 60 * band) * 1e6), (0.84, (500 + 60 * band) * 1e6)] for band in range(8)}
              for key in bench.TABLES}
    assert "band 7 spans 720 to 920 MHz" in bench.listed_causes(tables)["band override above the target"]


def test_drift_and_range_causes_from_the_tables():
    cold = {band: [(0.36, 300e6 + 40e6 * band), (0.6, 400e6 + 40e6 * band), (0.84, 500e6 + 40e6 * band)]
            for band in range(8)}
    hot = {band: [(v, f * (1.3 + 0.1 * band / 7)) for v, f in points] for band, points in cold.items()}
    slow = {band: [(v, 0.5 * f) for v, f in points] for band, points in cold.items()}
    tables = {"tt_m40": cold, "tt_125": hot, "ss_m40": slow, "ss_125": cold}
    causes = bench.listed_causes(tables)
    assert "run 30 to 40 % faster at 125 C than at -40 C on the tt tables" in causes["search tt m40 C, run 125 C, N12"]
    assert "run 100 to 100 % faster" in causes["search ss 125 C, run m40 C, N8"]
    assert "reaches only 390 MHz at 0.7 VDD, so the ring cannot run at 550 MHz" in \
        causes["search ss m40 C, run 125 C, N11"]
