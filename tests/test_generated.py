import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GENERATORS = {
    "cp.py": ["cp"], "lf.py": ["lf"], "pfd.py": ["pfd"], "preset.py": ["preset"], "refbuf.py": ["refbuf"],
    "make_cells.py": ["div_tspc", "div23", "outbuf"],
}


@pytest.mark.parametrize("script", sorted(GENERATORS))
def test_committed_schematics_equal_their_generator(script, tmp_path):
    subprocess.run([sys.executable, script], cwd=ROOT / "cells/gen", check=True,
                   env=os.environ | {"CELLS_DIR": str(tmp_path)})
    for cell in GENERATORS[script]:
        assert (tmp_path / f"{cell}.sch").read_text() == (ROOT / "cells" / f"{cell}.sch").read_text(), cell
