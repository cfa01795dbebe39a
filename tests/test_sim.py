"""Tests of the deck writer"""

import pytest

from chibiq import sim

DECK = """CHIBIQ test deck
.param code=16
.include $ROOT/ip/integ1.spice
.include $ROOT/ip/integ2.spice
.include $ROOT/benches/drive.spice
.end
"""


def write_cells(tmp_path, names):
    path = tmp_path / "cells.spice"
    path.write_text("".join(f"* {name}\n.SUBCKT {name} a b\n.ends {name}\n" for name in names))
    return path


def test_cells_in_the_netlist_replace_the_deck_includes(tmp_path):
    cells = write_cells(tmp_path, ["ota_fc", "integ1"])
    text = sim.deck_text(DECK, tmp_path / "header.spice", cells, {"code": 9})
    assert "ip/integ1.spice" not in text
    assert f".include {sim.ROOT}/ip/integ2.spice" in text
    assert f".include {sim.ROOT}/benches/drive.spice" in text
    assert ".param code=9" in text


def test_schematic_slices_stay_without_their_cells(tmp_path):
    cells = write_cells(tmp_path, ["ota_fc", "integ1_side"])
    text = sim.deck_text(DECK, tmp_path / "header.spice", cells)
    assert f".include {sim.ROOT}/ip/integ1.spice" in text
    assert f".include {sim.ROOT}/ip/integ2.spice" in text


def test_missing_netlist_is_an_error(tmp_path):
    with pytest.raises(sim.SimError, match="cannot read the cells"):
        sim.deck_text(DECK, tmp_path / "header.spice", tmp_path / "nothing.spice")


def test_options_follow_the_header(tmp_path):
    cells = write_cells(tmp_path, ["ota_fc"])
    header = tmp_path / "header.spice"
    lines = sim.deck_text(DECK, header, cells, options="reltol=5e-5").splitlines()
    assert lines.index(".option reltol=5e-5") == lines.index(f".include {header}") + 1
    assert not any(line.startswith(".option") for line in sim.deck_text(DECK, header, cells).splitlines())
