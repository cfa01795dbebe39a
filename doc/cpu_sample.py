"""CPU time of each bench of a whole run, sampled from /proc

Runs beside a whole run (such as `.ci/run` in a clean clone) and reads, every few seconds, the user and
system CPU time of every process whose working folder lies under the run's tree. A process that runs in
a bench's folder (build/signoff/NAME/spec/BENCH/...) counts for that bench, any other for its command
name. A process is counted at its last sample, so each one loses at most one interval of CPU.
"""

import argparse
import json
import os
import sys
import time
from pathlib import Path

TICKS = os.sysconf("SC_CLK_TCK")


def read_process(pid):
    """(start ticks, CPU seconds, command, working folder) of a process, or None once it is gone."""
    try:
        stat = Path(f"/proc/{pid}/stat").read_text()
        cwd = os.readlink(f"/proc/{pid}/cwd")
    except OSError:
        return None
    # the command name is in parentheses and may hold spaces, so split after its closing one
    command = stat[stat.index("(") + 1:stat.rindex(")")]
    fields = stat[stat.rindex(")") + 2:].split()
    utime, stime, start = int(fields[11]), int(fields[12]), int(fields[19])
    return start, (utime + stime) / TICKS, command, cwd


def owner(cwd, command, root):
    """Bench, configuration step or command that a process's CPU counts for."""
    parts = Path(cwd).relative_to(root).parts
    if "spec" in parts and parts.index("spec") + 1 < len(parts):
        return parts[parts.index("spec") + 1]
    return command


def sample(root, seconds, stop):
    """Last CPU reading of every process under root, sampled until the stop file appears."""
    root = os.path.realpath(root)
    found = {}
    while not Path(stop).exists():
        for entry in os.listdir("/proc"):
            if not entry.isdigit():
                continue
            process = read_process(int(entry))
            if process is None:
                continue
            start, cpu, command, cwd = process
            if cwd != root and not cwd.startswith(root + os.sep):
                continue
            found[f"{entry}:{start}"] = (owner(cwd, command, root), cpu)
        time.sleep(seconds)
    return found


def totals(found):
    """Processes and CPU seconds of each owner."""
    sums = {}
    for name, cpu in found.values():
        count, total = sums.get(name, (0, 0.0))
        sums[name] = (count + 1, total + cpu)
    return sums


def table(sums, at_least=1.0):
    lines = ["| Bench or step | Processes | CPU (s) | Share |", "|---|---|---|---|"]
    total = sum(cpu for _, cpu in sums.values())
    shown = [(name, value) for name, value in sums.items() if value[1] >= at_least]
    for name, (count, cpu) in sorted(shown, key=lambda item: -item[1][1]):
        lines.append(f"| {name} | {count} | {cpu:.0f} | {cpu / total * 100:.1f}% |")
    rest = [value for value in sums.values() if value[1] < at_least]
    if rest:
        lines.append(f"| others under {at_least:g} s | {sum(c for c, _ in rest)} | "
                     f"{sum(cpu for _, cpu in rest):.0f} | |")
    lines.append(f"| all | {sum(c for c, _ in sums.values())} | {total:.0f} | 100% |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sample the CPU time of each bench of a whole run.")
    parser.add_argument("root", help="the tree the run works in, such as a clean clone")
    parser.add_argument("record", help="JSON file to write the readings to")
    parser.add_argument("--stop", required=True, help="sampling ends when this file appears")
    parser.add_argument("--every", type=float, default=2.0, help="seconds between samples")
    args = parser.parse_args(argv)
    if not Path(args.root).is_dir():
        print(f"cpu_sample: error: {args.root}: no such folder", file=sys.stderr)
        return 1
    found = sample(args.root, args.every, args.stop)
    Path(args.record).write_text(json.dumps(found, indent=0))
    print(table(totals(found)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
