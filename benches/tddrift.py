"""CHIBIQ correction delay drift from the trim point"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from chibiq.clock import CLOCK_STORE, clock_figures  # noqa: E402
from chibiq.sim import SimError, header_at  # noqa: E402

TRIM_TEMP = 27
TRIM_VDD = 1.8
DELAYS = ("td_ns", "td2_ns")


def delays(header, netlist, store):
    # the clock generator deck at one point, run once a point with the clock generator bench
    found = clock_figures(header, netlist, store, log=lambda line: print(f"tddrift: {line}", flush=True))
    missing = [name for name in DELAYS if name not in found]
    if missing:
        raise SimError(f"{store}: the clock generator run gave no figure {', '.join(missing)}")
    return [found[name] for name in DELAYS]


def main():
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])

    # run the clock generator at this point, then at the trim point once a process
    store = folder.parents[1] / CLOCK_STORE
    trim_header = folder / "header_trim.spice"
    try:
        here = delays(header, netlist, store)
        trim_header.write_text(header_at(header.read_text(), TRIM_TEMP, TRIM_VDD))
        at_trim = delays(trim_header, netlist, store)
    except (SimError, OSError, ValueError) as error:
        print(f"tddrift: error: {error}", file=sys.stderr)
        return 1

    # report the larger move of the two phases
    moves = [now - then for now, then in zip(here, at_trim)]
    worst = max(moves, key=abs)
    print(f"tddrift: td {at_trim[0]:.3f} / {at_trim[1]:.3f} ns at the trim point, {here[0]:.3f} / {here[1]:.3f} ns here")
    print(f"td_drift_ns = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
