"""Tests of the clock generator runs that the clock generator and delay drift benches share"""

from pathlib import Path

import pytest

from chibiq import clock
from chibiq.sim import SimError


def fake_run(calls, text):
    # stand in for ngspice: write the log that the deck would print
    def run(deck, folder):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.log").write_text(text)
        calls.append(folder)
        return folder
    return run


def test_same_point_runs_once(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(clock, "run_deck", fake_run(calls, "clkgen: phase timing\ntd_ns = 0.5\ntd2_ns = 0.6\n"))
    corner = tmp_path / "corner.spice"
    point = tmp_path / "point.spice"
    corner.write_text("* run at ss_cold\n.temp -40\n.param vdd=1.62\n")
    point.write_text("* run at ss, 1.62 V, -40 C\n.temp -40\n.param vdd=1.62\n")
    cells = tmp_path / "clkgen.spice"
    cells.write_text("* The cells of bench clkgen\n.subckt clkgen clk\n.ends\n")
    copy = tmp_path / "tddrift.spice"
    copy.write_text("* The cells of bench tddrift\n.subckt clkgen clk\n.ends\n")

    first = clock.clock_figures(corner, cells, tmp_path / "store", log=lambda line: None)
    second = clock.clock_figures(point, copy, tmp_path / "store", log=lambda line: None)
    assert first == second == {"td_ns": 0.5, "td2_ns": 0.6}
    assert len(calls) == 1


def test_run_without_figures_fails(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(clock, "run_deck", fake_run(calls, "clkgen: phase timing\n"))
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt clkgen clk\n.ends\n")

    with pytest.raises(SimError, match="no figures"):
        clock.clock_figures(header, netlist, tmp_path / "store", log=lambda line: None)
    assert not list((tmp_path / "store").glob("*/result.json"))
