import numpy as np
import pytest

from logic import bench


def fake_bench(monkeypatch, failing):
    """closed_loops over two sweep and three case loops, with the named loops failing twice each."""
    monkeypatch.setattr(bench, "read_package", lambda: {})
    monkeypatch.setattr(bench, "load_tables", lambda: {})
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
    assert out.count("miss: ") == len(failing)


def test_cases_only_has_no_sweep_count(monkeypatch, tmp_path):
    fake_bench(monkeypatch, {"sweep 0"})
    assert bench.closed_loops(tmp_path, only_cases=True) == {"cases": 0}


def test_missing_band_table_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "CASES", tmp_path)
    with pytest.raises(bench.BenchError, match="missing"):
        bench.load_tables()
