"""CHIBIQ trim range: f0 at every code"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from chibiq.sim import SimError, measure_f0  # noqa: E402

WORKERS = 8

# The runs take the sign-off's reltol of 1e-4. At 5e-5 the transient operating point of the filter
# with the boosted lines failed at some codes (one of 32 in a whole run, four of twelve in a single one).
OPTIONS = None


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])

    # run the 32 codes, eight ngspice runs at once, one folder each
    def one(code):
        f0 = measure_f0(code, header, netlist, folder / f"code{code:02d}", OPTIONS)
        print(f"trimrange: code {code:2d} f0 {f0 / 1e6:.5f} MHz", flush=True)
        return f0

    try:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            f0 = list(pool.map(one, range(32)))
    except SimError as error:
        print(f"trimrange: error: {error}", file=sys.stderr)
        return 1

    # report the ends against code 16 and the largest step
    steps = [(f0[code + 1] / f0[code] - 1) * 100 for code in range(31)]
    print(f"low_pct = {(f0[0] / f0[16] - 1) * 100:.4f}")
    print(f"high_pct = {(f0[31] / f0[16] - 1) * 100:.4f}")
    print(f"step_max_pct = {max(steps):.4f}")
    print(f"step_min_pct = {min(steps):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
