"""CHIBIQ trimmed f0 at one supply and temperature point"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from chibiq import trim  # noqa: E402
from chibiq.shared import point_key, shared_result  # noqa: E402
from chibiq.sim import RINGING_DECK, SimError, header_at, measure_f0, measure_ringing, reference_move_mv, residue_pct  # noqa: E402

TRIM_TEMP = 27
TRIM_VDD = 1.8


def shared_trim(trim_header, netlist, shared):
    """Code chosen by the trim at 27 C and 1.8 V, run once a process."""
    def run(entry):
        code, measured = trim.trim(lambda c: measure_f0(c, trim_header, netlist, entry / f"trim{c:02d}"),
                                   log=lambda line: print(line, flush=True))
        return {"code": code, "f0_hz": {str(c): f for c, f in measured.items()},
                "residue_pct": residue_pct(entry / f"trim{code:02d}")}

    key = point_key(trim_header, netlist, RINGING_DECK)
    result = shared_result(shared, key, run, log=lambda line: print(f"trim: {line}", flush=True))
    print(f"trim: code {result['code']}", flush=True)
    return result["code"], result["residue_pct"]


def main():
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])

    # trim at 27 C and 1.8 V at this point's process
    trim_header = folder / "header_trim.spice"
    try:
        trim_header.write_text(header_at(header.read_text(), TRIM_TEMP, TRIM_VDD))
        code, trim_residue = shared_trim(trim_header, netlist, folder.parent / "trim_27c_1v8")

        # hold the code at the point's own supply and temperature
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
