"""Routed gate-level netlist to a SPICE subcircuit of the kit's cells"""

import argparse
import os
import re
import sys
from pathlib import Path

KIT = Path("sky130A/libs.ref/sky130_fd_sc_hd")
KIT_SPICE = KIT / "spice" / "sky130_fd_sc_hd.spice"
KIT_LIBERTY = KIT / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
SUPPLY = "vdd"
GROUND = "vss"
POWER_PINS = {"VPWR": SUPPLY, "VPB": SUPPLY, "VGND": GROUND, "VNB": GROUND}
CONSTANTS = {"1'b0": GROUND, "1'b1": SUPPLY}
UNITS = {"F": 1.0, "PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "UF": 1e-6}


class NetlistError(ValueError):
    """A netlist, cell file or parasitics file that cannot be converted."""


# Verilog reading

def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def plain_name(token):
    # drop the escape of an escaped identifier, so \count[0] and count[0] compare equal
    token = token.strip()
    return token[1:] if token.startswith("\\") else token


def split_statements(body):
    statements = []
    current = []
    index = 0
    while index < len(body):
        char = body[index]
        # an escaped identifier runs to the next white space and may hold any character
        if char == "\\":
            end = index
            while end < len(body) and not body[end].isspace():
                end += 1
            current.append(body[index:end] + " ")
            index = end
            continue
        if char == ";":
            statements.append("".join(current).strip())
            current = []
        else:
            current.append(char)
        index += 1
    if "".join(current).strip():
        raise NetlistError(f"a statement has no closing semicolon: '{''.join(current).strip()[:60]}'")
    return [statement for statement in statements if statement]


def expand_bus(name, msb, lsb):
    step = -1 if msb >= lsb else 1
    return [f"{name}[{bit}]" for bit in range(msb, lsb + step, step)]


IDENTIFIER = r"(?:\\\S+(?=\s|$)\s*|[A-Za-z_][\w$]*)"
NET = rf"(?:{IDENTIFIER}(?:\s*\[\d+\])?|1'b[01])"


def parse_declaration(statement):
    match = re.fullmatch(r"(input|output|inout|wire)\s*(?:\[(\d+):(\d+)\])?\s*(.+)", statement, re.S)
    if match is None:
        return None
    kind, msb, lsb, names = match.groups()
    bits = []
    for name in names.split(","):
        name = plain_name(name)
        if not name:
            raise NetlistError(f"an empty name in '{statement[:60]}'")
        bits.extend(expand_bus(name, int(msb), int(lsb)) if msb is not None else [name])
    return kind, bits


def parse_instance(statement):
    match = re.fullmatch(rf"([A-Za-z_]\w*)\s+({IDENTIFIER})\s*\((.*)\)", statement, re.S)
    if match is None:
        raise NetlistError(f"not a declaration, assignment or cell instance: '{statement[:60]}'")
    cell, name, body = match.groups()
    pins = {}
    for pin, net in re.findall(rf"\.(\w+)\s*\(\s*({NET})?\s*\)", body):
        if pin in pins:
            raise NetlistError(f"instance {plain_name(name)}: pin {pin} is connected twice")
        if net:
            pins[pin] = plain_name(re.sub(r"\s+\[", "[", net))
    leftover = re.sub(rf"\.(\w+)\s*\(\s*({NET})?\s*\)", "", body).replace(",", "").strip()
    if leftover:
        raise NetlistError(f"instance {plain_name(name)}: cannot read '{leftover[:40]}'")
    return cell, plain_name(name), pins


def read_verilog(text):
    """The module's name, port bits, nets and instances, with assigned nets merged."""
    text = strip_comments(text)
    match = re.search(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if match is None:
        raise NetlistError("no module ... endmodule in the netlist")
    module, header, body = match.groups()
    if re.search(r"\bmodule\b", text[match.end():]):
        raise NetlistError("the netlist holds more than one module")
    header_ports = [plain_name(port) for port in header.split(",") if port.strip()]

    directions = {}
    ports = []
    nets = set()
    instances = []
    aliases = []
    for statement in split_statements(body):
        declaration = parse_declaration(statement)
        if declaration is not None:
            kind, bits = declaration
            if kind != "wire":
                ports.extend(bits)
                for bit in bits:
                    directions[bit] = kind
            nets.update(bits)
            continue
        assignment = re.fullmatch(rf"assign\s+({NET})\s*=\s*({NET})", statement, re.S)
        if assignment is not None:
            aliases.append(tuple(plain_name(re.sub(r"\s+\[", "[", side)) for side in assignment.groups()))
            continue
        if statement.startswith("assign"):
            raise NetlistError(f"cannot read the assignment '{statement[:60]}'")
        instances.append(parse_instance(statement))

    declared = {re.sub(r"\[\d+\]$", "", port) for port in ports}
    if set(header_ports) != declared:
        raise NetlistError(f"the port list {header_ports} does not match the declarations")
    return {"module": module, "ports": ports, "directions": directions, "nets": nets,
            "instances": instances, "aliases": aliases}


# kit cells

def read_subckts(text):
    """Each .subckt of a SPICE file: its port names and its text."""
    text = re.sub(r"\n\+", " ", text)
    cells = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends\b[^\n]*", text, re.S | re.M | re.I):
        name, ports, _ = match.groups()
        cells[name] = {"ports": ports.split(), "text": match.group(0)}
    return cells


def read_directions(text, cells):
    """Pin directions of the given cells from a Liberty file."""
    found = {}
    starts = [(match.start(), match.group(1)) for match in re.finditer(r'\bcell\s*\(\s*"?([\w$]+)"?\s*\)', text)]
    for number, (start, name) in enumerate(starts):
        if name not in cells:
            continue
        end = starts[number + 1][0] if number + 1 < len(starts) else len(text)
        block = text[start:end]
        pins = {}
        for pin in re.finditer(r'(?<![\w])pin\s*\(\s*"?(\w+)"?\s*\)\s*\{', block):
            direction = re.search(r'\bdirection\s*:\s*"?(\w+)"?', block[pin.end():])
            if direction is None:
                raise NetlistError(f"{name}: pin {pin.group(1)} has no direction")
            pins[pin.group(1)] = direction.group(1)
        found[name] = pins
    return found


# parasitics

def read_spef_caps(text):
    """Total capacitance of each net in farads, by plain net name."""
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\w+)\s*$", text, re.M)
    if unit is None or unit.group(2).upper() not in UNITS:
        raise NetlistError("the parasitics file has no readable *C_UNIT")
    scale = float(unit.group(1)) * UNITS[unit.group(2).upper()]

    names = {}
    section = re.search(r"^\*NAME_MAP\s*$(.*?)(?=^\*(?:PORTS|D_NET|POWER_NETS|GROUND_NETS)\b)", text, re.M | re.S)
    if section:
        for index, name in re.findall(r"^(\*\d+)\s+(\S+)\s*$", section.group(1), re.M):
            names[index] = name

    caps = {}
    for net, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)\s*$", text, re.M):
        name = names.get(net, net).replace("\\", "")
        try:
            caps[name] = float(value) * scale
        except ValueError:
            raise NetlistError(f"*D_NET {net}: '{value}' is not a capacitance") from None
    if not caps:
        raise NetlistError("the parasitics file has no *D_NET")
    return caps


# SPICE writing

def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name).lower()


class NodeNames:
    def __init__(self, ports):
        self.names = {}
        self.used = {SUPPLY, GROUND}
        for port in ports:
            self.add(port, spice_name(port.replace("[", "").replace("]", "")))

    def add(self, net, wanted):
        name = wanted
        count = 1
        while name in self.used:
            count += 1
            name = f"{wanted}_{count}"
        self.used.add(name)
        self.names[net] = name
        return name

    def __getitem__(self, net):
        if net in CONSTANTS:
            return CONSTANTS[net]
        if net not in self.names:
            self.add(net, "n_" + spice_name(net))
        return self.names[net]


def convert(verilog, cells, directions, caps=None):
    """The subcircuit text of the netlist and the port order it takes."""
    design = read_verilog(verilog)
    nets = design["nets"]

    # merge assigned nets, keeping a port's name
    merged = {}

    def root(net):
        while net in merged:
            net = merged[net]
        return net

    for left, right in design["aliases"]:
        for side in (left, right):
            if side not in nets and side not in CONSTANTS:
                raise NetlistError(f"assign names the undeclared net {side}")
        left, right = root(left), root(right)
        if left == right:
            continue
        if left in CONSTANTS and right in CONSTANTS:
            raise NetlistError(f"assign ties {left} to {right}")
        keep, drop = (left, right) if left in CONSTANTS or left in design["ports"] else (right, left)
        if drop in design["ports"] and keep in design["ports"]:
            raise NetlistError(f"assign joins the ports {left} and {right}")
        merged[drop] = keep

    nodes = NodeNames(design["ports"])
    lines = []
    used_cells = []
    for cell, name, pins in design["instances"]:
        if cell not in cells:
            raise NetlistError(f"instance {name}: no subcircuit {cell} among the kit's cells")
        if cell not in directions:
            raise NetlistError(f"instance {name}: no pin directions for {cell}")
        spice_ports = cells[cell]["ports"]
        for pin, net in pins.items():
            if pin not in spice_ports or pin in POWER_PINS:
                raise NetlistError(f"instance {name}: {cell} has no signal pin {pin}")
            if net not in nets and net not in CONSTANTS:
                raise NetlistError(f"instance {name}: pin {pin} is on the undeclared net {net}")

        # tie supplies, and give each open output a node of its own
        connections = []
        for pin in spice_ports:
            if pin in POWER_PINS:
                connections.append(POWER_PINS[pin])
            elif pin in pins:
                connections.append(nodes[root(pins[pin])])
            elif directions[cell].get(pin) == "output":
                connections.append(nodes.add(f"{name}/{pin}", spice_name(f"open_{name}_{pin}")))
            else:
                raise NetlistError(f"instance {name}: input {pin} of {cell} is not connected")
        lines.append(f"x{spice_name(name)} {' '.join(connections)} {cell}")
        if cell not in used_cells:
            used_cells.append(cell)

    # add each routed net's wire capacitance to ground
    if caps is not None:
        for net, value in sorted(caps.items()):
            if net not in nets:
                raise NetlistError(f"the parasitics name the net {net}, which the netlist does not hold")
            node = nodes[root(net)]
            if value > 0 and node not in (SUPPLY, GROUND):
                lines.append(f"cw_{spice_name(net)} {node} {GROUND} {value:.4e}")

    ports = [nodes[port] for port in design["ports"]] + [SUPPLY, GROUND]
    text = [f"* {design['module']} from its routed netlist", ""]
    for cell in used_cells:
        text.append(cells[cell]["text"])
        text.append("")
    text.append(f".subckt {design['module']} {' '.join(ports)}")
    text.extend(lines)
    text.append(f".ends {design['module']}")
    return "\n".join(text) + "\n", ports


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a routed netlist as a SPICE subcircuit of the kit's cells.")
    parser.add_argument("netlist", type=Path, help="gate-level Verilog of one flat module")
    parser.add_argument("--spef", type=Path, help="parasitics whose net capacitances are added to ground")
    parser.add_argument("--cells", type=Path, help="the kit's cell SPICE (default: from $PDK_ROOT)")
    parser.add_argument("--liberty", type=Path, help="a Liberty file of the kit's cells (default: from $PDK_ROOT)")
    parser.add_argument("--out", type=Path, required=True, help="SPICE file to write")
    args = parser.parse_args(argv)

    pdk = Path(os.environ.get("PDK_ROOT", ""))
    cells_path = args.cells or pdk / KIT_SPICE
    liberty_path = args.liberty or pdk / KIT_LIBERTY
    try:
        verilog = args.netlist.read_text()
        cells = read_subckts(cells_path.read_text())
        used = {cell for cell, _, _ in read_verilog(verilog)["instances"]}
        directions = read_directions(liberty_path.read_text(), used)
        caps = read_spef_caps(args.spef.read_text()) if args.spef else None
        text, ports = convert(verilog, cells, directions, caps)
    except (NetlistError, OSError) as error:
        print(f"netlist_spice: error: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    print(f"netlist_spice: {args.out}: ports {' '.join(ports)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
