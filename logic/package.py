"""Cycle counts and codes of the control logic, read from its SystemVerilog package."""

import re
from pathlib import Path

PACKAGE = Path(__file__).resolve().parents[1] / "rtl/txpll_ctrl_pkg.sv"

REQUIRED = ("BIAS_CYCLES", "SETTLE_CYCLES", "TRIAL_CYCLES", "EDGE_CYCLES", "EDGE_GUARD", "LOCK_SAMPLES",
            "DIRTY_SAMPLES", "RUN_CYCLES", "RUN_TOLERANCE", "NDIV_MIN", "NDIV_MAX", "NDIV_RESET",
            "ICP_TRIM_RESET", "ADDR_NDIV", "ADDR_BAND_OVR", "ADDR_ICP_TRIM", "ADDR_STATUS",
            "PRESET_LOW", "PRESET_MID", "PRESET_HIGH", "STATE_BIAS", "STATE_ACQUIRE", "STATE_LOCKED", "STATE_OOR")

LOCALPARAM = re.compile(r"^localparam\s+int\s+(\w+)\s*=\s*(\d+)\s*;$")
ENUM_ITEM = re.compile(r"^(STATE_\w+)\s*=\s*(?:\d+'[dD])?(\d+)\s*,?$")


class PackageError(RuntimeError):
    pass


def read_package(path=PACKAGE):
    """Every localparam and state code of the package as {name: int}; a line it cannot read raises."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PackageError(f"cannot read the logic package: {error}") from None
    values = {}
    for number, line in enumerate(text.split("\n"), 1):
        line = line.split("//")[0].strip()
        if line.startswith("localparam"):
            found = LOCALPARAM.match(line)
        elif line.startswith("STATE_"):
            found = ENUM_ITEM.match(line)
        else:
            continue
        if not found:
            raise PackageError(f"{path}:{number}: cannot read {line!r}")
        if found[1] in values:
            raise PackageError(f"{path}:{number}: {found[1]} is defined twice")
        values[found[1]] = int(found[2])
    missing = [name for name in REQUIRED if name not in values]
    if missing:
        raise PackageError(f"{path}: the package lacks {', '.join(missing)}")
    return values
