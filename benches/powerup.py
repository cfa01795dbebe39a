"""CHIBIQ power-up with the control logic at transistor level"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from chibiq import fit  # noqa: E402
from chibiq.sim import SimError, drop_supplied, run_deck  # noqa: E402
from flow import netlist_spice, run as flow_run  # noqa: E402

FLOW_WORK = ROOT / "build" / "logic"
TRIM_CODE = 15
RAMP_S = 0.2e-6
CLOCK_START_S = 0.25e-6
RESET_RELEASE_S = 0.425e-6
STEP_S = 3.58e-6
FIT_START_S = 3.65e-6
# Ten samples from the end of the period of the step, as in the ringing bench. Refitted so instead of
# 12 from the next period, the three records of the clean-clone run of ab77bf5 moved f0 by at most
# 0.007%. The 32-clock clear sets most of the record.
FIT_SAMPLES = 10
STOP_S = 4.56e-6
LOGIC_WIRE = "20f"

DECK = """\
CHIBIQ power-up with the control logic from its routed netlist
.include {header}
.include {netlist}
.include {root}/ip/integ1.spice
.include {root}/ip/integ2.spice
.include {root}/ip/chibiq.spice
.include {ctrl}

* Skip devices whose terminal voltages have not moved, because most of the
* logic's transistors sit still through each clock period. This cut a run's CPU
* by a quarter and moved f0 by 0.03% at tt. The row allows 3%, so the run takes
* reltol 5e-4: against 1e-4 it halved the CPU and moved f0 by -0.025% at tt,
* +0.087% at ss_cold and +0.002% at ff_hot, with the same code and 32 clear
* cycles. Q, which no row takes from this bench, read 16.99 against 19.78 at
* ff_hot, so the Q that it prints is not the filter's. At 1e-3 the run at
* ff_hot counted 31 clear cycles, so that is too loose.
.option bypass=1 reltol=5e-4

* supply ramp, then the clock through 50 ohm
vdd vdd 0 pwl(0 0 {ramp} {{vdd}})
vcmsrc vcmsrc 0 pwl(0 0 {ramp} {{vdd/2}})
rcm vcmsrc vcm 100
vclksrc clksrc 0 pulse(0 {{vdd}} {clock} 1n 1n 49n 100n)
rclk clksrc clk 50

* reset released between clock edges, trim pins and TRIM_LOAD through 1 kohm
vrstsrc rstsrc 0 pwl(0 0 {release} 0 {release_end} {{vdd}})
rrst rstsrc rst_n 1k
rload trim_load 0 1k
{pins}

* differential step of 0.8 V after the release of CLR
vvin vin 0 pwl(0 0 {step} 0 {step_end} 0.8)
einp inpsrc vcmsrc vin 0 0.5
einn innsrc vcmsrc vin 0 -0.5
rinp inpsrc inp 1k
rinn innsrc inn 1k

* logic beside the filter, wire load estimates between them
xctrl {ctrl_nodes} chibiq_ctrl
{wires}
xdut vdd 0 clk vcm inp inn outp outn trim4 trim3 trim2 trim1 trim0 clr chibiq
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.control
save v(outp) v(outn) v(xdut.p2) v(clk) v(rst_n) v(clr) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(vdd)
tran 1n {stop}
let vd = v(outp) - v(outn)
set wr_singlescale
wrdata ring.txt vd v(xdut.p2)
wrdata logic.txt v(clk) v(rst_n) v(clr) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(vdd)
.endc
.end
"""


class BenchError(RuntimeError):
    """A power-up run that did not give its result."""


def routed_netlist(work):
    # take the netlist that make logic built, and only if it is of these sources
    results = flow_run.results_dir(work)
    stamp = Path(work) / flow_run.STAMP
    if not stamp.is_file():
        raise BenchError(f"{stamp}: no routed control logic; run make logic first")
    if stamp.read_text().strip() != flow_run.source_digest():
        raise BenchError(f"{work} was routed from other sources than rtl/ and flow/; run make logic again")
    netlist = results / "6_final.v"
    spef = results / "6_final.spef"
    for path in (netlist, spef):
        if not path.is_file():
            raise BenchError(f"{path}: missing")
    return netlist, spef


def write_ctrl(netlist, spef, path):
    pdk = Path(os.environ.get("PDK_ROOT", ""))
    verilog = netlist.read_text()
    cells = netlist_spice.read_subckts((pdk / netlist_spice.KIT_SPICE).read_text())
    used = {cell for cell, _, _ in netlist_spice.read_verilog(verilog)["instances"]}
    directions = netlist_spice.read_directions((pdk / netlist_spice.KIT_LIBERTY).read_text(), used)
    text, ports = netlist_spice.convert(verilog, cells, directions, netlist_spice.read_spef_caps(spef.read_text()))
    path.write_text(text)
    return ports


def deck(header, netlist, ctrl, ports):
    # wire each port by name: filter pins, bench nodes, supplies
    nodes = {"vdd": "vdd", "vss": "0"}
    for port in ports:
        nodes.setdefault(port, port)
    expected = {"clk", "rst_n", "trim_load", "clr", "vdd", "vss"}
    expected |= {f"trim{bit}" for bit in range(5)} | {f"trim_in{bit}" for bit in range(5)}
    if set(ports) != expected:
        raise BenchError(f"chibiq_ctrl has the ports {ports}, expected {sorted(expected)}")

    pins = [f"rti{bit} trim_in{bit} {'vdd' if (TRIM_CODE >> bit) & 1 else '0'} 1k" for bit in range(5)]
    wires = [f"cw{net} {net} 0 {LOGIC_WIRE}" for net in ["clr"] + [f"trim{bit}" for bit in range(5)]]
    text = DECK.format(header=header, netlist=netlist, root=ROOT, ctrl=ctrl, ramp=RAMP_S, clock=CLOCK_START_S,
                       release=RESET_RELEASE_S, release_end=RESET_RELEASE_S + 1e-9, pins="\n".join(pins),
                       step=STEP_S, step_end=STEP_S + 1e-9, ctrl_nodes=" ".join(nodes[port] for port in ports),
                       wires="\n".join(wires), stop=STOP_S)
    return drop_supplied(text, netlist)


def crossings(time, signal, threshold, rising):
    return fit.edges(time, signal, threshold, rising)


def read_logic(path):
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: cannot read the logic record ({error})") from None
    if data.ndim != 2 or data.shape[1] != 10 or data.shape[0] < 100:
        raise BenchError(f"{path}: expected 10 columns of a whole run, found shape {data.shape}")
    names = ["time", "clk", "rst_n", "clr", "trim4", "trim3", "trim2", "trim1", "trim0", "vdd"]
    return {name: data[:, index] for index, name in enumerate(names)}


def sequence(logic, vdd):
    # count CLK edges from the release of RST_N to the fall of CLR
    time = logic["time"]
    half = vdd / 2
    releases = crossings(time, logic["rst_n"], half, rising=True)
    if releases.size != 1:
        raise BenchError(f"RST_N rose {releases.size} times, expected once")
    falls = crossings(time, logic["clr"], half, rising=False)
    falls = falls[falls > releases[0]]
    if falls.size == 0:
        raise BenchError("CLR never fell after the release of RST_N")
    clock = crossings(time, logic["clk"], half, rising=True)
    cycles = int(np.count_nonzero((clock > releases[0]) & (clock <= falls[0])))

    # take CLR's lowest level in reset once the supply has settled
    settled = np.nonzero(logic["vdd"] >= 0.999 * vdd)[0]
    if settled.size == 0:
        raise BenchError("the supply never reached its level")
    window = (time >= time[settled[0]]) & (time <= releases[0])
    clr_in_reset = float(np.min(logic["clr"][window])) if np.any(window) else float("nan")
    return releases[0], falls[0], cycles, clr_in_reset


def code_at(logic, instants, vdd):
    # read the code at the filter's pins, and refuse a bit between the rails
    codes = set()
    for instant in instants:
        code = 0
        for bit in range(5):
            level = float(np.interp(instant, logic["time"], logic[f"trim{bit}"]))
            if 0.2 * vdd < level < 0.8 * vdd:
                raise BenchError(f"TRIM{bit} sits at {level:.3f} V at {instant * 1e6:.3f} us")
            code |= (level > vdd / 2) << bit
        codes.add(code)
    if len(codes) != 1:
        raise BenchError(f"the code moves during the ringing: {sorted(codes)}")
    return codes.pop()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Power up the filter with its control logic.")
    parser.add_argument("--flow", type=Path, default=FLOW_WORK, help="work folder of make logic")
    args = parser.parse_args(argv)

    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    try:
        print(f"powerup: routed logic from {args.flow}", flush=True)
        routed, spef = routed_netlist(args.flow)
        ctrl = folder / "chibiq_ctrl.spice"
        ports = write_ctrl(routed, spef, ctrl)
        print(f"powerup: {ctrl.name} with ports {' '.join(ports)}", flush=True)

        print(f"powerup: transient to {STOP_S * 1e6:.2f} us, TRIM_IN = {TRIM_CODE}", flush=True)
        run_deck(deck(header, netlist, ctrl, ports), folder / "run")

        logic = read_logic(folder / "run" / "logic.txt")
        release, clear_end, cycles, clr_in_reset = sequence(logic, vdd)
        print(f"powerup: RST_N released at {release * 1e6:.4f} us, CLR fell at {clear_end * 1e6:.4f} us", flush=True)
        if clear_end >= STEP_S:
            raise BenchError(f"CLR fell at {clear_end * 1e6:.4f} us, after the input step")
        time, _, phase = fit.load_record(folder / "run" / "ring.txt")
        instants, _ = fit.sample_at_phase_end(time, time, phase, 0.9, start=FIT_START_S)
        code = code_at(logic, instants[:FIT_SAMPLES], vdd)
        ringing = fit.fit_record(folder / "run" / "ring.txt", start=FIT_START_S, count=FIT_SAMPLES)
    except (BenchError, SimError, fit.FitError, netlist_spice.NetlistError, OSError) as error:
        print(f"powerup: error: {error}", file=sys.stderr)
        return 1

    print(f"clr_in_reset_v = {clr_in_reset:.4f}")
    print(f"clr_cycles = {cycles}")
    print(f"trim_in = {TRIM_CODE}")
    print(f"code = {code}")
    print(f"code_error = {code - TRIM_CODE}")
    print(f"samples = {ringing['samples']}")
    print(f"f0_mhz = {ringing['f0_hz'] / 1e6:.6f}")
    print(f"f0_error_pct = {(ringing['f0_hz'] / fit.F0_TARGET_HZ - 1) * 100:.4f}")
    print(f"q = {ringing['q']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
