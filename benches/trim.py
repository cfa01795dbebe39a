"""CHIBIQ trimmed f0 at one supply and temperature point"""

import fcntl
import hashlib
import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from chibiq import trim  # noqa: E402
from chibiq.sim import RINGING_DECK, SimError, header_at, measure_f0  # noqa: E402

TRIM_TEMP = 27
TRIM_VDD = 1.8


def trim_key(trim_header, netlist):
    """Hash of everything that the trim runs simulate, less the header's comment lines."""
    digest = hashlib.sha256()
    header = "\n".join(line for line in Path(trim_header).read_text().splitlines() if not line.startswith("*"))
    for text in (header, Path(netlist).read_text(), RINGING_DECK.read_text()):
        digest.update(text.encode())
        digest.update(b"\0")
    return digest.hexdigest()[:20]


def shared_trim(trim_header, netlist, shared):
    """Trim at 27 C and 1.8 V, or take the result of a point that ran the same trim before.

    The four held points of a process run the same trim runs, so the first point to take the
    lock runs them and the others read its record.
    """
    entry = shared / trim_key(trim_header, netlist)
    entry.mkdir(parents=True, exist_ok=True)
    record = entry / "trim.json"
    with open(entry / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if record.exists():
            result = json.loads(record.read_text())
            print(f"trim: code {result['code']} from the trim runs in {entry}", flush=True)
            return result["code"]
        code, measured = trim.trim(lambda c: measure_f0(c, trim_header, netlist, entry / f"trim{c:02d}"),
                                   log=lambda line: print(line, flush=True))
        record.write_text(json.dumps({"code": code, "f0_hz": {str(c): f for c, f in measured.items()}}))
        return code


def main():
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])

    # trim at 27 C and 1.8 V at this point's process
    trim_header = folder / "header_trim.spice"
    try:
        trim_header.write_text(header_at(header.read_text(), TRIM_TEMP, TRIM_VDD))
        code = shared_trim(trim_header, netlist, folder.parent / "trim_27c_1v8")

        # hold the code at the point's own supply and temperature
        f0 = measure_f0(code, header, netlist, folder / "held")
    except (SimError, trim.TrimError, OSError, ValueError, KeyError) as error:
        print(f"trim: error: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print(f"f0_mhz = {f0 / 1e6:.5f}")
    print(f"f0_error_pct = {trim.error_pct(f0):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
