"""Tests of the parallel-device merge of extracted netlists"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge_parallel  # noqa: E402

NETLIST = """* test
.subckt cell a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.8 as=0.2 ps=1.8 w=1 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.8 as=0.2 ps=1.8 w=1 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.8 as=0.2 ps=1.8 w=1 l=0.5
X3 a b sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X4 a b sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X5 b a sky130_fd_pr__cap_mim_m3_1 l=5 w=5
C0 a b 1e-15
C1 b a 2e-15
C2 a vss 3e-15
.ends cell
"""


def test_parallel_fingers_and_units_merge():
    print("merge_parallel: parallel fingers and units")
    out = merge_parallel.merge(NETLIST)
    lines = [line for line in out.splitlines() if line[:1] in "XC"]
    assert "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.8 as=0.2 ps=1.8 w=1 l=0.15 m=2 mult=2" in lines
    assert any(line.startswith("X2 ") and "m=" not in line for line in lines)
    assert "X3 a b sky130_fd_pr__cap_mim_m3_1 l=5 w=5 m=2 mult=2" in lines
    assert any(line.startswith("X5 b a ") for line in lines)
    assert "C0 a b 3e-15" in lines
    assert "C2 a vss 3e-15" in lines
    assert len(lines) == 6
    assert out.splitlines()[1].startswith(".subckt") and out.splitlines()[-1] == ".ends cell"


def test_garbled_device_fails():
    with pytest.raises(merge_parallel.NetlistError, match="kit model"):
        merge_parallel.merge(".subckt c a b\nX0 a b nothing\n.ends c\n")


def test_missing_file_fails(tmp_path, capsys):
    assert merge_parallel.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert "error" in capsys.readouterr().err


def test_fingers_with_unequal_junctions_keep_their_sums():
    print("merge_parallel: edge and inner fingers, one drawn the other way round")
    text = """.subckt cell a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.2 ps=1.8 w=1 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.0 as=0.1 ps=1.2 w=1 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.2 ps=1.8 w=2 l=0.15
.ends cell
"""
    lines = [line for line in merge_parallel.merge(text).splitlines() if line[:1] == "X"]
    # drain a: 0.1 + 0.1 over two fingers; source b: 0.2 + 0.3
    assert lines[0] == "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.25 ps=1.9 w=1 l=0.15 m=2 mult=2"
    assert lines[1] == "X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.2 ps=1.8 w=2 l=0.15"
    assert len(lines) == 2


def test_mosfet_without_junctions_fails():
    with pytest.raises(merge_parallel.NetlistError, match="no ps"):
        merge_parallel.merge(".subckt c a g\nX0 a g a a sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 w=1 l=0.15\n.ends c\n")
    with pytest.raises(merge_parallel.NetlistError, match="not a number"):
        merge_parallel.merge(".subckt c a g\nX0 a g a a sky130_fd_pr__nfet_01v8 ad=x pd=1 as=1 ps=1 w=1 l=0.15\n.ends c\n")
