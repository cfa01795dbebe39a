"""CHIBIQ trimmed f0 at one supply and temperature point"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from chibiq import trim  # noqa: E402
from chibiq.shared import point_key, shared_result  # noqa: E402
from chibiq.sim import RINGING_DECK, RINGING_STORE, SimError, header_at, measure_ringing, reference_move_mv, residue_pct, shared_ringing  # noqa: E402

TRIM_TEMP = 27
TRIM_VDD = 1.8

# The trim chose code 17 at every process in the clean-clone runs of 191d2f0 to ab77bf5. A point
# that waits for its process's trim runs code 17 at the trim point meanwhile, so that the trim finds
# it done when it asks after the centre, and then its own held run at code 17. Only the CPU depends
# on this: a code the trim asks for and finds missing is run then, and a held run at a code the trim
# did not choose is run again at the chosen one.
LIKELY_CODE = 17


def shared_trim(trim_header, netlist, shared, store, held_meanwhile=None):
    """Code chosen by the trim at 27 C and 1.8 V, run once a process."""
    def measure(code):
        fit, _ = shared_ringing(code, trim_header, netlist, store)
        return fit["f0_hz"]

    def run(entry):
        code, measured = trim.trim(measure, log=lambda line: print(line, flush=True))
        _, folder = shared_ringing(code, trim_header, netlist, store)
        return {"code": code, "f0_hz": {str(c): f for c, f in measured.items()},
                "residue_pct": residue_pct(folder)}

    # run the likely code while another point runs the trim, then this point's own held run
    def meanwhile(entry):
        try:
            if shared_ringing(LIKELY_CODE, trim_header, netlist, store, wait=False)[0] is not None:
                print(f"trim: likely code {LIKELY_CODE} run for the trim", flush=True)
        except SimError as error:
            print(f"trim: likely code {LIKELY_CODE} failed, left to the trim: {error}", flush=True)
        if held_meanwhile is not None and not (entry / "result.json").exists():
            held_meanwhile()

    key = point_key(trim_header, netlist, RINGING_DECK)
    result = shared_result(shared, key, run, log=lambda line: print(f"trim: {line}", flush=True),
                           meanwhile=meanwhile)
    print(f"trim: code {result['code']}", flush=True)
    return result["code"], result["residue_pct"]


def main():
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])

    # run the held point at the likely code while waiting for the trim; a failure there is left to the chosen code
    likely = {}

    def held_meanwhile():
        try:
            likely[LIKELY_CODE] = measure_ringing(LIKELY_CODE, header, netlist, folder / "held")
            print(f"trim: held run at the likely code {LIKELY_CODE} made while the trim ran", flush=True)
        except SimError as error:
            print(f"trim: held run at the likely code {LIKELY_CODE} failed, left to the chosen code: {error}", flush=True)

    # trim at 27 C and 1.8 V at this point's process
    trim_header = folder / "header_trim.spice"
    try:
        trim_header.write_text(header_at(header.read_text(), TRIM_TEMP, TRIM_VDD))
        code, trim_residue = shared_trim(trim_header, netlist, folder.parent / "trim_27c_1v8",
                                         folder.parents[1] / RINGING_STORE, held_meanwhile)

        # hold the code at the point's own supply and temperature
        held = likely.get(code)
        if held is None:
            held = measure_ringing(code, header, netlist, folder / "held")
        residue = residue_pct(folder / "held")
        move = reference_move_mv(folder / "held")
    except (SimError, trim.TrimError, OSError, ValueError, KeyError) as error:
        print(f"trim: error: {error}", file=sys.stderr)
        return 1

    f0 = held["f0_hz"]
    print(f"code = {code}")
    print(f"f0_mhz = {f0 / 1e6:.5f}")
    print(f"f0_error_pct = {trim.error_pct(f0):.4f}")
    print(f"q = {held['q']:.4f}")
    print(f"vcmiq_move_mv = {move:.4f}")
    print(f"residue_pct = {residue:.4f}")
    print(f"residue_drift_pct = {residue - trim_residue:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
