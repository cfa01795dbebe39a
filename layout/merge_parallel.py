"""Merge parallel devices of an extracted netlist"""

import argparse
import re
import sys
from collections import OrderedDict

MOS = re.compile(r"sky130_fd_pr__[np]fet_")
MIM = re.compile(r"sky130_fd_pr__cap_mim_")


class NetlistError(ValueError):
    """A netlist line that cannot be merged."""


def logical_lines(text):
    # join continuation lines
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def split_device(line):
    fields = line.split()
    models = [i for i, field in enumerate(fields) if field.startswith("sky130_fd_pr__")]
    if len(models) != 1:
        raise NetlistError(f"no single kit model in '{line[:80]}'")
    index = models[0]
    params = OrderedDict()
    for field in fields[index + 1:]:
        name, sep, value = field.partition("=")
        if not sep:
            raise NetlistError(f"parameter without a value in '{line[:80]}'")
        params[name.lower()] = value
    if "m" in params or "mult" in params:
        raise NetlistError(f"device already multiplied in '{line[:80]}'")
    return fields[0], fields[1:index], fields[index], params


# Junction areas and perimeters, which the kit's MOSFET model takes linearly: fingers that differ
# only in these merge into one instance whose fingers carry their mean
JUNCTION = ("ad", "as", "pd", "ps")


def junction_sizes(name, params):
    sizes = {}
    for size in JUNCTION:
        if size not in params:
            raise NetlistError(f"{name}: no {size}; an extracted MOSFET gives its junctions")
        try:
            sizes[size] = float(params[size])
        except ValueError:
            raise NetlistError(f"{name}: {size}={params[size]} is not a number") from None
    return sizes


def merge(text):
    """Netlist text with parallel MOSFETs and MIM units as one instance each, capacitors summed.

    MOSFET fingers merge when they share model, gate, bulk, the pair of drain and source and
    every size but the junctions, whose sums the merged instance keeps.
    """
    devices = OrderedDict()
    capacitors = OrderedDict()
    out = []
    body_at = None
    for line in logical_lines(text):
        head = line[:1].upper()
        if head == "X":
            name, nodes, model, params = split_device(line)
            junctions = None
            if MOS.match(model):
                if len(nodes) != 4:
                    raise NetlistError(f"{name}: a MOSFET needs 4 nodes")
                drain, gate, source, bulk = nodes
                junctions = junction_sizes(name, params)
                channel = tuple((key, value) for key, value in params.items() if key not in JUNCTION)
                key = (model, frozenset((drain, source)), gate, bulk, channel)
            elif MIM.match(model):
                key = (model, tuple(nodes), tuple(params.items()))
            else:
                key = (name,)
            if key in devices:
                first = devices[key]
                first[3] += 1
                if junctions is not None:
                    # a finger drawn the other way round adds its drain junction to the source
                    if nodes[0] != first[1][0]:
                        junctions = {"ad": junctions["as"], "as": junctions["ad"],
                                     "pd": junctions["ps"], "ps": junctions["pd"]}
                    for size, value in junctions.items():
                        first[5][size] += value
            else:
                devices[key] = [name, nodes, model, 1, params, junctions]
                if body_at is None:
                    body_at = len(out)
        elif head == "C":
            fields = line.split()
            if len(fields) != 4:
                raise NetlistError(f"unexpected capacitor line '{line[:80]}'")
            key = frozenset(fields[1:3]) if fields[1] != fields[2] else None
            if key is None:
                continue
            try:
                value = float(fields[3])
            except ValueError:
                raise NetlistError(f"capacitor value not a number in '{line[:80]}'") from None
            if key in capacitors:
                capacitors[key][2] += value
            else:
                capacitors[key] = [fields[0], fields[1:3], value]
                if body_at is None:
                    body_at = len(out)
        else:
            out.append(line)

    if body_at is None:
        raise NetlistError("no device in the netlist")

    # write the merged devices where the first device stood
    body = []
    for name, nodes, model, count, params, junctions in devices.values():
        if junctions is not None and count > 1:
            # each of the count fingers gets the mean junction, so their sum is the drawn one
            params = OrderedDict((key, f"{junctions[key] / count:.6g}" if key in JUNCTION else value)
                                 for key, value in params.items())
        extra = [f"{key}={value}" for key, value in params.items()]
        if count > 1:
            extra += [f"m={count}", f"mult={count}"]
        body.append(" ".join([name, *nodes, model, *extra]))
    for name, nodes, value in capacitors.values():
        body.append(f"{name} {nodes[0]} {nodes[1]} {value:.6g}")
    return "\n".join(out[:body_at] + body + out[body_at:]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge parallel devices of an extracted netlist.")
    parser.add_argument("netlist")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            text = handle.read()
        merged = merge(text)
    except (OSError, NetlistError) as error:
        print(f"merge_parallel: error: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(merged)
    print(f"merge_parallel: {len(logical_lines(text))} lines in, {merged.count(chr(10))} lines out")
    return 0


if __name__ == "__main__":
    sys.exit(main())
