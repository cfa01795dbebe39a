"""CHIBIQ trim range: f0 at every code"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from chibiq.forked import forked_ringing  # noqa: E402
from chibiq.sim import SimError  # noqa: E402

# Six copies at once, not eight, because in the whole run they share the 8 cores with the other benches,
# and eight runs left 15 on the machine while the power-up waited for a worker.
WORKERS = 6

# The runs take the sign-off's reltol of 1e-4. At 5e-5 the transient operating point of the filter
# with the boosted lines failed at some codes (one of 32 in a whole run, four of twelve in a single one),
# and at 2e-4 the f0 of codes 0 to 5 moved by up to 0.009% and a step by up to 0.017%.
OPTIONS = None


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])

    # run the 32 codes from one start, a few copies at once
    try:
        fits = forked_ringing(range(32), header, netlist, folder, WORKERS, OPTIONS)
    except SimError as error:
        print(f"trimrange: error: {error}", file=sys.stderr)
        return 1
    f0 = [fits[code]["f0_hz"] for code in range(32)]
    for code in range(32):
        print(f"trimrange: code {code:2d} f0 {f0[code] / 1e6:.5f} MHz")

    # report the ends against code 16 and the largest step
    steps = [(f0[code + 1] / f0[code] - 1) * 100 for code in range(31)]
    print(f"low_pct = {(f0[0] / f0[16] - 1) * 100:.4f}")
    print(f"high_pct = {(f0[31] / f0[16] - 1) * 100:.4f}")
    print(f"step_max_pct = {max(steps):.4f}")
    print(f"step_min_pct = {min(steps):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
