import re
import threading
from concurrent.futures import Future, ThreadPoolExecutor

import numpy as np
import pytest

from model import loop
from txpll import loop_bench

MEASURED = {"icp_up": 15.0e-6, "icp_dn": 15.2e-6, "filter_r": 22e3, "filter_c1": 24e-12, "filter_c2": 0.5e-12,
            "bias_pole": 78e6, "vn_lock": 0.479}
LOCK = {"vctrl": 0.565, "vn": 0.479, "kvco": 665e6, "kvco_vn": 2.7e9}
PARAMETERS = loop_bench.model_parameters(MEASURED, LOCK)
T_REF = loop_bench.T_REF


def release_record(scale=1.0, static=12e-12, relative=-0.036, step=2e-9, claimed=None):
    when = 40e-9 + np.arange(150) * T_REF
    times = when - when[0]
    model = loop.phase_step_error(PARAMETERS, times, step) + loop.frequency_step_error(PARAMETERS, times, relative)
    f_release = loop_bench.N * loop_bench.F_REF / (1 + (relative if claimed is None else claimed))
    errors = scale * model + static
    errors[0] = step + static
    return {"when": when, "errors": errors, "static": static, "f_release": f_release}


def step_record(scale=1.0, static=-8e-12):
    when = 30e-9 + np.arange(-10, 80) * T_REF
    t_step = 30e-9
    after = when > t_step
    errors = np.full(when.size, static)
    errors[after] += scale * loop.frequency_step_error(PARAMETERS, when[after] - t_step, loop_bench.FREQUENCY_STEP)
    return {"when": when, "errors": errors, "t_step": t_step, "static": static}


def test_model_parameters_take_mean_pump_current():
    assert PARAMETERS.icp == pytest.approx(15.1e-6, rel=1e-12)
    assert PARAMETERS.kvco == 665e6
    assert (PARAMETERS.r, PARAMETERS.c1, PARAMETERS.c2, PARAMETERS.bias_pole) == (22e3, 24e-12, 0.5e-12, 78e6)


def phase_record(scale=1.0, static=15e-12, step=loop_bench.PHASE_ERROR):
    when = 30e-9 + np.arange(-10, 60) * T_REF
    t_step = 30e-9
    after = when > t_step - T_REF / 2
    errors = np.full(when.size, static)
    errors[after] += scale * loop.phase_step_error(PARAMETERS, when[after] - when[after][0], step)
    return {"when": when, "errors": errors, "t_step": t_step, "static": static}


def test_release_agreement_of_the_model_itself():
    agreement, _ = loop_bench.release_agreement(PARAMETERS, release_record())
    assert agreement == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("record", [release_record(scale=2.0), release_record(scale=-1.0), release_record(relative=0.036, claimed=-0.036)])
def test_release_agreement_catches_gain_and_sign(record):
    agreement, _ = loop_bench.release_agreement(PARAMETERS, record)
    assert agreement > 40


def test_release_agreement_rejects_empty_record():
    record = release_record()
    record["when"], record["errors"] = record["when"][:0], record["errors"][:0]
    with pytest.raises((ValueError, IndexError)):
        loop_bench.release_agreement(PARAMETERS, record)


def test_phase_step_agreement_of_the_model_itself():
    agreement, model = loop_bench.phase_step_agreement(PARAMETERS, phase_record())
    assert agreement == pytest.approx(0.0, abs=1e-9)
    assert model[0] == pytest.approx(loop_bench.PHASE_ERROR, rel=1e-9)


# the model's largest response is the step itself, at its first edge
@pytest.mark.parametrize("scale, expected", [(2.0, 100.0), (0.5, 50.0), (-1.0, 200.0)])
def test_phase_step_agreement_is_share_of_the_step(scale, expected):
    agreement, _ = loop_bench.phase_step_agreement(PARAMETERS, phase_record(scale=scale))
    assert agreement == pytest.approx(expected, rel=1e-6)


def test_phase_step_agreement_catches_a_step_of_the_other_sign():
    agreement, _ = loop_bench.phase_step_agreement(PARAMETERS, phase_record(step=-loop_bench.PHASE_ERROR))
    assert agreement == pytest.approx(200.0, rel=1e-6)


def test_phase_step_agreement_takes_the_static_error_off():
    agreement, _ = loop_bench.phase_step_agreement(PARAMETERS, phase_record(static=-300e-12))
    assert agreement == pytest.approx(0.0, abs=1e-9)
    record = phase_record()
    record["static"] = 115e-12
    agreement, _ = loop_bench.phase_step_agreement(PARAMETERS, record)
    assert agreement == pytest.approx(5.0, rel=1e-6)


@pytest.mark.parametrize("t_step", [30e-9 + 6e-9, 30e-9 + 60 * T_REF])
def test_phase_step_agreement_needs_the_edge_at_the_step(t_step):
    record = phase_record()
    record["t_step"] = t_step
    with pytest.raises(ValueError):
        loop_bench.phase_step_agreement(PARAMETERS, record)


def test_phase_step_agreement_rejects_empty_record():
    record = phase_record()
    record["when"], record["errors"] = record["when"][:0], record["errors"][:0]
    with pytest.raises(ValueError):
        loop_bench.phase_step_agreement(PARAMETERS, record)


def test_phase_step_edges_move_the_step_edge_and_every_later_one():
    start = 10e-9
    t_step = start + 3 * T_REF
    edges, first = loop_bench.phase_step_edges(start, t_step, start + 6.5 * T_REF, 2e-9)
    assert len(edges) == 7
    assert np.diff(edges) == pytest.approx([T_REF, T_REF, T_REF - 2e-9, T_REF, T_REF, T_REF], rel=1e-9)
    assert edges[0] == start
    assert first == pytest.approx(t_step - 2e-9, rel=1e-12)
    assert edges[3] == pytest.approx(first, rel=1e-12)


def test_run_lengths_cover_the_phase_step_response():
    oscillator = loop_bench.Oscillator(table([0.40, 0.45, 0.50, 0.55, 0.60]), 1.2)
    _, _, cycles = loop_bench.run_lengths(PARAMETERS, oscillator, 1.2)
    assert loop_bench.STEP_CYCLES[0] <= cycles <= loop_bench.STEP_CYCLES[1]
    response = loop.phase_step_error(PARAMETERS, np.arange(cycles, loop_bench.STEP_CYCLES[1] + 40) * T_REF, loop_bench.PHASE_ERROR)
    assert np.max(np.abs(response)) < 0.05 * loop_bench.PHASE_ERROR


def test_frequency_step_agreement_of_the_model_itself():
    agreement, model = loop_bench.frequency_step_agreement(PARAMETERS, step_record())
    assert agreement == pytest.approx(0.0, abs=1e-9)
    assert np.max(model) > 0


@pytest.mark.parametrize("scale, expected", [(2.0, 100.0), (0.5, 50.0), (-1.0, 200.0)])
def test_frequency_step_agreement_is_share_of_model_peak(scale, expected):
    agreement, _ = loop_bench.frequency_step_agreement(PARAMETERS, step_record(scale=scale))
    assert agreement == pytest.approx(expected, rel=1e-6)


def test_frequency_step_agreement_needs_cycles_after_the_step():
    record = step_record()
    record["t_step"] = record["when"][-1] + T_REF
    with pytest.raises(ValueError):
        loop_bench.frequency_step_agreement(PARAMETERS, record)


def table(vn):
    return [{"vn": v, "frequency": f, "vctrl": c, "rise_time": 80e-12, "fall_time": 70e-12,
             "buffer_delay": 86e-12, "divider_delay": 320e-12}
            for v, f, c in zip(vn, [436e6, 543e6, 622e6, 683e6, 721e6], [0.36, 0.48, 0.6, 0.72, 0.84])]


def test_oscillator_lock_point_and_divider_delay():
    oscillator = loop_bench.Oscillator(table([0.421, 0.457, 0.487, 0.513, 0.532]), 1.2)
    assert oscillator.lock["vn"] == pytest.approx(0.457 + 0.030 * 57 / 79, rel=1e-9)
    assert oscillator.divider_delay == pytest.approx(280e-12, rel=1e-9)
    assert oscillator.frequency_at(oscillator.lock["vn"]) == pytest.approx(600e6, rel=1e-9)


def test_oscillator_calibration_moves_lock_point_against_vn():
    oscillator = loop_bench.Oscillator(table([0.421, 0.457, 0.487, 0.513, 0.532]), 1.2)
    before = oscillator.lock["vctrl"]
    oscillator.calibrate(oscillator.lock["vn"] + 0.4e-3)
    # a bias that gives 0.4 mV more vn than the table reaches the lock vn at a lower vctrl
    assert oscillator.lock["vctrl"] < before
    assert oscillator.vn_at(oscillator.lock["vctrl"]) == pytest.approx(oscillator.lock["vn"], abs=1e-7)
    assert oscillator.vn_at(0.48) == pytest.approx(0.457, abs=1e-12)


def test_oscillator_rejects_table_that_turns_over():
    with pytest.raises(loop_bench.RunFailed):
        loop_bench.Oscillator(table([0.421, 0.457, 0.487, 0.480, 0.532]), 1.2)


def settled_record(static, offset=-0.003, lead=-100e-12, noise=0.0):
    # a loop released off its lock point: fb starts lead early on an oscillator that runs slow
    times = np.arange(11) * T_REF
    errors = (static + loop.phase_step_error(PARAMETERS, times, lead)
              + loop.oscillator_offset_error(PARAMETERS, times, offset))
    charges = PARAMETERS.icp * (errors - static) + noise * np.cos(np.arange(11) * 2.1) * 1e-15
    return errors, charges


@pytest.mark.parametrize("static", [20e-12, 40e-12, -35e-12, -80e-12, 0.0])
def test_static_error_is_zero_of_the_charge(static):
    errors, charges = settled_record(static)
    found, gain, residual = loop_bench.static_error(errors, charges)
    assert found == pytest.approx(static, abs=0.01e-12)
    assert gain == pytest.approx(PARAMETERS.icp, rel=1e-9)
    assert residual < 0.01e-12
    # the record still wanders, so its last cycles alone give another answer
    assert abs(np.mean(errors[-4:]) - static) > 50e-12


def test_static_error_follows_pump_gain():
    errors, charges = settled_record(30e-12)
    found, gain, _ = loop_bench.static_error(errors, 2 * charges)
    assert found == pytest.approx(30e-12, abs=0.01e-12)
    assert gain == pytest.approx(2 * PARAMETERS.icp, rel=1e-9)


def test_static_error_with_charge_scatter():
    errors, charges = settled_record(-12e-12, noise=0.05)
    found, _, residual = loop_bench.static_error(errors, charges)
    assert found == pytest.approx(-12e-12, abs=1e-12)
    # 0.05 fC at about 15 uA
    assert 2e-12 < residual < 4e-12


def test_static_error_does_not_depend_on_cycle_order():
    errors, charges = settled_record(25e-12)
    reverse, _, _ = loop_bench.static_error(errors[::-1], charges[::-1])
    assert reverse == pytest.approx(25e-12, abs=0.01e-12)


def test_static_error_takes_a_span_just_over_its_least():
    errors = 20e-12 + np.linspace(-5.5e-12, 5.5e-12, 8)
    found, _, _ = loop_bench.static_error(errors, PARAMETERS.icp * (errors - 20e-12))
    assert found == pytest.approx(20e-12, abs=0.01e-12)


@pytest.mark.parametrize("change", ["short", "nan", "length", "flat", "narrow", "sign", "empty", "swapped", "scatter",
                                    "text", "none", "table"])
def test_static_error_rejects_garbled_records(change):
    errors, charges = settled_record(20e-12)
    if change == "short":
        errors, charges = errors[:5], charges[:5]
    elif change == "nan":
        charges[3] = np.nan
    elif change == "length":
        charges = charges[:-1]
    elif change == "flat":
        errors = np.full(errors.size, 20e-12) + np.arange(errors.size) * 0.5e-12
    elif change == "narrow":
        errors = 20e-12 + np.linspace(-4.5e-12, 4.5e-12, errors.size)
        charges = PARAMETERS.icp * (errors - 20e-12)
    elif change == "sign":
        charges = -charges
    elif change == "empty":
        errors, charges = errors[:0], charges[:0]
    elif change == "swapped":
        errors, charges = charges, errors
    elif change == "scatter":
        # 0.5 fC of scatter is about 33 ps of error at the pump current
        charges = charges + 0.5e-15 * np.cos(np.arange(charges.size) * 2.1)
    elif change == "text":
        charges = ["0.1fC"] * errors.size
    elif change == "none":
        charges = [None] * errors.size
    else:
        errors, charges = np.column_stack([errors, errors]), np.column_stack([charges, charges])
    with pytest.raises(ValueError):
        loop_bench.static_error(errors, charges)


@pytest.mark.parametrize("target, expected", [(600e6, 2), (640e6, 3), (400e6, 0), (1100e6, 7), (900e6, 5)])
def test_band_search_takes_the_nearer_bracketing_band(monkeypatch, target, expected):
    frequencies = [420e6, 510e6, 570e6, 660e6, 760e6, 850e6, 950e6, 1050e6]
    monkeypatch.setattr(loop_bench, "ring_point", lambda folder, vdd, band, fraction: {"frequency": frequencies[band]})
    with ThreadPoolExecutor(max_workers=4) as pool:
        first = {trial: pool.submit(loop_bench.ring_point, None, 1.2, trial, 0.5) for trial in loop_bench.FIRST_TRIALS}
        band, seen = loop_bench.search_band(None, 1.2, target, pool, first)
    assert band == expected
    assert set(first) <= set(seen)


@pytest.mark.parametrize("message, retried", [("Warning: source stepping failed", True),
                                              ("Error: timestep too small", False), (None, False)])
def test_ring_point_falls_back_to_gmin_stepping_only_when_source_stepping_fails(monkeypatch, tmp_path, message, retried):
    calls = []

    def ring_run(folder, vdd, band, fraction, name, stepping):
        calls.append(stepping)
        if len(calls) == 1:
            if message is not None:
                (folder / name).mkdir(parents=True)
                (folder / name / f"{name}.log").write_text(f"Note: Starting source stepping\n{message}\n")
            raise loop_bench.RunFailed("op failed")

    monkeypatch.setattr(loop_bench, "ring_run", ring_run)
    monkeypatch.setattr(loop_bench, "ring_figures", lambda folder, vdd, band, fraction, name: {"name": name})
    if retried:
        assert loop_bench.ring_point(tmp_path, 1.2, 3, 0.6) == {"name": "ring_b3_60"}
        assert calls == [loop_bench.SOURCE_STEPPING, ""]
    else:
        with pytest.raises(loop_bench.RunFailed):
            loop_bench.ring_point(tmp_path, 1.2, 3, 0.6)
        assert calls == [loop_bench.SOURCE_STEPPING]


def test_ring_point_tries_source_stepping_first(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(loop_bench, "ring_run", lambda folder, vdd, band, fraction, name, stepping: calls.append(stepping))
    monkeypatch.setattr(loop_bench, "ring_figures", lambda folder, vdd, band, fraction, name: {"name": name})
    assert loop_bench.ring_point(tmp_path, 1.2, 2, 0.25) == {"name": "ring_b2_25"}
    assert calls == [".option gminsteps=0"]


FRACTIONS = (0.25, 0.3, 0.4, 0.5, 0.6, 0.7, 0.75)
FREQUENCIES = (430e6, 460e6, 520e6, 590e6, 650e6, 720e6, 755e6)


def ring_points(fractions=FRACTIONS):
    return {fraction: {"fraction": fraction, "frequency": frequency}
            for fraction, frequency in zip(FRACTIONS, FREQUENCIES) if fraction in fractions}


@pytest.mark.parametrize("target, expected", [(600e6, (0.4, 0.5, 0.6, 0.7)), (560e6, (0.3, 0.4, 0.5, 0.6)),
                                              (700e6, (0.4, 0.5, 0.6, 0.7, 0.75)), (500e6, (0.25, 0.3, 0.4, 0.5, 0.6))])
def test_release_points_hold_the_path_and_one_point_beyond(target, expected):
    needed = loop_bench.release_points(ring_points(), target)
    assert tuple(point["fraction"] for point in needed) == expected


@pytest.mark.parametrize("target, missing", [(600e6, 0.4), (600e6, 0.7), (600e6, 0.6), (560e6, 0.3)])
def test_release_points_wait_for_a_missing_point(target, missing):
    assert loop_bench.release_points(ring_points([f for f in FRACTIONS if f != missing]), target) is None


@pytest.mark.parametrize("target", [740e6, 440e6, 400e6, 800e6])
def test_release_points_need_the_whole_table_at_its_ends(target):
    assert loop_bench.release_points(ring_points(), target) is None


class RecordingPool:
    def __init__(self, points=None):
        self.order = []
        self.points = points

    def submit(self, job, folder, vdd, band, fraction):
        self.order.append(fraction)
        future = Future()
        if self.points and fraction in self.points:
            future.set_result(self.points[fraction])
        return future


def search_point(frequency):
    found = Future()
    found.set_result({"fraction": 0.5, "frequency": frequency})
    return {3: found}


def test_first_table_returns_early_and_submits_as_points_finish():
    points = ring_points()
    pool = RecordingPool({fraction: points[fraction] for fraction in (0.4, 0.6)})
    runs, submit_next = loop_bench.tuning_table(None, 1.2, 3, search_point(590e6), pool, 600e6)
    assert pool.order == [0.6, 0.4, 0.7]
    late = threading.Timer(0.2, lambda: runs[0.7].set_result(points[0.7]))
    late.start()
    assert [point["fraction"] for point in loop_bench.first_table(runs, submit_next, 600e6)] == [0.4, 0.5, 0.6, 0.7]
    # the finished 0.6 and 0.4 each called in one more point
    assert pool.order == [0.6, 0.4, 0.7, 0.3, 0.75]


def test_first_table_waits_for_the_whole_table_at_its_end():
    points = ring_points()
    pool = RecordingPool(points)
    runs, submit_next = loop_bench.tuning_table(None, 1.2, 3, search_point(590e6), pool, 740e6)
    assert [point["fraction"] for point in loop_bench.first_table(runs, submit_next, 740e6)] == list(FRACTIONS)
    assert sorted(pool.order) == sorted(f for f in FRACTIONS if f != 0.5)


@pytest.mark.parametrize("frequency, order", [(590e6, [0.6, 0.4, 0.7, 0.3, 0.75, 0.25]),
                                              (612e6, [0.4, 0.6, 0.3, 0.7, 0.25, 0.75])])
def test_tuning_table_runs_the_lock_side_first(frequency, order):
    pool = RecordingPool()
    runs, submit_next = loop_bench.tuning_table(None, 1.2, 3, search_point(frequency), pool, 600e6)
    assert pool.order == order[:3]
    while submit_next():
        pass
    assert pool.order == order
    assert set(runs) == set(FRACTIONS)


def test_gate_load_holds_five_stages_and_the_ring_decoupling(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ring vn vp vdd vss\nX7 vp vdd cap_cmim l=30u w=30u\nX8 vn vss cap_cmim l=30u w=30u\n.ends ring\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    load = loop_bench.gate_load(3, 1.2).split("\n")
    lines = [line for line in load if line.endswith(("ring_stage m=3", "ring_stage m=2"))]
    assert [line.split()[1] for line in lines] == ["vss", "vdd"]
    assert "xring_X7 vp vdd cap_cmim l=30u w=30u" in load and "xring_X8 vn vss cap_cmim l=30u w=30u" in load
    assert "xload clk_out vdd vss clock_pin m=8" in loop_bench.SERIALIZER_LOAD


def test_release_announces_its_start_only_once_it_holds_a_slot(monkeypatch, tmp_path):
    started = threading.Event()
    seen = []

    def popen(*args, **kwargs):
        seen.append((started.is_set(), loop_bench.SLOTS.acquire(blocking=False)))
        raise OSError("no ngspice here")

    monkeypatch.setattr(loop_bench, "SLOTS", threading.BoundedSemaphore(1))
    monkeypatch.setattr(loop_bench.subprocess, "Popen", popen)
    with pytest.raises(OSError):
        loop_bench.run_ngspice_until("* deck\n", tmp_path, "release", 1, "tran 1n 10n", ["v(fb)"], [5e-9],
                                     lambda stop: True, started)
    assert seen == [(True, False)]
    assert loop_bench.SLOTS.acquire(blocking=False)


def test_release_in_table_hands_its_start_to_the_first_run(monkeypatch):
    calls = []

    def release_run(folder, vdd, band, oscillator, d_ref, started=None):
        calls.append(started)
        return {"vn_range": (0.31, 0.33)}

    monkeypatch.setattr(loop_bench, "release_run", release_run)
    partial = type("Partial", (), {"vn": np.array([0.30, 0.32, 0.34])})()
    started = threading.Event()
    loop_bench.release_in_table(None, 1.2, 3, partial, Future(), 400e-12, started)
    assert calls == [started]


def test_transistor_runs_start_the_ring_with_a_pull_not_an_ic():
    body = loop_bench.transistor_body(7, "vref ref 0 0\n", 1.0, 0.51, 0.52, 1.14).split("\n")
    kicks = [line for line in body if line.startswith("ikick xdut.xring.node0 0 pwl(0 0 ")]
    assert len(kicks) == 1
    ics = [line for line in body if line.startswith(".ic")]
    assert ics == [".ic v(xdut.vctrl)=0.51000 v(xdut.xloop.vc1)=0.52000"]


# power by block

def logical_lines(lines):
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [line.split() for line in joined if line.strip()]


def test_transistor_run_feeds_every_block_from_its_own_source():
    body = loop_bench.transistor_body(7, "vref ref 0 0\n", 1.0, 0.51, 0.52, 1.14).split("\n")
    on_vdd = sorted(words[0] for words in logical_lines(body) if words[0][0] in "vxci" and "vdd" in words[1:])
    assert on_vdd == sorted(["vsupply", *(f"vpower_{name}" for name in loop_bench.POWER_BLOCKS)])
    for name in loop_bench.POWER_BLOCKS:
        if name != "mmd":
            assert f"vpower_{name} vdd_{name} vdd 0" in body
    assert {f"i(vpower_{name})" for name in loop_bench.POWER_BLOCKS} <= set(loop_bench.TRANSISTOR_VECTORS)


def test_divider_is_unpowered_in_the_operating_point_and_powered_soon_after():
    body = loop_bench.transistor_body(7, "vref ref 0 0\n", 1.0, 0.51, 0.52, 1.14).split("\n")
    lines = [line for line in body if line.startswith("vpower_mmd ")]
    assert len(lines) == 1
    points = [float(value) for value in lines[0].split("pwl(")[1].rstrip(")").split()]
    times, volts = points[0::2], points[1::2]
    assert times[0] == 0 and volts[0] == -1.14
    assert volts[-1] == 0 and times[-1] <= 0.5e-9
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_txpll_blocks_have_supply_pins_of_their_own_in_the_bench_order():
    text = (loop_bench.ROOT / "spice/txpll.spice").read_text()
    for subckt in ("txpll", "txpll_loop"):
        lines = logical_lines(re.search(rf"(?ims)^\.subckt\s+{subckt}\s.*?^\.ends", text)[0].split("\n"))
        assert all("vdd" not in words for words in lines)
    pins = logical_lines(re.search(r"(?ims)^\.subckt\s+txpll\s.*?^\.ends", text)[0].split("\n"))[0]
    assert [pin for pin in pins if pin.startswith("vdd")] == [f"vdd_{name}" for name in loop_bench.TXPLL_SUPPLIES]


def block_power_data(missing=0.0):
    t = np.linspace(0, 20e-9, 21)
    data = {"time": t}
    for index, name in enumerate(loop_bench.POWER_BLOCKS):
        data[f"i(vpower_{name})"] = np.full(t.size, -(index + 1) * 1e-5)
    data["i(vsupply)"] = sum(data[f"i(vpower_{name})"] for name in loop_bench.POWER_BLOCKS) - missing
    return data


def test_block_powers_add_up_to_the_supply():
    count = len(loop_bench.POWER_BLOCKS)
    power, blocks, miss = loop_bench.block_powers(block_power_data(), 1.2, 2e-9, 18e-9)
    assert power == pytest.approx(1.2e-2 * count * (count + 1) / 2)
    assert blocks["ring"] == pytest.approx(1.2e-2 * (loop_bench.POWER_BLOCKS.index("ring") + 1))
    assert miss == pytest.approx(0, abs=1e-12)
    lines = loop_bench.power_lines(power, blocks, miss)
    assert lines[0] == f"power_mw = {power:.3f}"
    assert "power_ring_mw = 0.0840" in lines and "power_taps_mw = 0.1200" in lines and "power_cp_mw = 0.0360" in lines
    assert len(lines) == count + 1


def test_power_mw_is_left_out_when_the_blocks_miss_it(capsys):
    count = len(loop_bench.POWER_BLOCKS)
    power, blocks, miss = loop_bench.block_powers(block_power_data(missing=2e-5), 1.2, 2e-9, 18e-9)
    assert power == pytest.approx(1.2e-2 * count * (count + 1) / 2 + 0.024)
    assert miss == pytest.approx(-0.024 / power)
    lines = loop_bench.power_lines(power, blocks, miss)
    assert not any(line.startswith("power_mw") for line in lines)
    assert len(lines) == count
    assert "so power_mw is left out" in capsys.readouterr().err


def test_settling_runs_tie_every_loop_supply_to_vdd():
    text = (loop_bench.ROOT / "spice/txpll.spice").read_text()
    pins = logical_lines(re.search(r"(?ims)^\.subckt\s+txpll_loop\s.*?^\.ends", text)[0].split("\n"))[0][2:]
    oscillator = type("Oscillator", (), {"netlist": lambda self, band: ""})()
    deck = loop_bench.loop_deck(oscillator, 3, 1.2, [5e-9, 25e-9], "").split("\n")
    nodes = [words for words in logical_lines(deck) if words[0] == "xloop"][0][1:-1]
    assert len(nodes) == len(pins)
    assert [node for node, pin in zip(nodes, pins) if pin.startswith("vdd")] == ["vdd"] * 5


# tap buffers and tap dummies on a supply of their own

RING_HEADER = ".subckt ring vn vp band2 band1 band0 bandb2 bandb1 bandb0 tap0 tap1 tap2 tap3 tap4 vdd vss"
# devices as the extraction writes them, stages and taps mixed, with the tap devices' new lines after the arrow
RING_DEVICES = [
    ("XM1 node0 node4 xstage4_sp2 vdd sg13_lv_pmos w=2.1u l=0.13u ng=1 m=20", None),
    ("XM15 vdd node3 xtap3_net1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=5",
     "XM15 vdd_taps node3 xtap3_net1 vdd_taps sg13_lv_pmos w=1.5u l=0.13u ng=1 m=5"),
    ("XM8 vdd vp xstage0_sp vdd sg13_lv_pmos w=6u l=0.5u ng=1 m=120", None),
    ("XM30 tap3 xtap3_net1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=10",
     "XM30 tap3 xtap3_net1 vdd_taps vdd_taps sg13_lv_pmos w=1.2u l=0.13u ng=1 m=10"),
    ("XM96 tap3 xtap3_net1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=10", None),
    ("XM6 vdd bandb1 xstage3_net3 vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=40", None),
    ("XM38 vdd tap4 xdummyout4_net1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=5",
     "XM38 vdd_taps tap4 xdummyout4_net1 vdd_taps sg13_lv_pmos w=1u l=0.13u ng=1 m=5"),
    ("XM9 vss vn xstage2_sn vss sg13_lv_nmos w=4u l=0.5u ng=1 m=60", None),
    ("XM145 vdd xdummyout0_net1 xdummyout0_net2 vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1",
     "XM145 vdd_taps xdummyout0_net1 xdummyout0_net2 vdd_taps sg13_lv_pmos w=3u l=0.13u ng=1 m=1"),
    ("XM154 vdd xdummydiv4_net1 xdummydiv4_net2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1",
     "XM154 vdd_taps xdummydiv4_net1 xdummydiv4_net2 vdd_taps sg13_lv_pmos w=2u l=0.13u ng=1 m=1"),
    ("XM29 node4 node3 xstage3_sp vdd sg13_lv_pmos w=2.1u l=0.13u ng=1 m=30", None),
    ("X315 vp vdd cap_cmim l=30u w=30u", None),
    ("X392 xtap0_net1 node0 cap_cmim l=4.5u w=4.5u", None),
    ("X3796 xtap0_net1 xtap0_net2 vss rhigh l=12.6u w=0.5u", None),
    ("X3797 xtap1_net1 xtap1_net2 vdd rhigh l=12.6u w=0.5u", "X3797 xtap1_net1 xtap1_net2 vdd_taps rhigh l=12.6u w=0.5u"),
    ("Cw1 band0 vdd 1.38654e-15", None),
    ("Cw9 tap3 vdd 2.1e-16", None),
    ("Cw230 net_n40_68_n125_55 vss 1.42619e-15", None),
    ("Rfloat0 net_n40_68_n125_55 0 1e15", None),
]


def ring_fragment(devices):
    return "\n".join([RING_HEADER, *devices, ".ends ring"]) + "\n"


def test_tap_supply_ring_moves_every_tap_device_and_no_stage_device():
    text = loop_bench.tap_supply_ring(ring_fragment([line for line, _ in RING_DEVICES]), set())
    lines = text.strip().split("\n")
    assert lines[0] == RING_HEADER.replace(".subckt ring", f".subckt {loop_bench.TAP_RING}") + " vdd_taps"
    assert lines[1:-1] == [moved or line for line, moved in RING_DEVICES]
    assert lines[-1] == f".ends {loop_bench.TAP_RING}"


def test_tap_supply_ring_joins_continued_device_lines():
    text = loop_bench.tap_supply_ring(ring_fragment(["XM69 tap0 xtap0_net1 vdd", "+ vdd sg13_lv_pmos w=1.2u l=0.13u"]), set())
    assert "XM69 tap0 xtap0_net1 vdd_taps vdd_taps sg13_lv_pmos w=1.2u l=0.13u" in text.split("\n")


@pytest.mark.parametrize("line", [
    "M15 vdd node3 xtap3_net1 vdd sg13_lv_pmos w=1.5u l=0.13u",
    "XM15 vdd node3 xtap3_net1 sg13_lv_pmos w=1.5u l=0.13u",
    "XM15 vdd node3 xtap3_net1 vdd pmos_unknown w=1.5u l=0.13u",
    "R1 tap0 vdd 1k",
    "X3796 xtap0_net1 xtap0_net2 rhigh l=12.6u w=0.5u",
    "X3796 xtap0_net1 a_5_9# vss rhigh l=12.6u w=0.5u",
    "Rfloat0 node0 0 1e15",
    "Rfloat0 xtap0_net1 0 1e15",
    "Rfloat0 net_n40_68_n125_55 vss 1e15",
    "XM15 vdd node3 a_102_34# vdd sg13_lv_pmos w=1.5u l=0.13u",
])
def test_tap_supply_ring_refuses_a_device_it_cannot_place(line):
    with pytest.raises(loop_bench.RunFailed):
        loop_bench.tap_supply_ring(ring_fragment([RING_DEVICES[0][0], line]), set())


@pytest.mark.parametrize("devices", [
    [line for line, moved in RING_DEVICES if moved is None and "tap" not in line],
    [line for line, moved in RING_DEVICES if moved is None],
])
def test_tap_supply_ring_without_tap_devices_on_vdd_fails(devices):
    with pytest.raises(loop_bench.RunFailed, match="tap"):
        loop_bench.tap_supply_ring(ring_fragment(devices), set())


def schematic_levels():
    cells = "\n".join(path.read_text() for path in sorted((loop_bench.ROOT / "build/cells").glob("*.spice")))
    return loop_bench.tap_supply_levels(cells)


def subcircuit_lines(text, name):
    return logical_lines(loop_bench.subcircuit(text, name).split("\n"))


def test_schematic_ring_feeds_tap_cells_from_their_own_supply():
    text = schematic_levels()
    ring = subcircuit_lines(text, loop_bench.TAP_RING)
    instances = {words[0]: words for words in ring if words[0].startswith("x")}
    assert sum(name.startswith(("xtap", "xdummy")) for name in instances) == 13
    for name, words in instances.items():
        if name.startswith(("xtap", "xdummy")):
            assert "vdd_taps" in words and "vdd" not in words
        else:
            assert "vdd_taps" not in words
    assert all("vdd" in instances[f"xstage{index}"] for index in range(5))
    txpll = subcircuit_lines(text, loop_bench.TAP_TXPLL)
    assert txpll[0][-1] == "vdd_taps"
    assert [words for words in txpll if words[0] == "xring"][0][-2:] == ["vdd_taps", loop_bench.TAP_RING]


def test_transistor_run_wires_the_tap_supply_to_the_copied_txpll():
    pins = subcircuit_lines(schematic_levels(), loop_bench.TAP_TXPLL)[0][2:]
    body = loop_bench.transistor_body(7, "vref ref 0 0\n", 1.0, 0.51, 0.52, 1.14).split("\n")
    dut = [words for words in logical_lines(body) if words[0] == "xdut"][0]
    assert dut[-1] == loop_bench.TAP_TXPLL and len(dut[1:-1]) == len(pins)
    assert [node for node, pin in zip(dut[1:-1], pins) if pin.startswith("vdd")] == [f"vdd_{name}" for name in (*loop_bench.TXPLL_SUPPLIES, "taps")]

