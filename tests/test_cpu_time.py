import os
import re
import subprocess

import pytest

from measure import cpu_time

DECK_LOG = """Circuit: * bias_dc at tt
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
Total analysis time (seconds) = 0.971199
ileg_n_ua = 9.158e+00
Total analysis time (seconds) = 0
Total analysis time (seconds) = 0.328205
Note: Simulation executed from .control section
"""

COMMAND_LOG = """loop: corner tt: band search for 600 MHz on the transistor ring
power_mw = 9.871
cpu time: 12.50 s own, 2710.25 s children
"""


def run_folder(folder, log_name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text("* cells\n")
    (folder / log_name).write_text(text)
    return folder


# decks

def test_deck_analysis_times_add_up():
    assert cpu_time.deck_seconds(DECK_LOG) == pytest.approx(1.299404)


def test_deck_with_no_analysis_time_fails():
    with pytest.raises(ValueError, match="no analysis time"):
        cpu_time.deck_seconds("Circuit: * bias_dc at tt\nileg_n_ua = 9.158e+00\n")


@pytest.mark.parametrize("line", ["Total analysis time (seconds) = ",
                                  "Total analysis time (seconds) = nan",
                                  "Total analysis time (seconds) = -0.5",
                                  "Total analysis time (seconds) = 0.97 s",
                                  "OSDI(debug) n.xbias: WARNTotal analysis time (seconds) = 0.9"])
def test_deck_with_a_garbled_analysis_time_fails(line):
    with pytest.raises(ValueError, match="unreadable"):
        cpu_time.deck_seconds(DECK_LOG + line + "\n")


# commands

def test_command_line_is_own_and_children():
    assert cpu_time.command_seconds(COMMAND_LOG) == pytest.approx(2722.75)


def test_command_line_reads_back():
    line = cpu_time.used()
    assert re.fullmatch(r"cpu time: \d+\.\d\d s own, \d+\.\d\d s children", line)
    times = os.times()
    assert cpu_time.command_seconds(line) == pytest.approx(sum(times[:4]), abs=0.5)


def test_command_line_counts_waited_children():
    before = cpu_time.command_seconds(cpu_time.used())
    subprocess.run(["python3", "-c", "sum(range(3_000_000))"], check=True)
    assert cpu_time.command_seconds(cpu_time.used()) > before


@pytest.mark.parametrize("text, message", [
    ("power_mw = 9.871\n", "no cpu time line"),
    ("cpu time: 12.50 s own\n", "unreadable"),
    ("cpu time: twelve s own, 3 s children\n", "unreadable"),
    (COMMAND_LOG + COMMAND_LOG, "2 cpu time lines"),
])
def test_command_without_one_readable_line_fails(text, message):
    with pytest.raises(ValueError, match=message):
        cpu_time.command_seconds(text)


# run folders

def test_folder_picks_its_log(tmp_path):
    assert cpu_time.run_seconds(run_folder(tmp_path / "deck", "run.log", DECK_LOG)) == pytest.approx(1.299404)
    assert cpu_time.run_seconds(run_folder(tmp_path / "command", "command.log", COMMAND_LOG)) == pytest.approx(2722.75)


def test_folder_without_a_log_fails(tmp_path):
    (tmp_path / "cells.spice").write_text("* cells\n")
    with pytest.raises(ValueError, match="neither run.log nor command.log"):
        cpu_time.run_seconds(tmp_path)
    with pytest.raises(ValueError, match="neither"):
        cpu_time.run_seconds(tmp_path / "missing")


def test_folder_with_a_cut_log_names_it(tmp_path):
    folder = run_folder(tmp_path, "run.log", "Circuit: * vco at tt\n")
    with pytest.raises(ValueError, match=re.escape(str(folder / "run.log"))):
        cpu_time.run_seconds(folder)


def test_wall_time_runs_from_the_netlist_to_the_log(tmp_path):
    folder = run_folder(tmp_path, "run.log", DECK_LOG)
    os.utime(folder / "cells.spice", (1000, 1000))
    os.utime(folder / "run.log", (1075, 1075))
    assert cpu_time.wall_seconds(folder) == 75


def test_listing_prints_each_run_and_fails_on_one_unread(tmp_path, capsys):
    deck = run_folder(tmp_path / "deck", "run.log", DECK_LOG)
    command = run_folder(tmp_path / "command", "command.log", COMMAND_LOG)
    assert cpu_time.main([str(deck), str(command), "--relative-to", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert re.fullmatch(r" +\d+ s +1\.3 s  deck", lines[0])
    assert re.fullmatch(r" +\d+ s +2722\.8 s  command", lines[1])
    assert "all 2 runs read (45.4 core-minutes)" in lines[2]

    broken = run_folder(tmp_path / "broken", "command.log", "power_mw = 9.871\n")
    assert cpu_time.main([str(deck), str(broken)]) == 1
    out = capsys.readouterr().out
    assert "no cpu time line" in out and "1 of 2 runs gave no cpu time" in out
