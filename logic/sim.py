"""Build the logic with Verilator around the bench's fb sources, and run one job of closed loops in cocotb."""

import hashlib
import subprocess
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
    return runner.get_runner("verilator")


def _stamp(loops):
    digest = hashlib.sha256(f"{loops} {TOGGLES}".encode())
    for path in RTL + BENCH:
        digest.update(path.read_bytes())
    return digest.hexdigest()


def build(folder, loops):
    """Verilate the array of `loops` copies into folder, or reuse the build already there.

    The cocotb runner's own build makes every signal of every copy visible through VPI, and the symbol
    table of a few dozen copies then takes many minutes to compile. This build exposes the top ports only.
    """
    folder = Path(folder).resolve()
    stamp = folder / "build.stamp"
    wanted = _stamp(loops)
    if stamp.exists() and stamp.read_text() == wanted and (folder / "txpll_ctrl_array").exists():
        return folder
    try:
        import cocotb_tools.config as config
    except ImportError as error:
        raise SimError(f"cocotb is not installed: {error}") from None
    folder.mkdir(parents=True, exist_ok=True)
    libs = config.libs_dir
    commands = [
        ["verilator", "-cc", "--exe", "-Mdir", str(folder), "--top-module", "txpll_ctrl_array", "--vpi",
         "--prefix", "Vtop", "-o", "txpll_ctrl_array", "-LDFLAGS",
         f"-Wl,-rpath,{libs} -L{libs} -lcocotbvpi_verilator", "--timing", "--sched-zero-delay", "-Wno-fatal",
         "--timescale", "1ps/1ps", f"-GLOOPS={loops}", f"-GTOGGLES={TOGGLES}", "-CFLAGS", "-O1",
         str(config.share_dir / "lib/verilator/verilator.cpp"), *map(str, RTL + BENCH)],
        ["make", "-j", str(BUILD_JOBS), "-C", str(folder), "-f", "Vtop.mk"],
    ]
    log = folder / "build.log"
    with open(log, "w") as stream:
        for command in commands:
            try:
                subprocess.run(command, check=True, stdout=stream, stderr=subprocess.STDOUT, timeout=1800)
            except FileNotFoundError as error:
                raise SimError(f"{command[0]} is not installed: {error}") from None
            except (subprocess.CalledProcessError, subprocess.TimeoutExpired) as error:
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
