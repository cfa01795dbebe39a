"""Tests of the settling measurement"""

import math

import numpy as np
import pytest

from chibiq import fit, settle


def phase_record(tau_integrate, tau_correct, step=0.4, kick=0.01, periods=4, dt=0.05e-9):
    # one integrator: p rises at 1 ns, the correct window opens at 30.5 ns, p falls at 49 ns
    time = np.arange(0, periods * 100e-9, dt)
    local = time % 100e-9
    p = np.where((local > 1e-9) & (local < 49e-9), 1.8, 0.0)
    pc = np.where((local > 30.5e-9) & (local < 49.5e-9), 0.0, 1.8)

    # step by +-step in the integrate part, then move on by kick in the same sense
    value = np.empty_like(time)
    level = 0.0
    for period in range(periods):
        sense = (-1) ** period
        target = level + sense * step
        local_time = time - period * 100e-9
        now = (local_time >= 0) & (local_time < 100e-9)
        integrate = np.clip(local_time[now] - 1e-9, 0, 29.5e-9)
        reached = target - sense * step * np.exp(-integrate / tau_integrate)
        correct = np.clip(local_time[now] - 30.5e-9, 0, None)
        value[now] = reached + sense * kick * (1 - np.exp(-correct / tau_correct))
        level = target + sense * kick
    return time, value, p, pc


def test_settle_time_of_exponential():
    time = np.linspace(0, 50e-9, 50001)
    value = 0.4 * (1 - np.exp(-time / 3e-9))
    expected = 3e-9 * math.log(0.4 / 1e-3)
    assert settle.settle_time(time, value, 0, 50e-9) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("tau_integrate, tau_correct", [(3e-9, 1e-9), (1e-9, 3e-9)])
def test_windows_and_settling(tau_integrate, tau_correct):
    time, value, p, pc = phase_record(tau_integrate, tau_correct)
    worst, shortest = settle.settling(time, value, p, pc, 0.9)
    assert shortest["integrate"] == pytest.approx(28.5e-9, abs=0.1e-9)
    assert shortest["correct"] == pytest.approx(17.5e-9, abs=0.1e-9)
    assert worst["integrate"] == pytest.approx(tau_integrate * math.log(0.4 / 1e-3), rel=0.05)
    assert worst["correct"] == pytest.approx(tau_correct * math.log(0.01 / 1e-3), rel=0.05)


def test_slow_settling_reaches_window_end():
    time, value, p, pc = phase_record(20e-9, 1e-9)
    worst, shortest = settle.settling(time, value, p, pc, 0.9)
    # the last few tenths of a nanosecond lie within the band of the end value itself
    assert worst["integrate"] > 0.98 * shortest["integrate"]


def test_start_skips_early_phases():
    time, value, p, pc = phase_record(3e-9, 1e-9)
    assert len(settle.windows(time, p, pc, 0.9)) == 4
    assert len(settle.windows(time, p, pc, 0.9, start=150e-9)) == 2


def test_worst_margin_either_order():
    tight = ({"integrate": 27e-9, "correct": 5e-9}, {"integrate": 28e-9, "correct": 18e-9})
    loose = ({"integrate": 20e-9, "correct": 9e-9}, {"integrate": 28e-9, "correct": 11e-9})
    for results in ([tight, loose], [loose, tight]):
        margins = settle.worst_margins(results)
        assert margins["integrate"] == pytest.approx(1e-9)
        assert margins["correct"] == pytest.approx(2e-9)


def test_margins_printed(tmp_path, capsys):
    time, value, p, pc = phase_record(3e-9, 1e-9)
    path = tmp_path / "settle.txt"
    np.savetxt(path, np.column_stack([time, value, value, p, pc, p, pc]))
    assert settle.main([str(path)]) == 0
    out = capsys.readouterr().out
    integrate = 28.5 - 3 * math.log(0.4 / 1e-3)
    margin = float(out.split("integrate_margin_ns = ")[1].split()[0])
    assert margin == pytest.approx(integrate, abs=0.5)


def test_record_without_correct_window_fails():
    time, value, p, _ = phase_record(3e-9, 1e-9)
    with pytest.raises(fit.FitError, match="no whole phase"):
        settle.settling(time, value, p, np.full_like(time, 1.8), 0.9)


def test_garbled_record_fails(capsys):
    assert settle.main(["tests/cases/garbled_record.txt"]) == 1
    assert "not a number" in capsys.readouterr().err
