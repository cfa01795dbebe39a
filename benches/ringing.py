"""CHIBIQ step ringing at mid code, run once a deck in the sign-off's store of ringing runs"""

import os
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from chibiq import fit  # noqa: E402
from chibiq.sim import RINGING_SAMPLES, RINGING_START_S, RINGING_STORE, SimError, shared_ringing  # noqa: E402
from chibiq.trim import CODE_CENTRE  # noqa: E402

# The deck is benches/ringing.sp at code 16. At tt it is the trim point's first run and the model's
# transistor ringing, so whichever bench asks first runs it and the others read its record.


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])

    try:
        _, run = shared_ringing(CODE_CENTRE, header, netlist, folder.parents[1] / RINGING_STORE)
        print(f"ringing: code {CODE_CENTRE}, record of {run}", flush=True)
        shutil.copyfile(run / "ring.txt", folder / "ring.txt")
    except (SimError, OSError) as error:
        print(f"ringing: error: {error}", file=sys.stderr)
        return 1

    # the same fit as every ringing run: f0, Q, offset and int2's settling residue
    return fit.main(["--residue", "--start", str(RINGING_START_S), "--count", str(RINGING_SAMPLES),
                     str(folder / "ring.txt")])


if __name__ == "__main__":
    sys.exit(main())
