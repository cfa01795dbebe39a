"""CHIBIQ correction delay drift from the trim point"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from chibiq.shared import point_key, shared_result  # noqa: E402
from chibiq.sim import ROOT, SimError, bench_deck, figures, header_at, run_deck  # noqa: E402

TRIM_TEMP = 27
TRIM_VDD = 1.8
CLOCK_DECK = ROOT / "benches" / "clkgen.sp"
DELAYS = ("td_ns", "td2_ns")


def delays(header, netlist, folder):
    run_deck(bench_deck(CLOCK_DECK, header, netlist), folder)
    found = figures(folder)
    missing = [name for name in DELAYS if name not in found]
    if missing:
        raise SimError(f"{folder / 'run.log'}: no figure {', '.join(missing)}")
    return [found[name] for name in DELAYS]


def main():
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])

    # run the clock generator at this point, then at the trim point once a process
    trim_header = folder / "header_trim.spice"
    try:
        here = delays(header, netlist, folder / "held")
        trim_header.write_text(header_at(header.read_text(), TRIM_TEMP, TRIM_VDD))
        key = point_key(trim_header, netlist, CLOCK_DECK)
        at_trim = shared_result(folder.parent / "trim_27c_1v8", key,
                                lambda entry: delays(trim_header, netlist, entry / "trim"),
                                log=lambda line: print(f"tddrift: {line}", flush=True))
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
