"""ngspice runs of the CHIBIQ ringing bench for trim searches"""

import os
import re
import subprocess
from pathlib import Path

from chibiq.fit import FitError, fit_record, input_residue, reference_move
from chibiq.shared import deck_key, shared_run

ROOT = Path(__file__).resolve().parents[1]
RINGING_DECK = ROOT / "benches" / "ringing.sp"
# Ten samples from the end of the period of the step, the fit's least, end the record at 1.51 us.
# Refitted so instead of 12 samples from the next period, the records at the three corners, at tt's
# four held points and at trim codes 0 to 18 at tt moved f0 by at most 0.0020%, a trim step by at most
# 0.0019% and Q by at most 0.018 (design failure notes).
RINGING_START_S = 0.55e-6
RINGING_SAMPLES = 10

# folder of the shared ringing runs, beside the bench folders of one sign-off
RINGING_STORE = "ringing_runs"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class SimError(RuntimeError):
    """An ngspice run that did not give its result."""


def header_at(text, temp=None, vdd=None):
    """Copy of a sign-off header with its temperature and supply lines replaced."""
    replacements = [(r"^\.temp\s+\S+\s*$", temp, ".temp {}"), (r"^\.param\s+vdd\s*=\s*\S+\s*$", vdd, ".param vdd={}")]
    for pattern, value, line in replacements:
        if value is None:
            continue
        text, count = re.subn(pattern, line.format(value), text, flags=re.M)
        if count != 1:
            raise SimError(f"the header has {count} lines matching {pattern!r}, expected one")
    return text


def supplied_cells(netlist):
    """Names of the subcircuits that a netlist file defines, in lower case."""
    try:
        text = Path(netlist).read_text(errors="replace")
    except OSError as error:
        raise SimError(f"cannot read the cells in {netlist}: {error.strerror}") from None
    return {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", text, flags=re.M | re.I)}


def drop_supplied(text, netlist):
    """Deck text without its includes of project cells that the netlist already holds."""
    # the sign-off netlist may hold a cell as extracted from its layout, which must win
    supplied = supplied_cells(netlist)
    pattern = re.compile(rf"^\.include\s+{re.escape(str(ROOT))}/ip/(\w+)\.spice\s*$", re.I)
    kept = []
    for line in text.splitlines():
        match = pattern.match(line)
        if match and match.group(1).lower() in supplied:
            continue
        kept.append(line)
    return "\n".join(kept) + ("\n" if text.endswith("\n") else "")


def deck_text(text, header, netlist, params=None, source="deck", options=None):
    """Deck text with the given header and cells, its .param lines set, and options after the header's."""
    title, _, rest = text.partition("\n")
    for name, value in (params or {}).items():
        rest, count = re.subn(rf"^\.param {name}=\S+", f".param {name}={value}", rest, flags=re.M)
        if count != 1:
            raise SimError(f"{source}: no '.param {name}=' line to set")
    rest = drop_supplied(rest.replace("$ROOT", str(ROOT)), netlist)
    extra = f".option {options}\n" if options else ""
    return f"{title}\n.include {header}\n{extra}.include {netlist}\n{rest}"


def bench_deck(path, header, netlist, params=None, options=None):
    """A plain bench deck with the given header and cells, and its .param lines set."""
    path = Path(path)
    return deck_text(path.read_text(), header, netlist, params, path, options)


def ringing_deck(header, netlist, code, options=None):
    """The ringing bench at a trim code, with the given header and cells."""
    return bench_deck(RINGING_DECK, header, netlist, {"code": int(code)}, options)


def figures(folder):
    """The name = number lines that a run printed, as a dict."""
    found = {}
    for line in (Path(folder) / "run.log").read_text(errors="replace").splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def run_deck(text, folder):
    """Run one deck in its own folder and return the folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / "run.sp"
    deck.write_text(text)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
    if result.returncode != 0:
        raise SimError(f"ngspice exited {result.returncode}; see {folder / 'run.log'}")
    found = log_error(folder / "run.log")
    if found:
        raise SimError(f"ngspice: {found}; see {folder / 'run.log'}")
    return folder


def log_error(path):
    """The first error or fatal line of an ngspice log, or None."""
    for line in Path(path).read_text(errors="replace").splitlines():
        if re.match(r"\s*(error|fatal)", line, re.I):
            return line.strip()
    return None


def ringing_fit(folder, code):
    """The pole-pair fit (f0 in Hz, Q) of the ringing record in a run folder."""
    try:
        return fit_record(Path(folder) / "ring.txt", start=RINGING_START_S, count=RINGING_SAMPLES)
    except FitError as error:
        raise SimError(f"code {code}: {error}") from None


def measure_ringing(code, header, netlist, folder, options=None):
    """The pole-pair fit (f0 in Hz, Q) of the ringing at one code."""
    run_deck(ringing_deck(header, netlist, code, options), folder)
    return ringing_fit(folder, code)


def shared_ringing(code, header, netlist, store, options=None, wait=True):
    """f0 and Q of the ringing at one code, and its run folder, run once a deck in a store.

    The ringing bench, the trim point and the model ask for the same ringing at code 16 at tt, so
    the first bench to ask runs it and the others read its fit. With wait=False a deck that
    another bench holds or has done gives None for the fit.
    """
    text = ringing_deck(header, netlist, code, options)
    entry = Path(store) / deck_key(text)
    entry.mkdir(parents=True, exist_ok=True)
    folder = entry / "run"

    def compute():
        run_deck(text, folder)
        fit = ringing_fit(folder, code)
        return {"f0_hz": float(fit["f0_hz"]), "q": float(fit["q"])}

    return shared_run(entry, "fit", compute, wait=wait), folder


def residue_pct(folder):
    """Int2's settling residue of a ringing run, in percent of the output step."""
    try:
        return 100 * input_residue(Path(folder) / "ring.txt", start=RINGING_START_S, count=RINGING_SAMPLES)
    except FitError as error:
        raise SimError(f"{folder}: {error}") from None


def reference_move_mv(folder):
    """Largest move of Ch's reference level within one period of a ringing run, in mV."""
    try:
        return 1e3 * reference_move(Path(folder) / "ring.txt", start=RINGING_START_S, count=RINGING_SAMPLES)
    except FitError as error:
        raise SimError(f"{folder}: {error}") from None
