"""Build the logic with Verilator around the bench's fb sources, and run one job of closed loops in cocotb."""

import hashlib
import pickle
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / name for name in ("txpll_ctrl_pkg.sv", "sync2.sv", "reset_sync.sv", "fb_counter.sv",
                                         "txpll_ctrl.sv")]
BENCH = [ROOT / "tb" / name for name in ("fb_source.sv", "txpll_ctrl_array.sv")]
TOGGLES = 10
BUILD_JOBS = 2


class SimError(RuntimeError):
    pass


def _runner():
    try:
        import cocotb_tools.runner as runner
    except ImportError as error:
        raise SimError(f"cocotb is not installed: {error}") from None
    # the runner's make takes every core by default
    runner.MAX_PARALLEL_BUILD_JOBS = BUILD_JOBS
    return runner.get_runner("verilator")


def _stamp(loops):
    digest = hashlib.sha256(f"{loops} {TOGGLES}".encode())
    for path in RTL + BENCH:
        digest.update(path.read_bytes())
    return digest.hexdigest()


def build(folder, loops, quiet=True):
    """Verilate the array of `loops` copies into folder, or reuse the build already there."""
    folder = Path(folder).resolve()
    stamp = folder / "build.stamp"
    wanted = _stamp(loops)
    if stamp.exists() and stamp.read_text() == wanted and (folder / "txpll_ctrl_array").exists():
        return folder
    folder.mkdir(parents=True, exist_ok=True)
    runner = _runner()
    log = folder / "build.log"
    try:
        runner.build(sources=[str(path) for path in RTL + BENCH], hdl_toplevel="txpll_ctrl_array",
                     build_dir=str(folder), always=True, timescale=("1ps", "1ps"),
                     parameters={"LOOPS": loops, "TOGGLES": TOGGLES},
                     build_args=["--timing", "--sched-zero-delay", "-Wno-fatal", "-O2", "--x-assign", "unique",
                                 "-CFLAGS", "-O1"],
                     log_file=str(log) if quiet else None)
    except Exception as error:
        raise SimError(f"the Verilator build failed ({error}); see {log}") from None
    stamp.write_text(wanted)
    return folder


def run(folder, job, quiet=True):
    """Run one job in a build made by build(); returns the recorded trace."""
    folder = Path(folder).resolve()
    job_path = folder / "job.pkl"
    result_path = folder / "result.pkl"
    with open(job_path, "wb") as stream:
        pickle.dump(job, stream)
    result_path.unlink(missing_ok=True)
    runner = _runner()
    env = {"LOGIC_JOB": str(job_path), "LOGIC_RESULT": str(result_path)}
    # the runner hands sys.path to the simulator's Python as its PYTHONPATH
    for path in (str(ROOT), str(ROOT / "tb")):
        if path not in sys.path:
            sys.path.append(path)
    log = folder / "run.log"
    try:
        results = runner.test(test_module="test_logic", hdl_toplevel="txpll_ctrl_array", hdl_toplevel_lang="verilog",
                              build_dir=str(folder),
                              test_dir=str(folder), extra_env=env, log_file=str(log) if quiet else None)
    except Exception as error:
        raise SimError(f"the cocotb run failed ({error}); see {log}") from None
    if not result_path.exists():
        raise SimError(f"the cocotb run left no result; see {log} and {results}")
    with open(result_path, "rb") as stream:
        return pickle.load(stream)
