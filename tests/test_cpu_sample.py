"""Tests of the CPU sampling of a whole run"""

import os

from tests.scripts import load_script


def test_process_counts_for_its_bench_folder():
    cpu = load_script("doc/cpu_sample.py")
    root = "/clone"
    assert cpu.owner("/clone/build/signoff/chibiq/spec/trim/tt_temp_85_vdd_1.62/held", "ngspice", root) == "trim"
    assert cpu.owner("/clone/build/signoff/chibiq/spec/ringing/tt", "ngspice", root) == "ringing"
    assert cpu.owner("/clone/build/logic", "openroad", root) == "openroad"
    assert cpu.owner("/clone", "make", root) == "make"


def test_totals_and_table():
    cpu = load_script("doc/cpu_sample.py")
    found = {"1:5": ("trim", 300.0), "2:5": ("trim", 200.0), "3:7": ("ringing", 100.0), "4:9": ("make", 0.2)}
    sums = cpu.totals(found)
    assert sums == {"trim": (2, 500.0), "ringing": (1, 100.0), "make": (1, 0.2)}
    rows = cpu.table(sums).splitlines()
    assert rows[2] == "| trim | 2 | 500 | 83.3% |"
    assert rows[3] == "| ringing | 1 | 100 | 16.7% |"
    assert rows[4].startswith("| others under 1 s | 1 | 0 |")
    assert rows[5] == "| all | 4 | 600 | 100% |"


def test_reads_own_process():
    cpu = load_script("doc/cpu_sample.py")
    start, seconds, command, cwd = cpu.read_process(os.getpid())
    assert start > 0 and seconds >= 0
    assert command.startswith("python") or command.startswith("pytest")
    assert cwd == os.getcwd()


def test_missing_process_reads_none():
    cpu = load_script("doc/cpu_sample.py")
    assert cpu.read_process(2 ** 22 + 1) is None
