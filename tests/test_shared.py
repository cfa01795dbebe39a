"""Tests of the runs shared by the points of one process"""

import threading
from pathlib import Path

import pytest

from chibiq.shared import deck_key, point_key, shared_result, shared_run


def write(path, text):
    path.write_text(text)
    return path


def test_same_inputs_run_once(tmp_path):
    header = write(tmp_path / "header.spice", "* tt temp=-40 vdd=1.62\n.temp 27\n.param vdd=1.8\n")
    other = write(tmp_path / "other.spice", "* tt temp=85 vdd=1.98\n.temp 27\n.param vdd=1.8\n")
    deck = write(tmp_path / "deck.sp", "title\n.end\n")
    calls = []

    # count the runs behind each result
    def compute(entry):
        calls.append(Path(entry))
        return [32.5, 32.6]

    first = shared_result(tmp_path / "shared", point_key(header, deck), compute, log=lambda line: None)
    second = shared_result(tmp_path / "shared", point_key(other, deck), compute, log=lambda line: None)
    assert first == second == [32.5, 32.6]
    assert len(calls) == 1


def test_another_header_runs_again(tmp_path):
    header = write(tmp_path / "header.spice", ".temp 27\n.param vdd=1.8\n")
    slow = write(tmp_path / "slow.spice", ".include corners/ss.spice\n.temp 27\n.param vdd=1.8\n")
    deck = write(tmp_path / "deck.sp", "title\n.end\n")
    results = iter([[32.5], [33.1]])

    first = shared_result(tmp_path, point_key(header, deck), lambda entry: next(results), log=lambda line: None)
    second = shared_result(tmp_path, point_key(slow, deck), lambda entry: next(results), log=lambda line: None)
    assert (first, second) == ([32.5], [33.1])


def test_missing_file_fails(tmp_path):
    header = write(tmp_path / "header.spice", ".temp 27\n")
    with pytest.raises(OSError):
        point_key(header, tmp_path / "missing.sp")


def test_waiting_point_works_meanwhile(tmp_path):
    started, release = threading.Event(), threading.Event()
    calls = []

    # hold the lock in a first point until the second has done its spare work
    def first(entry):
        started.set()
        release.wait(10)
        return {"code": 17}

    def second(entry):
        calls.append("second")
        return {"code": 99}

    def meanwhile(entry):
        calls.append("meanwhile")
        release.set()

    worker = threading.Thread(target=shared_result, args=(tmp_path, "key", first), kwargs={"log": lambda line: None})
    worker.start()
    assert started.wait(10)
    result = shared_result(tmp_path, "key", second, log=lambda line: None, meanwhile=meanwhile)
    worker.join(10)
    assert result == {"code": 17}
    assert calls == ["meanwhile"]


def test_free_lock_skips_meanwhile(tmp_path):
    calls = []
    result = shared_result(tmp_path, "key", lambda entry: [1.5], log=lambda line: None,
                           meanwhile=lambda entry: calls.append(entry))
    assert result == [1.5]
    assert calls == []


def test_run_without_waiting_is_read_back(tmp_path):
    calls = []

    # a run made without waiting records its result, and a waiting point reads it
    assert shared_run(tmp_path, "code17", lambda: 2.4983e6, wait=False) == 2.4983e6
    assert shared_run(tmp_path, "code17", lambda: calls.append(1) or 2.5e6) == 2.4983e6
    assert shared_run(tmp_path, "code17", lambda: calls.append(2) or 2.5e6, wait=False) is None
    assert calls == []


def test_run_without_waiting_leaves_a_name_in_hand(tmp_path):
    started, release = threading.Event(), threading.Event()

    def slow():
        started.set()
        release.wait(10)
        return 2.5029e6

    worker = threading.Thread(target=shared_run, args=(tmp_path, "code18", slow))
    worker.start()
    assert started.wait(10)
    assert shared_run(tmp_path, "code18", lambda: 1.0, wait=False) is None
    release.set()
    worker.join(10)
    assert shared_run(tmp_path, "code18", lambda: 1.0) == 2.5029e6


def test_decks_of_two_benches_share_a_key(tmp_path):
    # copies of one header and one netlist in each bench's folder
    for bench, title in (("trim", "* tt temp=85 vdd=1.98"), ("trimrange", "* tt")):
        folder = tmp_path / bench
        folder.mkdir()
        write(folder / "header.spice", f"{title}\n.temp 27\n.param vdd=1.8\n")
        write(folder / "cells.spice", f"* The cells of bench {bench}\n.subckt ota_fc a b\n.ends\n")

    def deck(bench, code=16, cells="cells.spice"):
        folder = tmp_path / bench
        return f"CHIBIQ step ringing\n.include {folder / 'header.spice'}\n.include {folder / cells}\n.param code={code}\n.end\n"

    assert deck_key(deck("trim")) == deck_key(deck("trimrange"))
    assert deck_key(deck("trim")) != deck_key(deck("trim", code=17))

    # another netlist, or one that is missing, is not the same run
    write(tmp_path / "trim" / "patched.spice", ".subckt ota_fc a b c\n.ends\n")
    assert deck_key(deck("trim", cells="patched.spice")) != deck_key(deck("trim"))
    with pytest.raises(OSError):
        deck_key(deck("trim", cells="missing.spice"))
