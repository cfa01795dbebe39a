"""Tests of the trim bench's shared trim runs"""

from pathlib import Path

from chibiq import trim
from tests.scripts import load_script


def fake_runs(module, monkeypatch, f0_centre):
    calls = []

    # stand in for the ringing runs with a straight f0 against code
    def measure(code, header, netlist, folder):
        calls.append((code, Path(folder)))
        step = trim.F0_SENSITIVITY * trim.LSB_FRACTION
        return f0_centre * (1 + step * (code - trim.CODE_CENTRE))

    # and for the settling residue of the run in a folder
    def residue(folder):
        return 0.25

    monkeypatch.setattr(module, "measure_f0", measure)
    monkeypatch.setattr(module, "residue_pct", residue)
    return calls


def write(path, text):
    path.write_text(text)
    return path


def test_points_of_one_process_share_the_trim(tmp_path, monkeypatch):
    bench = load_script("benches/trim.py")
    calls = fake_runs(bench, monkeypatch, 2.49e6)
    netlist = write(tmp_path / "cells.spice", ".subckt ota_fc a b\n.ends\n")
    first = write(tmp_path / "first.spice", "* ss temp=-40 vdd=1.62\n.temp 27\n.param vdd=1.8\n")
    second = write(tmp_path / "second.spice", "* ss temp=85 vdd=1.98\n.temp 27\n.param vdd=1.8\n")

    code, residue = bench.shared_trim(first, netlist, tmp_path / "shared")
    runs = len(calls)
    assert bench.shared_trim(second, netlist, tmp_path / "shared") == (code, residue)
    assert residue == 0.25
    assert len(calls) == runs
    assert all(folder.parent.parent == tmp_path / "shared" for _, folder in calls)


def test_another_netlist_runs_its_own_trim(tmp_path, monkeypatch):
    bench = load_script("benches/trim.py")
    calls = fake_runs(bench, monkeypatch, 2.51e6)
    header = write(tmp_path / "header.spice", ".temp 27\n.param vdd=1.8\n")
    netlist = write(tmp_path / "cells.spice", ".subckt ota_fc a b\n.ends\n")
    patched = write(tmp_path / "patched.spice", ".subckt ota_fc a b c\n.ends\n")

    bench.shared_trim(header, netlist, tmp_path / "shared")
    runs = len(calls)
    bench.shared_trim(header, patched, tmp_path / "shared")
    assert len(calls) > runs
    assert len(list((tmp_path / "shared").iterdir())) == 2
