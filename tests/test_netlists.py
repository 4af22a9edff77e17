import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh", "rsil", "cap_cmim"}


def netlists():
    built = sorted((ROOT / "build/cells").glob("*.spice"))
    cells = sorted(path.stem for path in (ROOT / "cells").glob("*.sch"))
    assert [path.stem for path in built] == cells, "run make cells first"
    return built + sorted((ROOT / "spice").glob("*.spice"))


def elements(path):
    text = re.sub(r"\n\+", " ", path.read_text())
    for line in text.split("\n"):
        line = line.split(";")[0].strip()
        if line and line[0] not in "*.":
            yield line


@pytest.mark.parametrize("path", netlists(), ids=lambda path: path.name)
def test_only_kit_devices_and_wire_estimates(path):
    own = {name.lower() for path in netlists() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", path.read_text())}
    for line in elements(path):
        words = line.split()
        kind = words[0][0].lower()
        assert kind in "xc", f"{path.name}: {line}"
        if kind == "c":
            assert words[0].lower().startswith("cw_"), f"{path.name}: a capacitor that is no wire estimate: {line}"
            continue
        model = next(word for word in reversed(words) if "=" not in word).lower()
        assert model in KIT_DEVICES or model.startswith("sg13g2_") or model in own, f"{path.name}: {line}"
        if model in own:
            assert not re.search(r"(?i)\bm\s*=", line), f"{path.name}: m= on an own subcircuit: {line}"
