"""Tests of the pole-pair fit"""

import math

import numpy as np
import pytest

from chibiq import fit

FS = 10e6


def ringing(f0, q, count=60, amplitude=0.043, offset=0.0, phase=0.3):
    theta = 2 * math.pi * f0 / FS
    radius = math.exp(-theta / (2 * q))
    n = np.arange(count)
    return offset + amplitude * radius**n * np.cos(theta * n + phase)


@pytest.mark.parametrize("f0, q", [(2.5e6, 20.0), (2.45e6, 15.0), (2.55e6, 25.0), (1.25e6, 20.0), (2.5e6, 40.0)])
def test_known_pole_pair(f0, q):
    result = fit.fit_pole_pair(ringing(f0, q), FS)
    assert result["f0_hz"] == pytest.approx(f0, rel=1e-6)
    assert result["q"] == pytest.approx(q, rel=1e-4)


def test_halved_frequency_is_seen():
    full = fit.fit_pole_pair(ringing(2.5e6, 20), FS)["f0_hz"]
    half = fit.fit_pole_pair(ringing(1.25e6, 20), FS)["f0_hz"]
    assert full == pytest.approx(2 * half, rel=1e-6)
    assert full == pytest.approx(2.5e6, rel=1e-6)


def test_swapped_sign_keeps_the_pole():
    result = fit.fit_pole_pair(-ringing(2.48e6, 18), FS)
    assert result["f0_hz"] == pytest.approx(2.48e6, rel=1e-6)
    assert result["q"] == pytest.approx(18, rel=1e-4)


def test_q_ordering_both_ways():
    low = fit.fit_pole_pair(ringing(2.5e6, 10), FS)["q"]
    high = fit.fit_pole_pair(ringing(2.5e6, 20), FS)["q"]
    assert low == pytest.approx(10, rel=1e-4)
    assert high == pytest.approx(20, rel=1e-4)
    assert high == pytest.approx(2 * low, rel=1e-4)


def test_offset_does_not_bias_the_pole():
    # a 43 mV ringing on the largest allowed output offset, 15 mV
    result = fit.fit_pole_pair(ringing(2.5e6, 20, amplitude=0.043, offset=0.015), FS)
    assert result["f0_hz"] == pytest.approx(2.5e6, rel=1e-6)
    assert result["q"] == pytest.approx(20, rel=1e-4)
    assert result["offset"] == pytest.approx(0.015, rel=1e-4)


def test_negative_offset_and_other_frequency():
    result = fit.fit_pole_pair(ringing(2.46e6, 19, offset=-0.015), FS)
    assert result["f0_hz"] == pytest.approx(2.46e6, rel=1e-6)
    assert result["q"] == pytest.approx(19, rel=1e-4)


@pytest.mark.parametrize("drift, rate", [(0.02, 0.9), (-0.03, 0.8), (0.01, 0.97)])
def test_slow_drift_does_not_lower_q(drift, rate):
    # a common mode still settling after CLR, decaying under the ringing
    samples = ringing(2.49e6, 20, count=21) + 0.004 + drift * rate ** np.arange(21)
    result = fit.fit_pole_pair(samples, FS)
    assert result["f0_hz"] == pytest.approx(2.49e6, rel=1e-6)
    assert result["q"] == pytest.approx(20, rel=1e-4)
    assert result["drift_pole"] == pytest.approx(rate, rel=1e-4)


def test_drift_case_misread_by_two_poles():
    # the same record through a prediction without the drift pole reads Q well below 20
    x = ringing(2.5e6, 20, count=21) + 0.02 * 0.9 ** np.arange(21)
    rows = np.column_stack([x[1:-1], x[:-2], np.ones(x.size - 2)])
    (p1, p2, _), *_ = np.linalg.lstsq(rows, x[2:], rcond=None)
    radius = math.sqrt(-p2)
    angle = math.acos(p1 / (2 * radius))
    assert angle / (-2 * math.log(radius)) < 17
    assert fit.fit_pole_pair(x, FS)["q"] == pytest.approx(20, rel=1e-4)


def test_solver_noise_moves_the_fit_little():
    # 0.2 mV of seeded noise on a 43 mV ringing, about the solver error at the sign-off tolerance
    noise = np.random.default_rng(7).normal(0, 2e-4, 21)
    result = fit.fit_pole_pair(ringing(2.5e6, 20, count=21) + noise, FS)
    assert result["f0_hz"] == pytest.approx(2.5e6, rel=5e-4)
    assert result["q"] == pytest.approx(20, abs=1.0)


def test_truncated_record_fails():
    with pytest.raises(fit.FitError, match="at least 10"):
        fit.fit_pole_pair(ringing(2.5e6, 20, count=9), FS)


def test_growing_record_fails():
    theta = math.pi / 2
    samples = 1.05 ** np.arange(40) * np.cos(theta * np.arange(40))
    with pytest.raises(fit.FitError, match="grows"):
        fit.fit_pole_pair(samples, FS)


def test_decay_without_oscillation_fails():
    samples = 0.01 + 0.05 * 0.7 ** np.arange(40) + 0.02 * 0.4 ** np.arange(40)
    with pytest.raises(fit.FitError, match="oscillate"):
        fit.fit_pole_pair(samples, FS)


def test_constant_record_fails():
    with pytest.raises(fit.FitError, match="does not ring"):
        fit.fit_pole_pair(np.full(40, 0.9), FS)


def write_record(path, f0, q, offset=0.0, step=0.5e-9, periods=80, amplitude=0.05):
    # hold each sample through the phase, as a switched-capacitor output does
    time = np.arange(0, periods * 100e-9, step)
    index = np.floor(time / 100e-9).astype(int)
    value = ringing(f0, q, count=periods, amplitude=amplitude, offset=offset)[index]
    phase = np.where((time % 100e-9) >= 52e-9, 1.8, 0.0)
    np.savetxt(path, np.column_stack([time, value, phase]))


def test_record_sampled_at_phase_end(tmp_path):
    path = tmp_path / "ring.txt"
    write_record(path, 2.47e6, 21, offset=0.004)
    result = fit.fit_record(path, FS)
    assert result["samples"] == 79
    assert result["f0_hz"] == pytest.approx(2.47e6, rel=1e-5)
    assert result["q"] == pytest.approx(21, rel=1e-3)


def test_record_case_file():
    result = fit.fit_record("tests/cases/ringing_2p52mhz_q18.txt", FS)
    assert result["f0_hz"] == pytest.approx(2.52e6, rel=1e-5)
    assert result["q"] == pytest.approx(18, rel=1e-3)


def test_garbled_file_fails():
    with pytest.raises(fit.FitError, match="not a number"):
        fit.load_record("tests/cases/garbled_record.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(fit.FitError, match="cannot read"):
        fit.load_record(tmp_path / "absent.txt")


def test_short_record_file_fails(tmp_path):
    path = tmp_path / "short.txt"
    write_record(path, 2.5e6, 20, periods=10)
    with pytest.raises(fit.FitError, match="at least 10"):
        fit.fit_record(path, FS)


def test_record_shorter_than_the_count_fails(tmp_path):
    path = tmp_path / "short.txt"
    write_record(path, 2.5e6, 20, periods=14)
    assert fit.fit_record(path, FS, count=12)["samples"] == 12
    with pytest.raises(fit.FitError, match="13 samples after the start, 14 asked for"):
        fit.fit_record(path, FS, count=14)


def test_command_line_reports_error(tmp_path, capsys):
    assert fit.main(["tests/cases/garbled_record.txt"]) == 1
    assert "not a number" in capsys.readouterr().err
    path = tmp_path / "ring.txt"
    write_record(path, 2.5e6, 20)
    assert fit.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "f0_mhz = 2.500000" in out
    assert "q = 20.00" in out


def stepped_record(path, share, count=20):
    """Four-column record: the output steps through a ringing at each falling edge of the phase,
    and X holds share of the step just taken."""
    levels = ringing(2.5e6, 20, count=count + 1)
    time = np.arange(0, (count + 1) * 100e-9, 0.5e-9)
    period = np.floor(time / 100e-9).astype(int)
    phase = np.where((time % 100e-9) < 50e-9, 1.8, 0.0)
    value = levels[period]
    steps = np.diff(levels, prepend=levels[0])
    residue = share * steps[period]
    np.savetxt(path, np.column_stack([time, value, phase, residue]))
    return path


@pytest.mark.parametrize("share", [0.0, 0.002, -0.005])
def test_residue_of_a_known_share(tmp_path, share):
    path = stepped_record(tmp_path / "ring.txt", share)
    assert fit.input_residue(path, start=0.0, count=14) == pytest.approx(share, abs=1e-9)


def test_residue_needs_a_fourth_column(tmp_path):
    path = tmp_path / "ring.txt"
    data = np.loadtxt(stepped_record(tmp_path / "four.txt", 0.001))
    np.savetxt(path, data[:, :3])
    with pytest.raises(fit.FitError, match="expected 4 columns"):
        fit.input_residue(path)


def test_residue_of_a_still_output_is_an_error(tmp_path):
    time = np.arange(0, 2e-6, 0.5e-9)
    phase = np.where((time % 100e-9) < 50e-9, 1.8, 0.0)
    path = tmp_path / "ring.txt"
    np.savetxt(path, np.column_stack([time, np.zeros_like(time), phase, np.zeros_like(time)]))
    with pytest.raises(fit.FitError, match="does not move"):
        fit.input_residue(path)


def reference_record(path, kicks, count=16):
    """Five-column record whose reference level takes one kick, decaying, in each period."""
    time = np.arange(0, count * 100e-9, 0.25e-9)
    period = np.floor(time / 100e-9).astype(int)
    phase = np.where((time % 100e-9) < 50e-9, 1.8, 0.0)
    since = time % 100e-9
    level = 0.93 + np.array(kicks)[period % len(kicks)] * np.exp(-since / 5e-9)
    value = ringing(2.5e6, 20, count=count)[period]
    np.savetxt(path, np.column_stack([time, value, phase, np.zeros_like(time), level]))
    return path


@pytest.mark.parametrize("kicks, largest", [([0.1e-3, 0.3e-3], 0.3e-3), ([0.3e-3, -0.1e-3], 0.3e-3), ([-0.2e-3], 0.2e-3)])
def test_reference_move_takes_the_worst_period(tmp_path, kicks, largest):
    path = reference_record(tmp_path / "ring.txt", kicks)
    assert fit.reference_move(path, start=0.0, count=12) == pytest.approx(largest, rel=0.02)


def test_reference_move_of_a_still_level_is_zero(tmp_path):
    path = reference_record(tmp_path / "ring.txt", [0.0])
    assert fit.reference_move(path) == pytest.approx(0.0, abs=1e-12)


def test_reference_move_needs_a_fifth_column(tmp_path):
    path = stepped_record(tmp_path / "ring.txt", 0.001)
    with pytest.raises(fit.FitError, match="expected 5 columns"):
        fit.reference_move(path)


def test_reference_move_needs_a_whole_period(tmp_path):
    path = reference_record(tmp_path / "ring.txt", [0.1e-3], count=3)
    with pytest.raises(fit.FitError, match="a period needs two"):
        fit.reference_move(path, start=250e-9)
