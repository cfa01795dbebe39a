"""CHIBIQ clock generator phases, edges and power, run once a point in the sign-off's store of clock runs"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from chibiq.clock import CLOCK_STORE, clock_figures  # noqa: E402
from chibiq.sim import SimError  # noqa: E402


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])

    # the deck benches/clkgen.sp; the delay drift bench runs it at the corners' own points too
    try:
        found = clock_figures(header, netlist, folder.parents[1] / CLOCK_STORE,
                              log=lambda line: print(f"clkgen: {line}", flush=True))
    except (SimError, OSError, ValueError) as error:
        print(f"clkgen: error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
