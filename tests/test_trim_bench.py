"""Tests of the trim bench's shared trim runs"""

import fcntl
import threading
import time
from pathlib import Path

from chibiq import trim
from chibiq.shared import point_key, shared_run
from tests.scripts import load_script


def fake_runs(module, monkeypatch, f0_centre):
    calls = []

    # stand in for the shared ringing runs with a straight f0 against code
    def shared(code, header, netlist, store, options=None, wait=True):
        entry = Path(store) / f"{point_key(header, netlist)}-{code:02d}"
        entry.mkdir(parents=True, exist_ok=True)

        def compute():
            calls.append((code, Path(store)))
            step = trim.F0_SENSITIVITY * trim.LSB_FRACTION
            return {"f0_hz": f0_centre * (1 + step * (code - trim.CODE_CENTRE)), "q": 20.0}

        return shared_run(entry, "fit", compute, wait=wait), entry / "run"

    # and for the settling residue of the run in a folder
    def residue(folder):
        return 0.25

    monkeypatch.setattr(module, "shared_ringing", shared)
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

    code, residue = bench.shared_trim(first, netlist, tmp_path / "shared", tmp_path / "store")
    runs = len(calls)
    assert bench.shared_trim(second, netlist, tmp_path / "shared", tmp_path / "store") == (code, residue)
    assert residue == 0.25
    assert len(calls) == runs
    assert all(store == tmp_path / "store" for _, store in calls)


def test_another_netlist_runs_its_own_trim(tmp_path, monkeypatch):
    bench = load_script("benches/trim.py")
    calls = fake_runs(bench, monkeypatch, 2.51e6)
    header = write(tmp_path / "header.spice", ".temp 27\n.param vdd=1.8\n")
    netlist = write(tmp_path / "cells.spice", ".subckt ota_fc a b\n.ends\n")
    patched = write(tmp_path / "patched.spice", ".subckt ota_fc a b c\n.ends\n")

    bench.shared_trim(header, netlist, tmp_path / "shared", tmp_path / "store")
    runs = len(calls)
    bench.shared_trim(header, patched, tmp_path / "shared", tmp_path / "store")
    assert len(calls) > runs
    assert len(list((tmp_path / "shared").iterdir())) == 2


def test_likely_code_is_read_by_the_trim(tmp_path, monkeypatch):
    bench = load_script("benches/trim.py")
    netlist = write(tmp_path / "cells.spice", ".subckt ota_fc a b\n.ends\n")
    header = write(tmp_path / "header.spice", ".temp 27\n.param vdd=1.8\n")

    # the trim alone
    calls = fake_runs(bench, monkeypatch, 2.495e6)
    alone = bench.shared_trim(header, netlist, tmp_path / "alone", tmp_path / "alone_store")
    codes_alone = sorted(code for code, _ in calls)
    assert bench.LIKELY_CODE in codes_alone

    # the same trim after a waiting point ran the likely code
    calls.clear()
    assert bench.shared_ringing(bench.LIKELY_CODE, header, netlist, tmp_path / "store", wait=False)[0] is not None
    assert bench.shared_trim(header, netlist, tmp_path / "shared", tmp_path / "store") == alone
    assert sorted(code for code, _ in calls[1:]) == sorted(set(codes_alone) - {bench.LIKELY_CODE})


def test_waiting_point_runs_its_held_point_meanwhile(tmp_path, monkeypatch):
    bench = load_script("benches/trim.py")
    calls = fake_runs(bench, monkeypatch, 2.49e6)
    netlist = write(tmp_path / "cells.spice", ".subckt ota_fc a b\n.ends\n")
    header = write(tmp_path / "header.spice", ".temp 27\n.param vdd=1.8\n")
    held = []

    # hold the trim's lock as a first point would, then let a second point wait for it
    entry = tmp_path / "shared" / point_key(header, netlist, bench.RINGING_DECK)
    entry.mkdir(parents=True)
    with open(entry / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        waiting = threading.Thread(target=bench.shared_trim, args=(header, netlist, tmp_path / "shared", tmp_path / "store"),
                                   kwargs={"held_meanwhile": lambda: held.append("held")})
        waiting.start()
        for _ in range(200):
            if held:
                break
            time.sleep(0.01)
        assert held == ["held"]
        assert [code for code, _ in calls] == [bench.LIKELY_CODE]
        (entry / "result.json").write_text('{"code": 17, "residue_pct": 0.25}')
    waiting.join(10)

    # a point that finds the trim done runs nothing meanwhile
    held.clear()
    assert bench.shared_trim(header, netlist, tmp_path / "shared", tmp_path / "store",
                             held_meanwhile=lambda: held.append("held")) == (17, 0.25)
    assert held == []
