"""CHIBIQ control logic through the stock OpenROAD flow"""

import argparse
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_DIR = ROOT / "flow"
CONFIG = FLOW_DIR / "config.mk"
SOURCES = [ROOT / "rtl" / "chibiq_ctrl.sv", CONFIG, FLOW_DIR / "constraint.sdc"]
DESIGN = "chibiq_ctrl"
PLATFORM = "sky130hd"
LIBRARY = Path("sky130A/libs.ref/sky130_fd_sc_hd/lib")
CORNERS = {"slow": ["ss_n40C_1v60", "ss_100C_1v60"], "fast": ["ff_n40C_1v95", "ff_100C_1v95"]}
STAMP = "sources.sha256"

STA_SCRIPT = """\
read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_checks -path_delay min_max -format full_clock_expanded -digits 4 > {report}
report_check_types -max_slew -max_capacitance -max_fanout -violators >> {report}
report_parasitic_annotation >> {report}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""

ANTENNA_SCRIPT = """\
read_db {odb}
puts "antenna_nets [check_antennas -report_file {report}]"
"""


class FlowError(RuntimeError):
    """A flow step that did not give its result."""


def source_digest():
    # hash the RTL and the flow setup that the routed netlist comes from
    digest = hashlib.sha256()
    for path in SOURCES:
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


def results_dir(work):
    return Path(work) / "results" / PLATFORM / DESIGN / "base"


def run(command, log, env=None, cwd=None):
    print("flow: " + " ".join(str(part) for part in command), flush=True)
    with open(log, "w") as handle:
        result = subprocess.run([str(part) for part in command], stdout=handle, stderr=subprocess.STDOUT,
                                env=env, cwd=cwd)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail))
        raise FlowError(f"{command[0]} exited {result.returncode}; see {log}")
    return Path(log).read_text(errors="replace")


def run_flow(work):
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    if not (flow_home / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    for name in ("make", "yosys", "openroad"):
        if shutil.which(name) is None:
            raise FlowError(f"{name} is not on PATH")

    # start from an empty work folder, because the flow's make rules do not follow the sources
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)

    # run every stage up to the final database in the work folder
    env = dict(os.environ, NUM_CORES="1", OPENROAD_NUM_THREADS="1")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "finish"]
    started = time.time()
    run(command, work / "flow.log", env=env)
    print(f"flow: stages done in {time.time() - started:.0f} s", flush=True)


def route_violations(work):
    results = results_dir(work)
    report = Path(work) / "reports" / PLATFORM / DESIGN / "base" / "5_route_drc.rpt"
    if not report.is_file():
        raise FlowError(f"{report}: no detailed-route DRC report")
    drc = len(re.findall(r"^\s*violation type:", report.read_text(errors="replace"), re.M))

    # take the router's own count as well, and keep the larger
    metrics = Path(work) / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.json"
    try:
        counted = json.loads(metrics.read_text())["detailedroute__route__drc_errors"]
    except (OSError, ValueError, KeyError):
        raise FlowError(f"{metrics}: no detailed-route DRC count") from None
    drc = max(drc, int(counted))

    # count antenna violations on the final wires
    script = Path(work) / "antenna.tcl"
    script.write_text(ANTENNA_SCRIPT.format(odb=results / "6_final.odb", report=Path(work) / "antenna.rpt"))
    text = run(["openroad", "-no_init", "-exit", script], Path(work) / "antenna.log")
    match = re.search(r"^antenna_nets (\d+)\s*$", text, re.M)
    if match is None:
        raise FlowError("check_antennas gave no count")
    antenna = int(match.group(1))
    print(f"flow: {drc} detailed-route DRC violations, {antenna} antenna violations", flush=True)
    return drc, antenna


def view_slack(work, view, liberty):
    results = results_dir(work)
    spef = results / "6_final.spef"
    if not spef.is_file():
        raise FlowError(f"{spef}: no extracted parasitics")

    # time the routed design with one Liberty view loaded
    script = Path(work) / f"sta_{view}.tcl"
    script.write_text(STA_SCRIPT.format(liberty=liberty, odb=results / "6_final.odb", sdc=results / "6_final.sdc",
                                        spef=spef, report=Path(work) / f"timing_{view}.rpt"))
    text = run(["openroad", "-no_init", "-exit", script], Path(work) / f"sta_{view}.log")
    if re.search(r"^\[ERROR", text, re.M):
        raise FlowError(f"OpenSTA reported an error at {view}; see sta_{view}.log")
    slack = {}
    for kind in ("max", "min"):
        match = re.search(rf"^worst slack {kind} (\S+)\s*$", text, re.M)
        if match is None:
            raise FlowError(f"no {kind} slack at {view}")
        slack[kind] = float(match.group(1))
    print(f"flow: {view}: setup {slack['max']:.4f} ns, hold {slack['min']:.4f} ns", flush=True)
    return slack


def main(argv=None):
    parser = argparse.ArgumentParser(description="Place and route the control logic and time it.")
    parser.add_argument("--out", type=Path, default=None,
                        help="work folder (default: $SIGNOFF_DIR/flow, else build/logic)")
    args = parser.parse_args(argv)

    if args.out is not None:
        work = args.out
    elif "SIGNOFF_DIR" in os.environ:
        work = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    else:
        work = ROOT / "build" / "logic"
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        pdk = Path(os.environ.get("PDK_ROOT", "")) / LIBRARY
        libraries = {view: pdk / f"sky130_fd_sc_hd__{view}.lib" for views in CORNERS.values() for view in views}
        for liberty in libraries.values():
            if not liberty.is_file():
                raise FlowError(f"{liberty}: no such Liberty file")

        digest = source_digest()
        (work / STAMP).unlink(missing_ok=True)
        run_flow(work)
        drc, antenna = route_violations(work)
        slack = {view: view_slack(work, view, liberty) for view, liberty in libraries.items()}
        (work / STAMP).write_text(digest + "\n")
    except (FlowError, OSError) as error:
        print(f"flow: error: {error}", file=sys.stderr)
        return 1

    # take the worst of setup and hold over both views of each corner
    for corner, views in CORNERS.items():
        print(f"setup_{corner}_ns = {min(slack[view]['max'] for view in views):.4f}")
        print(f"hold_{corner}_ns = {min(slack[view]['min'] for view in views):.4f}")
        print(f"slack_{corner}_ns = {min(min(slack[view].values()) for view in views):.4f}")
    print(f"route_violations = {drc + antenna}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
