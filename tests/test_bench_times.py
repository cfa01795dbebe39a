"""Tests of the bench run times"""

import os

import pytest

from tests.scripts import load_script


def run(folder, start, seconds):
    folder.mkdir(parents=True)
    for name, stamp in (("run.sp", start), ("run.log", start + seconds)):
        (folder / name).write_text("")
        os.utime(folder / name, (stamp, stamp))


def test_runs_add_up_by_bench(tmp_path):
    times = load_script("doc/bench_times.py")
    run(tmp_path / "ringing" / "tt", 1000.0, 263.0)
    run(tmp_path / "ringing" / "ss_cold", 1000.0, 362.0)
    run(tmp_path / "trim" / "tt_temp_85_vdd_1.62" / "held", 2000.0, 40.0)
    run(tmp_path / "trim" / "trim_27c_1v8" / "key" / "trim16", 1500.0, 300.0)
    found = times.bench_times(tmp_path)
    assert found == {"ringing": (2, pytest.approx(625.0)), "trim": (2, pytest.approx(340.0))}
    rows = times.table(found).splitlines()
    assert rows[2].startswith("| ringing | 2 | 625 |")
    assert rows[3].startswith("| trim | 2 | 340 |")


def test_deck_without_log_fails(tmp_path):
    times = load_script("doc/bench_times.py")
    (tmp_path / "tone" / "tt").mkdir(parents=True)
    (tmp_path / "tone" / "tt" / "run.sp").write_text("")
    with pytest.raises(times.TimesError, match="no run.log"):
        times.bench_times(tmp_path)


def test_missing_folder_fails(tmp_path):
    times = load_script("doc/bench_times.py")
    with pytest.raises(times.TimesError, match="no sign-off spec folder"):
        times.bench_times(tmp_path / "spec")
