"""Runs shared by the points of one process"""

import fcntl
import hashlib
import json
from pathlib import Path


def point_key(header, *paths):
    """Hash of a header, less its comment lines, and of the files that a run reads."""
    digest = hashlib.sha256()
    lines = Path(header).read_text().splitlines()
    texts = ["\n".join(line for line in lines if not line.startswith("*"))]
    texts += [Path(path).read_text() for path in paths]
    for text in texts:
        digest.update(text.encode())
        digest.update(b"\0")
    return digest.hexdigest()[:20]


def shared_result(folder, key, compute, log=print):
    """JSON result of compute(entry), run once a key under a lock and read back by later points.

    The held points of a process simulate the same trim-point runs, so the first point to
    take the lock runs them in its entry folder and the others read its record.
    """
    entry = Path(folder) / key
    entry.mkdir(parents=True, exist_ok=True)
    record = entry / "result.json"
    with open(entry / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if record.exists():
            log(f"shared: result of the runs in {entry}")
            return json.loads(record.read_text())
        result = compute(entry)
        record.write_text(json.dumps(result))
        return result
