"""Datasheet plots from finished runs: tuning curves of every band and the lock transient."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import measure

ROOT = Path(__file__).resolve().parents[1]
POINTS = (("lo", 0.3), ("mid", 0.5), ("hi", 0.7))


def band_table(log):
    """{band: [f at 0.3, 0.5 and 0.7 of VDD]} in MHz, from the figures that the vco bench printed."""
    text = Path(log).read_text(errors="replace")
    table = {}
    for band in range(8):
        row = []
        for name, _ in POINTS:
            found = re.findall(rf"(?m)^f_b{band}_{name}_mhz\s*=\s*(\S+)", text)
            if not found:
                raise ValueError(f"{log} has no f_b{band}_{name}_mhz")
            row.append(float(found[-1]))
        table[band] = row
    return table


def tuning_plot(log, out, label):
    table = band_table(log)
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=110)
    fractions = [fraction for _, fraction in POINTS]
    for band, row in table.items():
        axes.plot(fractions, row, marker="o", label=f"band {band}")
    axes.axhspan(400, 600, color="0.9", zorder=0)
    axes.set_xlabel("vctrl / VDD")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(f"Tuning curves, {label}", fontsize=9)
    axes.legend(fontsize=6, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def lock_plot(folder, out, label, vdd):
    names = ["time", "v(vctrl)", "v(xloop.refb)", "v(fb)"]
    data = measure.read_wrdata(Path(folder) / "release" / "release.txt", names)
    t = data["time"]
    ref = measure.crossings(t, data["v(xloop.refb)"], vdd / 2, "rise")
    fb = measure.crossings(t, data["v(fb)"], vdd / 2, "rise")
    when, error = measure.phase_errors(ref, fb)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5, 4.2), dpi=110)
    top.plot(t * 1e6, data["v(vctrl)"], lw=0.6)
    top.set_ylabel("vctrl (V)")
    top.set_title(f"Lock transient, {label}", fontsize=9)
    bottom.plot(when * 1e6, error * 1e12, marker=".", ms=2, lw=0.5)
    bottom.set_ylim(-2500, 2500)
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time (us)")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vco-log", default="build/signoff/txpll/spec/vco/tt/run.log", help="run.log of the vco bench")
    parser.add_argument("--loop-folder", default="build/runs/loop", help="folder of a loop bench run")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--vdd", type=float, default=1.2)
    args = parser.parse_args(argv)
    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    tuning_plot(ROOT / args.vco_log, out / "tuning_tt.png", "vco bench at tt, schematic")
    lock_plot(ROOT / args.loop_folder, out / "lock_tt.png", "release run of the loop bench at tt, N = 12", args.vdd)
    return 0


if __name__ == "__main__":
    sys.exit(main())
