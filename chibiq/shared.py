"""Runs shared by the points and benches of one sign-off"""

import fcntl
import hashlib
import json
import re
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


def _content_lines(text):
    return [line.rstrip() for line in text.splitlines() if line.strip() and not line.startswith("*")]


def deck_key(text):
    """Hash of a deck with each included file's text in place of its path, less comment and blank lines.

    Benches that write the same deck in their own folders, with copies of the same header and
    cells, get the same key.
    """
    digest = hashlib.sha256()
    for line in _content_lines(text):
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.I)
        if match:
            included = Path(match.group(1).strip("\"'"))
            lines = _content_lines(included.read_text())
        else:
            lines = [line]
        for part in lines:
            digest.update(part.encode())
            digest.update(b"\n")
    return digest.hexdigest()[:20]


def shared_result(folder, key, compute, log=print, meanwhile=None):
    """JSON result of compute(entry), run once a key under a lock and read back by later points.

    The held points of a process simulate the same trim-point runs, so the first point to
    take the lock runs them in its entry folder and the others read its record. A point that
    finds the lock taken first calls meanwhile(entry), if given, and then waits.
    """
    entry = Path(folder) / key
    entry.mkdir(parents=True, exist_ok=True)
    record = entry / "result.json"
    with open(entry / "lock", "w") as lock:
        try:
            fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            if meanwhile is not None and not record.exists():
                meanwhile(entry)
            fcntl.flock(lock, fcntl.LOCK_EX)
        if record.exists():
            log(f"shared: result of the runs in {entry}")
            return json.loads(record.read_text())
        result = compute(entry)
        record.write_text(json.dumps(result))
        return result


def shared_run(entry, name, compute, wait=True):
    """JSON result of compute(), run once a name in an entry; a point that finds it running waits for it.

    With wait=False a point neither waits nor reads: a name that another point holds or has done
    gives None, so a result means that the run was made here.
    """
    entry = Path(entry)
    record = entry / f"{name}.json"
    with open(entry / f"{name}.lock", "w") as lock:
        try:
            fcntl.flock(lock, fcntl.LOCK_EX if wait else fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            return None
        if record.exists():
            return json.loads(record.read_text()) if wait else None
        result = compute()
        record.write_text(json.dumps(result))
        return result
