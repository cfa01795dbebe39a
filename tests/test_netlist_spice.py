"""Tests of the routed netlist to SPICE converter"""

import os
from pathlib import Path

import pytest

from flow import netlist_spice
from flow.netlist_spice import NetlistError

CASES = Path(__file__).parent / "cases"
NETLIST = (CASES / "netlist_small.v").read_text()

CELLS = """* made-up cells with the kit's pin names
.subckt lib__inv A VGND VNB VPB VPWR Y
xn Y A VGND VNB nfet w=0.42 l=0.15
xp Y A VPWR VPB pfet w=0.84 l=0.15
.ends
.subckt lib__dff CLK D RESET_B VGND VNB VPB
+ VPWR Q
xq Q D VGND VNB nfet w=0.42 l=0.15
.ends
.subckt lib__tie VGND VNB VPB VPWR HI LO
.ends
"""

LIBERTY = """library (made_up) {
  cell ("lib__inv") {
    pg_pin ("VPWR") { pg_type : "primary_power"; }
    pin ("A") { direction : "input"; capacitance : 0.002; }
    pin ("Y") { direction : "output"; function : "(!A)"; }
  }
  cell ("lib__dff") {
    pin ("CLK") { direction : "input"; }
    pin ("D") { direction : "input"; }
    pin ("Q") { direction : "output"; }
    pin ("RESET_B") { direction : "input"; }
  }
  cell ("lib__tie") {
    pin ("HI") { direction : "output"; }
    pin ("LO") { direction : "output"; }
  }
}
"""

SPEF = """*SPEF "ieee 1481-1999"
*DESIGN "ctrl"
*T_UNIT 1 NS
*C_UNIT 1 {unit}
*R_UNIT 1 OHM

*NAME_MAP
*1 CLK
*2 state\\[0\\]
*3 n1

*D_NET *1 0.004
*CONN
*END

*D_NET *2 0.0025
*END

*D_NET *3 0.001
*END
"""


def convert(netlist=NETLIST, spef=None):
    cells = netlist_spice.read_subckts(CELLS)
    directions = netlist_spice.read_directions(LIBERTY, set(cells))
    caps = netlist_spice.read_spef_caps(spef) if spef is not None else None
    return netlist_spice.convert(netlist, cells, directions, caps)


def instance_lines(text):
    body = text.split(".subckt ctrl", 1)[1]
    return [line for line in body.splitlines() if line.startswith(("x", "c"))]


def test_ports_follow_the_module_with_supplies_last():
    text, ports = convert()
    assert ports == ["clk", "q1", "q0", "d", "vdd", "vss"]
    assert ".subckt ctrl clk q1 q0 d vdd vss" in text


def test_instances_take_power_pins_and_merged_nets():
    text, _ = convert()
    assert instance_lines(text) == [
        "xtie__1 vss vss vdd vdd n_tie open_tie__1_lo lib__tie",
        "xstate_0___dff_ clk d n_tie vss vss vdd vdd q0 lib__dff",
        "x_1_ q0 vss vss vdd vdd q1 lib__inv",
        "x_2_ vss vss vss vdd vdd n_hold lib__inv",
    ]


def test_used_cells_are_copied_once():
    text, _ = convert()
    assert text.count(".subckt lib__inv ") == 1
    assert text.count(".subckt lib__dff ") == 1
    assert "+ VPWR Q" not in text


def test_wire_capacitance_in_picofarads():
    text, _ = convert(spef=SPEF.format(unit="PF"))
    caps = {line.split()[0]: (line.split()[1], float(line.split()[3]))
            for line in instance_lines(text) if line.startswith("c")}
    assert caps == {"cw_clk": ("clk", pytest.approx(4e-15)), "cw_n1": ("q1", pytest.approx(1e-15)),
                    "cw_state_0_": ("q0", pytest.approx(2.5e-15))}


def test_wire_capacitance_in_femtofarads():
    text, _ = convert(spef=SPEF.format(unit="FF"))
    line = next(line for line in instance_lines(text) if line.startswith("cw_clk "))
    assert float(line.split()[3]) == pytest.approx(4e-18)


@pytest.mark.parametrize("change, message", [
    (("lib__inv _1_", "lib__nand _1_"), "no subcircuit lib__nand"),
    ((".Y(n1)", ".Z(n1)"), "no signal pin Z"),
    ((".Y(n1)", ".VPWR(n1)"), "no signal pin VPWR"),
    ((".D(D),", ""), "input D of lib__dff is not connected"),
    ((".Y(hold)", ".Y(other)"), "undeclared net other"),
    ((".Y(hold));", ".Y(hold))"), "not a declaration"),
    (("endmodule", ""), "no module"),
    (("assign Q[0] = \\state[0] ;", "assign Q[0] = Q[1];"), "joins the ports"),
    (("output [1:0] Q;", "output [1:0] R;"), "does not match"),
])
def test_garbled_netlist_fails(change, message):
    old, new = change
    assert old in NETLIST
    with pytest.raises(NetlistError, match=message):
        convert(NETLIST.replace(old, new, 1))


def test_parasitics_of_an_unknown_net_fail():
    with pytest.raises(NetlistError, match="does not hold"):
        convert(spef=SPEF.format(unit="PF").replace("*3 n1", "*3 n9"))


@pytest.mark.parametrize("spef", [SPEF.replace("*C_UNIT 1 {unit}\n", ""), SPEF.format(unit="XF"),
                                  SPEF.format(unit="PF").replace("0.004", "four"), "*SPEF\n*C_UNIT 1 PF\n"])
def test_garbled_parasitics_fail(spef):
    with pytest.raises(NetlistError):
        netlist_spice.read_spef_caps(spef)


def test_kit_flip_flop_pin_order():
    kit = Path(os.environ["PDK_ROOT"]) / netlist_spice.KIT_SPICE
    cells = netlist_spice.read_subckts(kit.read_text())
    assert cells["sky130_fd_sc_hd__dfrtp_1"]["ports"] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]


def test_missing_netlist_exits_non_zero(tmp_path):
    assert netlist_spice.main([str(tmp_path / "absent.v"), "--out", str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
