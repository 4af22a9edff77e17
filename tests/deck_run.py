import re
import subprocess


def run_deck(tmp_path, deck, timeout=120):
    """Runs a deck in ngspice's batch mode and returns the result with every 'name = number' it printed."""
    path = tmp_path / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=timeout)
    figures = {}
    for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)", result.stdout, re.M):
        figures.setdefault(name, []).append(float(value))
    return result, figures
