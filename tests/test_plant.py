import numpy as np
import pytest

from model.plant import Plant, PlantError, table_frequency

VDD = 1.2


def linear_table(base=400e6, slope=500e6):
    return {band: [(v, base * (1 + 0.2 * band) + slope * (v - 0.6)) for v in (0.36, 0.6, 0.84)]
            for band in range(8)}


def outputs(loops, band=0, ndiv=12, loop_en=0, preset_en=1, preset_sel=1, icp_trim=4):
    full = lambda value: np.full(loops, value)
    return {"band": full(band), "ndiv": full(ndiv), "loop_en": full(loop_en), "preset_en": full(preset_en),
            "preset_sel": full(preset_sel), "icp_trim": full(icp_trim), "bias_en": full(1)}


def rising_edges(plant, out, cycles):
    count = 0
    for _ in range(cycles):
        plant.step(out)
        count += plant.rising_count
    return count


def test_table_interpolates_and_extends():
    table = linear_table()
    plant = Plant([table, table])
    band = np.array([0, 3])
    vctrl = np.array([0.48, 0.96])
    frequency = table_frequency(plant.volts_cold, plant.freqs_cold, band, vctrl)
    assert frequency[0] == pytest.approx(400e6 - 0.12 * 500e6)
    assert frequency[1] == pytest.approx(640e6 + 0.36 * 500e6)


@pytest.mark.parametrize("ring, ndiv, expected", [(600e6, 12, 1.0), (1200e6, 12, 2.0), (600e6, 8, 1.5)])
def test_divider_edges_per_cycle(ring, ndiv, expected):
    table = {band: [(0.36, ring), (0.84, ring + 1e6)] for band in range(8)}
    plant = Plant([table], {"bias_start_s": 0.0})
    out = outputs(1, ndiv=ndiv, preset_sel=0)
    plant.step(out)
    assert rising_edges(plant, out, 200) / 200 == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("ring, direction", [(560e6, 1), (640e6, -1)])
def test_pump_moves_vctrl_toward_the_target(ring, direction):
    table = {band: [(0.0, ring), (VDD, ring + 1e3)] for band in range(8)}
    plant = Plant([table], {"bias_start_s": 0.0}, phase=[0.0])
    out = outputs(1, loop_en=1, preset_en=0)
    start = plant.v2.copy()
    for _ in range(40):
        plant.step(out)
    assert direction * (plant.v2[0] - start[0]) > 0.05


@pytest.mark.parametrize("offset_ns, dirty", [(2.0, True), (-2.0, True), (0.2, False), (-0.2, False)])
def test_lockwin_sees_both_signs(offset_ns, dirty):
    table = {band: [(0.0, 600e6), (VDD, 600e6 + 1e3)] for band in range(8)}
    # fb one cycle of 20 ns takes 12 ring cycles, so an offset of t ns is t / 20 of an fb cycle
    plant = Plant([table], {"bias_start_s": 0.0, "icp": 0.0}, phase=[-offset_ns / 20 % 1.0])
    if offset_ns < 0:
        # fb's edge before the first ref edge has already set the down pulse
        plant.state[0], plant.pulse_start[0] = -1, offset_ns * 1e-9
    out = outputs(1, loop_en=1, preset_en=0)
    flags = [bool(plant.step(out)[2][0]) for _ in range(20)]
    assert all(flag == dirty for flag in flags[2:])


def test_charge_shares_between_capacitors():
    plant = Plant([linear_table()], {"bias_start_s": 1.0})
    charge = 0.1e-12
    plant.charge(np.array([True]), charge, np.array([True]))
    v1, v2, _ = plant.relax(1e-6, np.array([False]), np.array([0.6]))
    expected = 0.6 + charge / (24e-12 + 0.5e-12)
    assert v1[0] == pytest.approx(expected, rel=1e-6)
    assert v2[0] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("table", [
    {band: [(0.36, 4e8), (0.84, 5e8)] for band in range(7)},
    {band: [(0.36, 4e8), (0.84, -5e8)] for band in range(8)},
    {band: [(0.36, 4e8)] for band in range(8)},
])
def test_bad_table_raises(table):
    with pytest.raises(PlantError):
        Plant([table])


def test_unknown_parameter_raises():
    with pytest.raises(PlantError):
        Plant([linear_table()], {"icp_typo": 1e-6})


@pytest.mark.parametrize("packet, expected", [(1e-12, VDD - 0.3), (-1e-12, 0.3), (0.05e-12, 0.7), (-0.05e-12, 0.5)])
def test_pump_stops_at_its_compliance(packet, expected):
    plant = Plant([linear_table()], {"bias_start_s": 1.0})
    plant.charge(np.array([True]), packet, np.array([True]))
    assert plant.v2[0] == pytest.approx(expected, abs=1e-9)


def test_compliance_clamps_each_loop_on_its_own_side():
    plant = Plant([linear_table(), linear_table()], {"bias_start_s": 1.0})
    plant.charge(np.array([True, True]), np.array([1e-12, -1e-12]), np.array([True, True]))
    assert plant.v2 == pytest.approx([VDD - 0.3, 0.3])
    plant = Plant([linear_table(), linear_table()], {"bias_start_s": 1.0})
    plant.charge(np.array([True, True]), np.array([-1e-12, 1e-12]), np.array([True, True]))
    assert plant.v2 == pytest.approx([0.3, VDD - 0.3])


def test_compliance_follows_each_loops_supply():
    plant = Plant([linear_table(), linear_table()], {"bias_start_s": 1.0, "vdd": np.array([1.2, 1.14])})
    plant.charge(np.array([True, True]), 1e-12, np.array([True, True]))
    assert plant.v2 == pytest.approx([0.9, 0.84])


def test_locked_loop_settles_at_the_lower_compliance():
    # a ring too fast at every vctrl pulls vctrl down, which must stop at 0.3 V and not at the rail
    table = {band: [(0.0, 700e6), (VDD, 700e6 + 1e3)] for band in range(8)}
    plant = Plant([table], {"bias_start_s": 0.0}, phase=[0.0])
    out = outputs(1, loop_en=1, preset_en=0)
    for _ in range(300):
        plant.step(out)
    assert plant.v2[0] == pytest.approx(0.3, abs=0.01)


def flat_table(ring=600e6):
    return {band: [(0.36, ring), (0.84, ring + 1e3)] for band in range(8)}


@pytest.mark.parametrize("speed, expected", [(((0.0, 2.0),), 2.0), (((0.0, 0.5),), 0.5), ((), 1.0)])
def test_bias_speed_scales_the_ring(speed, expected):
    plant = Plant([flat_table()], {"bias_start_s": 0.0, "bias_speed": speed})
    out = outputs(1, ndiv=12, preset_sel=0)
    plant.step(out)
    assert rising_edges(plant, out, 200) / 200 == pytest.approx(expected, abs=0.01)


def test_bias_speed_is_linear_between_its_points_and_held_after_them():
    # 1.5 times at 0.5 us on a line from 2 at 0 to 1 at 1 us, and 1 after it
    plant = Plant([flat_table()], {"bias_speed": ((0.0, 2.0), (1e-6, 1.0))})
    out = outputs(1, ndiv=12, preset_sel=0)
    for _ in range(25):
        plant.step(out)
    assert plant.ring_frequency(np.array([0]), np.array([0.6]))[0] == pytest.approx(1.5 * 600e6, rel=1e-6)
    for _ in range(100):
        plant.step(out)
    assert plant.ring_frequency(np.array([0]), np.array([0.6]))[0] == pytest.approx(600e6, rel=1e-6)


def test_bias_speed_counts_from_bias_en_and_starts_the_ring_at_its_first_time():
    plant = Plant([flat_table()], {"bias_start_s": 0.0, "bias_speed": ((0.4e-6, 3.0), (0.6e-6, 1.0))})
    off = dict(outputs(1, ndiv=12, preset_sel=0), bias_en=np.zeros(1))
    on = outputs(1, ndiv=12, preset_sel=0)
    assert rising_edges(plant, off, 10) == 0
    # bias_en rises at 200 ns: no edge until 600 ns, then three times the table
    assert rising_edges(plant, on, 20) == 0
    assert plant.ring_frequency(np.array([0]), np.array([0.6]))[0] == pytest.approx(3 * 600e6, rel=1e-6)
    assert rising_edges(plant, on, 10) > 10


@pytest.mark.parametrize("speed", [((1e-6, 1.0), (0.5e-6, 1.2)), ((0.0, 1.0), (0.0, 1.2)), ((-1e-9, 1.0),),
                                   ((0.0, 0.0),), ((0.0, float("nan")),), ((0.0,),), "fast", ((0.0, "x"),)])
def test_bad_bias_speed_raises(speed):
    with pytest.raises(PlantError):
        Plant([flat_table()], {"bias_speed": speed})
