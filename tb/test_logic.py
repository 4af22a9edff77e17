import os
import pickle

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

from logic.package import read_package
from model.plant import DEFAULTS, Plant

OUTPUTS = {"band": 3, "icp_trim": 3, "ndiv": 4, "preset_en": 1, "preset_sel": 2, "loop_en": 1, "bias_en": 1,
           "lock": 1, "oor": 1, "cfg_err": 1, "reg_rdata": 16}


def unpack(value, width, loops):
    raw = int(value).to_bytes((width * loops + 7) // 8, "little")
    bits = np.unpackbits(np.frombuffer(raw, dtype=np.uint8), bitorder="little")[:width * loops]
    return bits.reshape(loops, width) @ (1 << np.arange(width))


def pack(fields, width):
    fields = np.asarray(fields, dtype=np.int64).ravel()
    if width == 16:
        return int.from_bytes(fields.astype("<u2").tobytes(), "little")
    bits = ((fields[:, None] >> np.arange(width)) & 1).astype(np.uint8).ravel()
    return int.from_bytes(np.packbits(bits, bitorder="little").tobytes(), "little")


@cocotb.test()
async def closed_loop(dut):
    with open(os.environ["LOGIC_JOB"], "rb") as stream:
        job = pickle.load(stream)
    package = read_package()
    loops = len(job["loops"])
    toggles = len(dut.fb_at_ps.value) // (16 * loops)
    if len(dut.lock.value) != loops:
        raise RuntimeError(f"the build holds {len(dut.lock.value)} loops and the job {loops}")

    # a plant parameter given in a loop's entry overrides the job's for that loop
    params = dict(DEFAULTS, **job.get("params", {}))
    for name in ("bias_start_s", "vdd", "icp"):
        if any(name in entry for entry in job["loops"]):
            params[name] = np.array([entry.get(name, params[name]) for entry in job["loops"]], dtype=float)
    plant = Plant([entry["tables"] for entry in job["loops"]], params,
                  phase=[entry.get("phase", 0.0) for entry in job["loops"]],
                  scale=[entry.get("scale", 1.0) for entry in job["loops"]])
    period_ps = int(round(plant.period * 1e12))
    if period_ps > 65535:
        raise RuntimeError("the reference period does not fit the bench's 16-bit edge times")

    # events by cycle
    events = {}
    for index, entry in enumerate(job["loops"]):
        for cycle, action in entry.get("events", []):
            events.setdefault(cycle, []).append((index, action))
    blend_start = np.full(loops, np.inf)
    blend_cycles = np.ones(loops)

    status = package["ADDR_STATUS"]
    dut.rst_n.value = 0
    dut.reg_we.value = 0
    dut.reg_addr.value = pack(np.full(loops, status), 2)
    dut.reg_wdata.value = 0
    dut.lockwin.value = 0
    dut.fb_level.value = 0
    dut.fb_count.value = 0
    dut.fb_at_ps.value = 0
    cocotb.start_soon(Clock(dut.clk, period_ps, unit="ps").start())
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1

    cycles = job["cycles"]
    trace = {name: np.zeros((cycles, loops), dtype=np.int16) for name in OUTPUTS}
    trace["vctrl"] = np.zeros((cycles, loops), dtype=np.float32)
    trace["frequency"] = np.zeros((cycles, loops), dtype=np.float64)
    trace["lockwin"] = np.zeros((cycles, loops), dtype=np.int8)
    lockwin_held = np.zeros(loops, dtype=bool)
    writing = False

    # each falling edge sets up the reference cycle that starts at the next rising edge
    for cycle in range(cycles):
        outputs = {name: unpack(getattr(dut, name).value, width, loops) for name, width in OUTPUTS.items()}
        for name in OUTPUTS:
            trace[name][cycle] = outputs[name]

        we = np.zeros(loops, dtype=int)
        addr = np.full(loops, status)
        data = np.zeros(loops, dtype=int)
        for index, action in events.get(cycle, []):
            if action[0] == "write":
                we[index], addr[index], data[index] = 1, action[1], action[2]
            elif action[0] == "hold":
                mask = np.zeros(loops, dtype=bool)
                mask[index] = True
                plant.hold(mask, action[1])
            elif action[0] == "step":
                plant.scale[index] *= action[1]
            elif action[0] == "blend":
                blend_start[index], blend_cycles[index] = cycle, action[1]
            else:
                raise RuntimeError(f"unknown bench event {action[0]}")
        if we.any() or writing:
            dut.reg_we.value = pack(we, 1)
            dut.reg_addr.value = pack(addr, 2)
            dut.reg_wdata.value = pack(data, 16)
            writing = bool(we.any())
        plant.blend = np.clip((cycle - blend_start) / blend_cycles, 0.0, 1.0)

        at, level, lockwin = plant.step(outputs)
        trace["vctrl"][cycle] = plant.v2
        trace["frequency"][cycle] = plant.last_frequency
        trace["lockwin"][cycle] = lockwin
        count = np.sum(~np.isnan(at), axis=1)
        if np.any(count > toggles):
            raise RuntimeError(f"fb toggles {int(count.max())} times in a cycle; the build carries {toggles}")
        at_ps = np.minimum(np.floor(np.nan_to_num(at[:, :toggles], nan=0.0) * 1e12), period_ps - 1)
        dut.fb_level.value = pack(level, 1)
        dut.fb_count.value = pack(count, 5)
        dut.fb_at_ps.value = pack(at_ps, 16)
        dut.lockwin.value = pack(lockwin_held, 1)
        lockwin_held = lockwin
        if job.get("stop_when_locked") and np.all(trace["lock"][:cycle + 1].any(axis=0)):
            trace = {name: values[:cycle + 1] for name, values in trace.items()}
            break
        await FallingEdge(dut.clk)

    with open(os.environ["LOGIC_RESULT"], "wb") as stream:
        pickle.dump({"trace": trace, "period": plant.period}, stream)
