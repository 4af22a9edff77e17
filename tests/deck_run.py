import re
import subprocess

# band lines and their complements from the parameters b2, b1 and b0
BAND_SOURCES = """vb2 band2 0 {b2 * vdd}
vb1 band1 0 {b1 * vdd}
vb0 band0 0 {b0 * vdd}
vbb2 bandb2 0 {(1 - b2) * vdd}
vbb1 bandb1 0 {(1 - b1) * vdd}
vbb0 bandb0 0 {(1 - b0) * vdd}
"""


def run_deck(tmp_path, deck, timeout=120):
    """Runs a deck in ngspice's batch mode and returns the result with every 'name = number' it printed."""
    path = tmp_path / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=timeout)
    figures = {}
    for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)", result.stdout, re.M):
        figures.setdefault(name, []).append(float(value))
    return result, figures
