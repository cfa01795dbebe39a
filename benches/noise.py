"""CHIBIQ output noise, estimated from .noise of the held circuit"""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from chibiq.frozen import deck  # noqa: E402
from chibiq.ratios import noise_gain, ratios  # noqa: E402
from chibiq.sim import SimError, run_deck  # noqa: E402

# each integrator at the end of its own phase, where its output is sampled
HELD = {"v1": ("p1_correct", "v(v1p, v1n)"), "v2": ("p2_correct", "v(outp, outn)")}

CONTROL = """.control
noise {output} vza2 dec 20 1k 10g
setplot noise2
let total = onoise_total * 1e6
echo "held_uvrms = $&total"
.endc"""


def held_noise(folder, state, output, header, netlist):
    # ngspice has no noise analysis with KLU, which the sign-off options select
    run_deck(deck(state, header, netlist, ".option sparse\n" + CONTROL.format(output=output)), folder)
    log = (folder / "run.log").read_text(errors="replace")
    found = re.findall(r"^held_uvrms = (\S+)", log, flags=re.M)
    if len(found) != 1:
        raise SimError(f"no held noise figure in {folder / 'run.log'}")
    value = float(found[0])
    if not (value > 0 and math.isfinite(value)):
        raise SimError(f"held noise of {value} in {folder / 'run.log'}")
    return value


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])

    # integrate the held noise of each integrator output over 1 kHz to 10 GHz
    try:
        held = {node: held_noise(folder / node, state, output, header, netlist)
                for node, (state, output) in HELD.items()}
        ratio = ratios()
    except (SimError, OSError, ValueError) as error:
        print(f"noise: error: {error}", file=sys.stderr)
        return 1

    # take each held noise as a white sequence into that integrator's state and shape it by the loop
    gain = {node: noise_gain(ratio, node) for node in held}
    total = math.sqrt(sum(held[node] ** 2 * gain[node] for node in held))
    print("noise: estimate from .noise of the held circuit, not a periodic noise analysis")
    for node in held:
        print(f"held_{node}_uvrms = {held[node]:.2f}")
        print(f"gain_{node} = {gain[node]:.3f}")
    print(f"vout_uvrms = {total:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
