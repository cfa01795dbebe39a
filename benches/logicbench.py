"""CHIBIQ control logic: reset test in Icarus and model bench in Verilator"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "chibiq_ctrl.sv"
MODEL = ROOT / "model" / "chibiq.sv"
RESET_TEST = ROOT / "tests" / "logic" / "chibiq_ctrl_reset_tb.sv"
MODEL_BENCH = ROOT / "tests" / "logic" / "chibiq_ctrl_tb.sv"


class BenchError(RuntimeError):
    """A compile or a simulation that did not give its result."""


def run(command, folder, log_name):
    # run one tool in the folder, echo its output and keep it in a log
    print("logicbench: " + " ".join(str(part) for part in command), flush=True)
    with open(folder / log_name, "w") as log:
        process = subprocess.Popen([str(part) for part in command], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace")
        lines = []
        for line in process.stdout:
            log.write(line)
            lines.append(line.rstrip("\n"))
        process.wait()
    if process.returncode != 0:
        for line in lines[-20:]:
            print(line)
        raise BenchError(f"{command[0]} exited {process.returncode}; see {folder / log_name}")
    return lines


def failures_of(lines, name):
    # take the one failure count that a bench prints, echoing its progress
    counts = []
    for line in lines:
        if line.startswith(("logic bench:", "reset test:", "FAIL")):
            print(line, flush=True)
        match = re.fullmatch(r"failures = (\d+)", line.strip())
        if match:
            counts.append(int(match.group(1)))
    if len(counts) != 1:
        raise BenchError(f"{name} printed {len(counts)} failure counts, expected one")
    return counts[0]


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def reset_test(folder):
    folder.mkdir(parents=True, exist_ok=True)
    run([tool("iverilog"), "-g2012", "-Wall", "-o", "reset.vvp", RTL, RESET_TEST], folder, "compile.log")
    return failures_of(run([tool("vvp"), "-n", "reset.vvp"], folder, "sim.log"), "the reset test")


def model_bench(folder, model):
    folder.mkdir(parents=True, exist_ok=True)
    command = [tool("verilator"), "--binary", "--timing", "-O2", "--build-jobs", "1",
               "--timescale", "1ns/1ps", "--top-module", "chibiq_ctrl_tb", "-Mdir", "obj",
               RTL, model, MODEL_BENCH]
    run(command, folder, "compile.log")
    return failures_of(run([folder / "obj" / "Vchibiq_ctrl_tb"], folder, "sim.log"), "the model bench")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the control logic's reset test and model bench.")
    parser.add_argument("--model", type=Path, default=MODEL, help="filter model source")
    parser.add_argument("--out", type=Path, default=None, help="work folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    folder = args.out or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logicbench"))
    folder = folder.resolve()
    try:
        if not args.model.is_file():
            raise BenchError(f"{args.model}: no filter model")
        print("logicbench: reset test in Icarus", flush=True)
        reset_failures = reset_test(folder / "reset")
        print("logicbench: model bench in Verilator", flush=True)
        bench_failures = model_bench(folder / "bench", args.model.resolve())
    except (BenchError, OSError) as error:
        print(f"logicbench: error: {error}", file=sys.stderr)
        return 1

    print(f"reset_failures = {reset_failures}")
    print(f"bench_failures = {bench_failures}")
    print(f"failures = {reset_failures + bench_failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
