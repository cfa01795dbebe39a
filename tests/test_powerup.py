"""Tests of the power-up bench's sequence and code readout"""

import numpy as np
import pytest

from benches import powerup
from benches.powerup import BenchError

VDD = 1.8
STEP_S = 0.1e-9


def record(edges_to_release=32, code=15, release_s=0.425e-6, moving_bit=None):
    # supply ramp, clock from 0.25 us, RST_N release, CLR falling after a clock edge
    time = np.arange(0, 5.08e-6, STEP_S)
    vdd = np.clip(time / powerup.RAMP_S, 0, 1) * VDD
    phase = (time - powerup.CLOCK_START_S) % 100e-9
    clk = np.where((time >= powerup.CLOCK_START_S) & (phase < 50e-9), VDD, 0.0)
    rst_n = np.where(time >= release_s, VDD, 0.0)
    first_edge = powerup.CLOCK_START_S + np.ceil((release_s - powerup.CLOCK_START_S) / 100e-9) * 100e-9
    clear_end = first_edge + (edges_to_release - 1) * 100e-9 + 0.5e-9
    clr = np.where(time < clear_end, vdd, 0.0)
    logic = {"time": time, "clk": clk, "rst_n": rst_n, "clr": clr, "vdd": vdd}
    for bit in range(5):
        logic[f"trim{bit}"] = np.full_like(time, VDD if (code >> bit) & 1 else 0.0)
    if moving_bit is not None:
        logic[f"trim{moving_bit}"] = np.where(time > 4.0e-6, VDD - logic[f"trim{moving_bit}"], logic[f"trim{moving_bit}"])
    return logic


def test_counts_the_edges_of_the_clear():
    release, clear_end, cycles, clr_in_reset = powerup.sequence(record(), VDD)
    assert release == pytest.approx(0.425e-6, abs=1e-9)
    assert clear_end == pytest.approx(0.45e-6 + 31 * 100e-9 + 0.5e-9, abs=1e-9)
    assert cycles == 32
    assert clr_in_reset == pytest.approx(VDD, abs=0.01)


@pytest.mark.parametrize("edges", [16, 31, 33, 40])
def test_counts_a_short_or_long_clear(edges):
    assert powerup.sequence(record(edges_to_release=edges), VDD)[2] == edges


def test_a_release_just_before_an_edge_counts_that_edge():
    assert powerup.sequence(record(release_s=0.449e-6), VDD)[2] == 32


def test_reset_released_twice_fails():
    logic = record()
    logic["rst_n"] = np.where((logic["time"] > 1e-6) & (logic["time"] < 1.1e-6), 0.0, logic["rst_n"])
    with pytest.raises(BenchError, match="rose 2 times"):
        powerup.sequence(logic, VDD)


def test_clear_that_never_falls_fails():
    logic = record()
    logic["clr"] = logic["vdd"].copy()
    with pytest.raises(BenchError, match="never fell"):
        powerup.sequence(logic, VDD)


@pytest.mark.parametrize("code", [0, 1, 15, 16, 21, 31])
def test_reads_each_bit_at_its_weight(code):
    instants = np.linspace(3.7e-6, 5.0e-6, 14)
    assert powerup.code_at(record(code=code), instants, VDD) == code


def test_a_bit_between_the_rails_fails():
    logic = record(code=15)
    logic["trim2"] = np.full_like(logic["time"], 0.9)
    with pytest.raises(BenchError, match="TRIM2 sits at 0.900 V"):
        powerup.code_at(logic, [3.7e-6], VDD)


def test_a_code_that_moves_during_the_ringing_fails():
    with pytest.raises(BenchError, match="moves"):
        powerup.code_at(record(code=15, moving_bit=4), np.linspace(3.7e-6, 5.0e-6, 14), VDD)


def test_garbled_logic_record_fails(tmp_path):
    path = tmp_path / "logic.txt"
    path.write_text("0 1 2\n1e-9 x 3\n")
    with pytest.raises(BenchError):
        powerup.read_logic(path)
    path.write_text("\n".join("0 1 2 3" for _ in range(200)))
    with pytest.raises(BenchError, match="10 columns"):
        powerup.read_logic(path)
    with pytest.raises(BenchError):
        powerup.read_logic(tmp_path / "absent.txt")
