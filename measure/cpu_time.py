"""CPU time of the bench runs under build/signoff, from the log of each run folder."""

import argparse
import os
import re
import sys
from pathlib import Path

DECK_LOG = "run.log"
COMMAND_LOG = "command.log"
NETLIST = "cells.spice"

NUMBER = r"[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?"
ANALYSIS = re.compile(rf"Total analysis time \(seconds\) = ({NUMBER})\s*")
COMMAND = re.compile(rf"cpu time: ({NUMBER}) s own, ({NUMBER}) s children\s*")


def used():
    """The line that a command bench prints last: its own CPU time and that of the children it has waited for."""
    times = os.times()
    return f"cpu time: {times.user + times.system:.2f} s own, {times.children_user + times.children_system:.2f} s children"


def deck_seconds(text):
    """Sum of the analysis times that a deck prints with rusage before each reset and at its end.

    ngspice 45 times its analyses by the wall clock and leaves out the loading of the netlist and the kit, so
    the sum is the deck's CPU time on one thread only while the run has a core to itself.
    """
    lines = [line for line in text.splitlines() if "Total analysis time" in line]
    if not lines:
        raise ValueError("the log holds no analysis time (rusage time)")
    total = 0.0
    for line in lines:
        found = ANALYSIS.fullmatch(line.strip())
        if not found:
            raise ValueError(f"unreadable analysis time: {line.strip()!r}")
        total += float(found[1])
    return total


def command_seconds(text):
    """Own and children's CPU time of a command bench, from the line of used()."""
    lines = [line for line in text.splitlines() if "cpu time:" in line]
    if not lines:
        raise ValueError("the log holds no cpu time line")
    if len(lines) > 1:
        raise ValueError(f"the log holds {len(lines)} cpu time lines, not one")
    found = COMMAND.fullmatch(lines[0].strip())
    if not found:
        raise ValueError(f"unreadable cpu time line: {lines[0].strip()!r}")
    return float(found[1]) + float(found[2])


def log_of(folder):
    folder = Path(folder)
    logs = [folder / name for name in (DECK_LOG, COMMAND_LOG) if (folder / name).is_file()]
    if not logs:
        raise ValueError(f"{folder} holds neither {DECK_LOG} nor {COMMAND_LOG}")
    if len(logs) > 1:
        raise ValueError(f"{folder} holds both {DECK_LOG} and {COMMAND_LOG}")
    return logs[0]


def run_seconds(folder):
    """CPU seconds of the deck or command run in folder."""
    log = log_of(folder)
    text = log.read_text(errors="replace")
    try:
        return deck_seconds(text) if log.name == DECK_LOG else command_seconds(text)
    except ValueError as error:
        raise ValueError(f"{log}: {error}") from None


def wall_seconds(folder):
    """Time from the run's netlist, which signoff writes first, to the last write of its log."""
    folder = Path(folder)
    netlist = folder / NETLIST
    if not netlist.is_file():
        raise ValueError(f"{folder} holds no {NETLIST}")
    return log_of(folder).stat().st_mtime - netlist.stat().st_mtime


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wall and CPU time of bench run folders.")
    parser.add_argument("folders", nargs="+", type=Path)
    parser.add_argument("--relative-to", type=Path, help="print each folder relative to this one")
    args = parser.parse_args(argv)
    failed = 0
    total_wall = total_cpu = 0.0
    for folder in args.folders:
        shown = folder.relative_to(args.relative_to) if args.relative_to else folder
        try:
            wall, cpu = wall_seconds(folder), run_seconds(folder)
        except (OSError, ValueError) as error:
            print(f"{'-':>8}   {'-':>9}    {shown}  ({error})")
            failed += 1
            continue
        total_wall += wall
        total_cpu += cpu
        print(f"{wall:8.0f} s {cpu:9.1f} s  {shown}")
    print(f"{total_wall:8.0f} s {total_cpu:9.1f} s  all {len(args.folders) - failed} runs read "
          f"({total_cpu / 60:.1f} core-minutes)")
    if failed:
        print(f"{failed} of {len(args.folders)} runs gave no cpu time")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
