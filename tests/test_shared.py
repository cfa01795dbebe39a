"""Tests of the runs shared by the points of one process"""

from pathlib import Path

import pytest

from chibiq.shared import point_key, shared_result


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
