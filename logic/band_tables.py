"""Band tables for the logic bench: the vco bench's circuit run at both temperature ends of a corner.

Each table holds the ring's frequency at tap0 for every band at five vctrl points from 0.3·VDD to 0.7·VDD.
The circuit is taken from the vco bench deck as it stands, with the drawn ring and its tap loads as
extracted by `make all` in place of their schematics and the bias from its schematic, so the tables
follow the ring when they are generated again.
"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
VCO_DECK = ROOT / "benches/vco.sp"
EXTRACTED = ROOT / "build/extracted"
# schematic netlists of the drawn cells, by the cell that replaces them
DRAWN = {ROOT / "spice/ring.spice": "ring",
         **{ROOT / f"build/cells/{cell}.spice": cell
            for cell in ("ring_stage", "tap_buf", "tap_dummy_div", "tap_dummy_out")}}
FRACTIONS = (0.3, 0.4, 0.5, 0.6, 0.7)
BANDS = range(8)

CONDITIONS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "vdd": 1.2},
    "ss": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "vdd": 1.14},
    "ff": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "vdd": 1.26},
}
TABLES = [("tt", -40), ("tt", 125), ("ss", -40), ("ss", 125)]


class TableError(RuntimeError):
    pass


def table_name(process, temp):
    return f"band_table_{process}_{'m' if temp < 0 else ''}{abs(temp)}.txt"


def extracted_netlist(cell, folder=None):
    path = (folder or EXTRACTED) / f"{cell}.merged.spice"
    if not path.exists():
        raise TableError(f"{path} is missing; run make all")
    if not re.search(rf"(?im)^\.subckt\s+{cell}\s", path.read_text()):
        raise TableError(f"{path} holds no subcircuit {cell}")
    return path


def vco_circuit(deck_text, extracted=None):
    """Circuit lines of the vco bench deck, without its title, model calls, supply parameter and controls,
    and with every drawn cell taken from its extracted netlist."""
    lines = deck_text.split("\n")[1:]
    body = []
    for line in lines:
        if line.strip().lower().startswith(".control"):
            break
        if re.match(r"(?i)\s*\.(lib|end)\b", line) or re.match(r"(?i)\s*\.param\s+vdd\s*=", line):
            continue
        found = re.match(r"(?i)\s*\.include\s+(\S+)", line)
        if found:
            path = (VCO_DECK.parent / found[1]).resolve()
            if path in DRAWN:
                path = extracted_netlist(DRAWN[path], extracted)
            line = f".include {path}"
        body.append(line)
    text = "\n".join(body)
    if f".include {extracted_netlist('ring', extracted)}" not in text:
        raise TableError("the vco bench deck does not include the ring, so the extracted ring cannot replace it")
    for needed in ("xring", "xbias", "vctl", "vfrac", "b2", "tap0"):
        if needed not in text:
            raise TableError(f"the vco bench deck has no {needed}, so its circuit cannot be reused")
    return text


def control_block():
    # each band's run length comes from the previous band's slowest point, as in the vco bench
    return f"""
.control
set num_threads=1
let vh = 0.5 * @vsup[dc]
let period = 8n
let band = 0
while band < 8
  let bit2 = floor(band / 4)
  let bit1 = floor(band / 2) - 2 * bit2
  let bit0 = band - 2 * floor(band / 2)
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0
  let tstop = 24 * period
  let tstep = period / 70
  let slowest = 0
  let point = 0
  while point < {len(FRACTIONS)}
    let frac = {FRACTIONS[0]} + 0.1 * point
    alterparam vfrac = $&frac
    reset
    tran $&tstep $&tstop
    let tstart = -1
    let tend = -1
    meas tran tstart when v(tap0)=$&vh rise=11
    meas tran tend when v(tap0)=$&vh rise=21
    let freq = 0
    if tstart > 0
      if tend > tstart
        let freq = 10 / (tend - tstart)
      end
    end
    echo table_row $&band $&point $&freq
    if point = 0
      let slowest = freq
    end
    destroy all
    let point = point + 1
  end
  if slowest > 0
    let period = 1 / slowest
  end
  let band = band + 1
end
.endc
.end
"""


def deck(process, temp):
    condition = CONDITIONS[process]
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    head = "\n".join([
        f"band table: vco bench circuit on the extracted ring, {process} at {temp} C",
        f".lib {models}/cornerMOSlv.lib {condition['mos']}",
        f".lib {models}/cornerRES.lib {condition['res']}",
        f".lib {models}/cornerCAP.lib {condition['cap']}",
        f".temp {temp}",
        f".param vdd={condition['vdd']}",
    ])
    return head + "\n" + vco_circuit(VCO_DECK.read_text()) + control_block()


def parse_rows(text, vdd):
    """{band: [(vctrl_volts, f_hz), ...]} from the deck's table_row lines; every band and point must be there."""
    table = {}
    for band, point, freq in re.findall(r"(?m)^table_row\s+(\S+)\s+(\S+)\s+(\S+)", text):
        try:
            band, point, freq = int(float(band)), int(float(point)), float(freq)
        except ValueError:
            raise TableError(f"unreadable table row: {band} {point} {freq}") from None
        if not freq > 0:
            raise TableError(f"band {band} point {point}: the ring gave no frequency")
        table.setdefault(band, {})[point] = (round(FRACTIONS[point] * vdd, 6), freq)
    for band in BANDS:
        if sorted(table.get(band, {})) != list(range(len(FRACTIONS))):
            raise TableError(f"band {band} is missing points")
    return {band: [table[band][point] for point in range(len(FRACTIONS))] for band in BANDS}


def write_table(path, table, process, temp, vdd):
    lines = [f"# band table, {process} at {temp} C and {vdd} V, measured by the vco bench circuit on the extracted "
             "ring (build/extracted/ring.merged.spice) and the bias schematic",
             "# generated by python3 -m logic.band_tables; band vctrl_v f_hz"]
    for band, points in table.items():
        lines += [f"{band} {volts:.6f} {freq:.6e}" for volts, freq in points]
    path.write_text("\n".join(lines) + "\n")


def read_table(path):
    """Band table written by write_table, as {band: [(vctrl_volts, f_hz), ...]}."""
    table = {}
    for number, line in enumerate(Path(path).read_text().split("\n"), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        try:
            band, volts, freq = int(fields[0]), float(fields[1]), float(fields[2])
        except (ValueError, IndexError):
            raise TableError(f"{path}:{number}: unreadable line {line!r}") from None
        if len(fields) != 3 or not freq > 0:
            raise TableError(f"{path}:{number}: bad line {line!r}")
        table.setdefault(band, []).append((volts, freq))
    if sorted(table) != list(BANDS) or any(len(points) < 2 for points in table.values()):
        raise TableError(f"{path}: a band table needs bands 0 to 7 with at least two points each")
    return {band: sorted(table[band]) for band in BANDS}


def run(process, temp, folder):
    folder.mkdir(parents=True, exist_ok=True)
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n"
                                      + "".join(f"osdi {path}\n" for path in sorted(pdk.glob("*.osdi"))))
    name = f"{process}_{'m' if temp < 0 else ''}{abs(temp)}"
    (folder / f"{name}.sp").write_text(deck(process, temp))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=env)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0:
        raise TableError(f"ngspice exited {result.returncode}; see {folder / name}.log")
    return parse_rows(text, CONDITIONS[process]["vdd"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--folder", type=Path, default=ROOT / "build/band_tables")
    parser.add_argument("--only", help="one table, as process:temp (tt:-40)")
    parser.add_argument("--out", type=Path, default=CASES, help="folder for the tables")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at a time")
    args = parser.parse_args(argv)
    tables = TABLES
    if args.only:
        process, temp = args.only.split(":")
        tables = [(process, int(temp))]

    def one(condition):
        process, temp = condition
        print(f"band table {process} at {temp} C", file=sys.stderr, flush=True)
        return run(process, temp, args.folder)

    # every table is run before any is written, so a failed run leaves the committed set whole
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = list(pool.map(one, tables))
    args.out.mkdir(parents=True, exist_ok=True)
    for (process, temp), table in zip(tables, results):
        write_table(args.out / table_name(process, temp), table, process, temp, CONDITIONS[process]["vdd"])


if __name__ == "__main__":
    main()
