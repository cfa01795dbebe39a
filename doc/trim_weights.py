"""Trim bit weights of the drawn int1 slice, and the f0 step of every code that they give

Each bit's weight in the differential feedback capacitor D is its MIM units plus the
extracted capacitance from its bottom plate to its own summing node, less that to the
other side's summing node: a cleared bit's bottom plate sits on its own side's output,
which moves against the other side's. Int2 is taken as drawn to the schematic, with
binary weights. f0 moves as (D1 D2)^-0.66 at fs/4 (chibiq.trim.F0_SENSITIVITY / 2 each).
"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from chibiq.trim import CODE_CENTRE, CODE_MAX, D_CENTRE_FF, F0_SENSITIVITY, UNIT_FF  # noqa: E402

BITS = 5
EXPONENT = F0_SENSITIVITY / 2  # f0 against D of one integrator
SIDES = {"a": ("ya", "yb"), "b": ("yb", "ya")}
NODE = re.compile(r"^xs([ab])_xtrim_bottom(\d)$", re.I)


class WeightsError(ValueError):
    """A netlist from which the bit weights cannot be read."""


def couplings(path):
    """Summed capacitance in fF from each side's trim bottom plate to every other net."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise WeightsError(f"{path}: cannot read the netlist ({error.strerror})") from None
    found = {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) < 4 or not fields[0][0] in "cC":
            continue
        try:
            value = float(fields[3])
        except ValueError:
            raise WeightsError(f"{path}:{number}: capacitor value '{fields[3]}' is not a number") from None
        for node, other in ((fields[1], fields[2]), (fields[2], fields[1])):
            match = NODE.match(node)
            if match:
                key = (match.group(1).lower(), int(match.group(2)), other.lower())
                found[key] = found.get(key, 0.0) + value * 1e15
    for side in SIDES:
        for bit in range(BITS):
            if not any(key[:2] == (side, bit) for key in found):
                raise WeightsError(f"{path}: no capacitor on the bottom plate of side {side}, bit {bit}")
    return found


def summing_node(found, bit, which):
    """Mean over both sides of a bit's coupling to its own (0) or the other side's (1) summing node."""
    return sum(found.get((side, bit, nodes[which]), 0.0) for side, nodes in SIDES.items()) / len(SIDES)


def weights(found):
    """Differential weight of each bit in fF, the mean of both sides."""
    return [(1 << bit) * UNIT_FF + summing_node(found, bit, 0) - summing_node(found, bit, 1) for bit in range(BITS)]


def steps(drawn):
    """f0 step in percent from each code to the next, int1 with the drawn weights."""
    binary = [(1 << bit) * UNIT_FF for bit in range(BITS)]
    # every trim bit set leaves none in the feedback; code 16 keeps the four low bits in it
    base = D_CENTRE_FF - (CODE_MAX - CODE_CENTRE) * UNIT_FF

    def capacitor(weight, code):
        return base + sum(weight[bit] for bit in range(BITS) if not (code >> bit) & 1)

    f0 = [(capacitor(drawn, code) * capacitor(binary, code)) ** -EXPONENT for code in range(CODE_MAX + 1)]
    return [(f0[code + 1] / f0[code] - 1) * 100 for code in range(CODE_MAX)]


def report(found):
    drawn = weights(found)
    step = steps(drawn)
    mean = sum(step) / len(step)
    lines = ["| Bit | MIM (fF) | Own summing node (fF) | Other summing node (fF) | Weight (fF) | Weight / bit 0 |",
             "|---|---|---|---|---|---|"]
    for bit in range(BITS):
        lines.append(f"| {bit} | {(1 << bit) * UNIT_FF:.2f} | {summing_node(found, bit, 0):.2f} "
                     f"| {summing_node(found, bit, 1):.2f} | {drawn[bit]:.2f} | {drawn[bit] / drawn[0]:.3f} |")
    lines += ["", "| Codes | f0 step (%) | Step / mean |", "|---|---|---|"]
    for code in sorted(range(CODE_MAX), key=lambda c: -step[c])[:8]:
        lines.append(f"| {code} to {code + 1} | {step[code]:.4f} | {step[code] / mean:.3f} |")
    lines.append(f"| mean | {mean:.4f} | 1 |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim bit weights of the drawn int1 slice and the f0 steps.")
    parser.add_argument("netlist", help="extracted int1, such as build/extracted/integ1_merged.spice")
    args = parser.parse_args(argv)
    try:
        print(report(couplings(args.netlist)))
    except WeightsError as error:
        print(f"trim_weights: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
