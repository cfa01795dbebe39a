"""CHIBIQ behavioural model against the transistors"""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from chibiq import model  # noqa: E402
from chibiq.fit import FitError, fit_pole_pair  # noqa: E402
from chibiq.sim import RINGING_SAMPLES, RINGING_START_S, RINGING_STORE, ROOT, SimError, deck_text, figures, run_deck, shared_ringing  # noqa: E402
from chibiq.trim import CODE_CENTRE, F0_TARGET_HZ  # noqa: E402

OTA_DECK = ROOT / "benches" / "model_ota.sp"
SLICE_DECK = ROOT / "benches" / "slice_gain.sp"

# next stage's sampling capacitor on each output, as in the filter benches
LOAD_FF = 500.0

# shortest phase windows that the rows integrate_window and correct_window allow
INTEGRATE_NS = 30.0
CORRECT_NS = 15.0

# step and clear as in the ringing bench
CLEAR_US = 0.5
STEP_V = 0.8
STEP_US = 0.53
RINGING_STOP_US = 2.01

# HD3 tone 10 kHz above f0, so its third harmonic aliases to f0 - 30 kHz
TONE_HZ = F0_TARGET_HZ + 10e3
TONE_US = 0.6
TONE_SETTLE = 1000
TONE_SAMPLES = 4000
TONE_OUTPUT_V = 0.4
TONE_FIRST_INPUT_V = 0.38


def log(line):
    print(line, flush=True)


def block_parameters(header, netlist, folder):
    """Model parameters from the OTA, capacitor and int1 slice runs at this corner."""
    log("model: OTA gain, transconductance, input capacitance, slew current and swing curve")
    ota_folder = run_deck(deck_text(OTA_DECK.read_text(), header, netlist), folder / "ota")
    ota = figures(ota_folder)
    swing = model.swing_curve(*model.read_swing(ota_folder / "swing.txt"))

    log("model: slice capacitors and trim LSB")
    body = model.capacitor_deck(model.slice_capacitors())
    caps = model.capacitors(figures(run_deck(deck_text("CHIBIQ slice capacitors\n" + body, header, netlist),
                                                 folder / "caps")))

    # The drawn int1 puts couplings on C's plates that its MIM units do not hold. The slice bench's
    # charge gain with the netlist's int1 over that with the schematic int1 scales C by them alone,
    # as the settling that both runs share cancels; with the schematic int1 the scale is 1.
    log("model: int1 charge gain, netlist and schematic")
    slice_deck = SLICE_DECK.read_text()
    drawn = figures(run_deck(deck_text(slice_deck, header, netlist), folder / "slice"))
    schematic = figures(run_deck(deck_text(model.schematic_slice_deck(slice_deck), header, netlist),
                                 folder / "slice_schematic"))
    c_scale = model.drawn_c_scale(drawn, schematic)
    caps["c_ff"] *= c_scale

    try:
        values = {name: ota[name] for name in ("a0_db", "gm_ms", "cx_ff", "cout_ff", "slew_ua")}
    except KeyError as error:
        raise model.ModelError(f"the OTA run did not print {error.args[0]}") from None
    values.update(caps)
    values.update(swing_k2=swing["k2"], swing_k4=swing["k4"], load_ff=LOAD_FF,
                  integrate_ns=INTEGRATE_NS, correct_ns=CORRECT_NS)
    extra = {"a0_dc_db": 20 * math.log10(swing["a0"]), "c_gain_netlist": drawn["c_gain"],
             "c_gain_schematic": schematic["c_gain"], "c_scale": c_scale,
             "compression_0p4v_pct": (1 - model.compression(swing["k2"], swing["k4"], 0.4)) * 100}
    return values, extra


def model_ringing(executable, parameters, folder):
    time, vout = model.run(executable, folder / "model_ring.txt", parameters, log=log, stop_us=RINGING_STOP_US,
                           clear_us=CLEAR_US, step_v=STEP_V, step_us=STEP_US, trim=CODE_CENTRE)
    samples = vout[time >= RINGING_START_S][:RINGING_SAMPLES]
    return fit_pole_pair(samples)


def model_tone(executable, parameters, folder, amplitude, name):
    stop_us = TONE_US + (TONE_SETTLE + TONE_SAMPLES + 1) * 0.1
    time, vout = model.run(executable, folder / f"{name}.txt", parameters, log=log, stop_us=stop_us,
                           clear_us=CLEAR_US, tone_v=amplitude, tone_hz=TONE_HZ, tone_us=TONE_US, trim=CODE_CENTRE)
    samples = vout[time > TONE_US * 1e-6][TONE_SETTLE:TONE_SETTLE + TONE_SAMPLES]
    if samples.size < TONE_SAMPLES:
        raise model.ModelError(f"{name}: {samples.size} samples after settling, expected {TONE_SAMPLES}")
    return model.hd3_dbc(samples, TONE_HZ)


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])

    try:
        values, extra = block_parameters(header, netlist, folder)
        parameters = folder / "chibiq_params.txt"
        model.write_parameters(parameters, values)
        for name in model.PARAMETERS:
            print(f"{name} = {values[name]:.6g}")
        for name, value in extra.items():
            print(f"{name} = {value:.4f}")

        executable = model.build(folder / "verilator", log=log)

        log("model: ringing after the step")
        ringing = model_ringing(executable, parameters, folder)

        log("model: tone for HD3")
        _, amplitude = model_tone(executable, parameters, folder, TONE_FIRST_INPUT_V, "model_tone_first")
        tone_input = TONE_FIRST_INPUT_V * TONE_OUTPUT_V / amplitude
        hd3, amplitude = model_tone(executable, parameters, folder, tone_input, "model_tone")

        log("model: transistor ringing at code 16")
        transistor, _ = shared_ringing(CODE_CENTRE, header, netlist, folder.parents[1] / RINGING_STORE)
        transistor_hz = transistor["f0_hz"]
    except (SimError, FitError, model.ModelError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    print(f"model_f0_mhz = {ringing['f0_hz'] / 1e6:.6f}")
    print(f"model_q = {ringing['q']:.4f}")
    print(f"transistor_f0_mhz = {transistor_hz / 1e6:.6f}")
    print(f"f0_diff_pct = {(ringing['f0_hz'] / transistor_hz - 1) * 100:.4f}")
    print(f"tone_input_v = {tone_input:.5f}")
    print(f"tone_vout_vpp = {2 * amplitude:.5f}")
    print(f"hd3_dbc = {hd3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
