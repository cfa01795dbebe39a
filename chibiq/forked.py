"""Ringing runs at many trim codes from one shared start"""

import ctypes
import os
import re
import sys
from pathlib import Path

from chibiq.sim import SPICEINIT, SimError, log_error, ringing_deck, ringing_fit

# Every run of the trim range is the same circuit up to the code on the TRIM pins. The start is
# simulated once at code 16 and stopped half a clock period before CLR falls, the process is forked
# once a code, and each copy sets its own code on the pins and runs on, so that the code is applied
# while CLR is high, as at power-up. Against a switch one period before CLR falls, codes 0, 15, 16, 17
# and 31 at tt moved f0 by -0.0028% to +0.0026% (a switch 10 ns before: -0.0018% to +0.0027%), the
# size of the moves between a forked and a whole run, for 5% less CPU.
SWITCH_S = 0.45e-6
START_CODE = 16
LIBRARY = "libngspice.so"

_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def split_control(text):
    """A deck's netlist without its .control block, and the block's commands before and after its tran line."""
    blocks = re.findall(r"^\.control\s*$(.*?)^\.endc\s*$\n?", text, flags=re.M | re.S | re.I)
    if len(blocks) != 1:
        raise SimError(f"the deck has {len(blocks)} .control blocks, expected one")
    body = re.sub(r"^\.control\s*$.*?^\.endc\s*$\n?", "", text, flags=re.M | re.S | re.I)
    commands = [line.strip() for line in blocks[0].splitlines()]
    commands = [line for line in commands if line and not line.startswith("*")]
    tran = [index for index, line in enumerate(commands) if line.split()[0].lower() == "tran"]
    if len(tran) != 1:
        raise SimError(f"the deck's .control block has {len(tran)} tran lines, expected one")
    return body, commands[:tran[0]], commands[tran[0]], commands[tran[0] + 1:]


def code_levels(code, vdd):
    """Voltage of each trim source vt0 to vt4 for a code."""
    if not 0 <= code <= 31:
        raise SimError(f"trim code {code} is outside 0 to 31")
    return {f"vt{bit}": vdd * ((code >> bit) & 1) for bit in range(5)}


def header_vdd(header):
    found = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", Path(header).read_text(), flags=re.M)
    if len(found) != 1:
        raise SimError(f"{header}: {len(found)} '.param vdd=' lines, expected one")
    try:
        return float(found[0])
    except ValueError:
        raise SimError(f"{header}: vdd {found[0]!r} is not a number") from None


def failure(log):
    """The first error line of a run log, or None; a missing log is a failure."""
    if not Path(log).exists():
        return f"no {log}"
    return log_error(log)


def _simulate(body, before, tran, after, switch_s, variants, folder, workers):
    """Body of the start process: the shared start, then a forked copy a variant. Never returns."""
    status = 1
    try:
        start = folder / "start"
        os.chdir(start)
        log = {"file": open("run.log", "w")}

        def write(text):
            if log["file"] is not None:
                log["file"].write(text + "\n")
                log["file"].flush()

        # drop the stream name that the library puts before each line
        @_PRINT
        def show(text, ident, user):
            write(re.sub(r"^(stdout|stderr) ?", "", text.decode(errors="replace")))
            return 0

        @_STATUS
        def progress(text, ident, user):
            return 0

        @_EXIT
        def leave(code, unload, quit, ident, user):
            write(f"fatal: ngspice asked to exit with status {code}")
            return 0

        library = ctypes.CDLL(LIBRARY)
        library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        if library.ngSpice_Init(show, progress, leave, None, None, None, None) != 0:
            write(f"fatal: {LIBRARY} did not start")
            os._exit(1)

        def command(line):
            write(f"> {line}")
            library.ngSpice_Command(line.encode())

        (start / "run.sp").write_text(body)
        for line in ["set num_threads=1", "source run.sp", *before, f"stop when time > {switch_s}", tran]:
            command(line)
        log["file"].close()
        log["file"] = None
        if failure(start / "run.log"):
            os._exit(1)

        # fork a copy a variant, a few at a time, each in its own folder
        running, failed = set(), 0
        for name, changes in variants.items():
            while len(running) >= workers:
                pid, code = os.wait()
                running.discard(pid)
                failed += code != 0
            pid = os.fork()
            if pid == 0:
                done = 1
                try:
                    os.chdir(folder / name)
                    log["file"] = open("run.log", "w")
                    for line in ["delete all", *changes, "resume", *after]:
                        command(line)
                    log["file"].close()
                    done = 0
                finally:
                    os._exit(done)
            running.add(pid)
        while running:
            pid, code = os.wait()
            running.discard(pid)
            failed += code != 0
        status = 1 if failed else 0
    finally:
        os._exit(status)


def forked_runs(text, switch_s, variants, folder, workers):
    """Run a deck once up to switch_s, then a forked copy a variant, with its commands, to the end.

    variants maps a folder name to the commands (alter lines) that its copy runs at the switch.
    Each copy then runs the commands that follow the deck's tran line. The start and the copies
    run in a process of their own, so the caller never loads ngspice.
    """
    body, before, tran, after = split_control(text)
    if workers < 1:
        raise SimError(f"{workers} workers: at least one is needed")
    folder = Path(folder)
    (folder / "start").mkdir(parents=True, exist_ok=True)
    (folder / "start" / ".spiceinit").write_text(SPICEINIT)
    for name in variants:
        (folder / name).mkdir(parents=True, exist_ok=True)

    sys.stdout.flush()
    sys.stderr.flush()
    pid = os.fork()
    if pid == 0:
        _simulate(body, before, tran, after, switch_s, variants, folder, workers)
    _, status = os.waitpid(pid, 0)

    # report the start's failure, then each copy's, then any other
    start_failure = failure(folder / "start" / "run.log")
    if start_failure:
        raise SimError(f"ngspice start: {start_failure}; see {folder / 'start' / 'run.log'}")
    for name in variants:
        found = failure(folder / name / "run.log")
        if found:
            raise SimError(f"ngspice {name}: {found}; see {folder / name / 'run.log'}")
    if status != 0:
        raise SimError(f"forked runs ended with status {status}; see {folder}")
    return {name: folder / name for name in variants}


def forked_ringing(codes, header, netlist, folder, workers, options=None):
    """Fit (f0 in Hz, Q) of the ringing at each code, every run forked from one start at code 16."""
    text = ringing_deck(header, netlist, START_CODE, options)
    vdd = header_vdd(header)
    variants = {}
    for code in codes:
        levels = {} if code == START_CODE else code_levels(code, vdd)
        variants[f"code{code:02d}"] = [f"alter {source} dc = {level:g}" for source, level in levels.items()]
    folders = forked_runs(text, SWITCH_S, variants, folder, workers)

    return {code: ringing_fit(folders[f"code{code:02d}"], code) for code in codes}
