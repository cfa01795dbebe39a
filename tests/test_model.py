"""Tests of the behavioural model and its helpers"""

import cmath
import math
import subprocess

import numpy as np
import pytest

from chibiq import model
from chibiq.fit import fit_pole_pair
from chibiq.sim import RINGING_SAMPLES, RINGING_START_S, ROOT

FS = 10e6

# capacitors of the slices at tt (fF), and the OTA input capacitance
DESIGN = {
    "a0_db": 61.05, "gm_ms": 11.29, "cx_ff": 441.8, "cout_ff": 424.2, "slew_ua": 387.7,
    "swing_k2": 0.0850, "swing_k4": 0.0719,
    "d_ff": 5708.4, "b_ff": 5708.4, "lsb_ff": 9.245, "a_ff": 7585.4, "c_ff": 8275.0,
    "e_ff": 318.27, "i_ff": 318.27, "ch1_ff": 1167.0, "ch2_ff": 1167.0, "load_ff": 500.0,
    "integrate_ns": 30.0, "correct_ns": 15.0,
}

# switches and OTA made ideal apart from the finite gain
IDEAL = dict(DESIGN, gm_ms=1e6, slew_ua=1e9, swing_k2=0.0, swing_k4=0.0)


@pytest.fixture(scope="module")
def executable(tmp_path_factory):
    print("test_model: compiling the model with Verilator")
    return model.build(tmp_path_factory.mktemp("verilator") / "obj", log=print)


def ringing(executable, folder, values, name="ring"):
    parameters = folder / f"{name}.params"
    model.write_parameters(parameters, values)
    time, vout = model.run(executable, folder / f"{name}.txt", parameters, log=print,
                           stop_us=2.01, step_v=0.8, step_us=0.53)
    return fit_pole_pair(vout[time >= RINGING_START_S][:RINGING_SAMPLES])


def integrator_error(k, k_hold, mu, f_over_fs=0.25):
    """Gain and phase error of the compensated integrator with finite gain (equation 5)."""
    gain = -k_hold * mu - 0.5 * ((1 + k) * (2 + k) - 2 * k_hold * (1 + k + k_hold)) * mu**2
    phase = k * (1 + k) * mu**2 / (2 * math.tan(math.pi * f_over_fs))
    return (1 + gain) * cmath.exp(1j * phase)


def predicted_pole(values):
    """f0 and Q from the plan's pole equation, with each integrator's error from equation 5.

    E is unswitched, so int1 sees int2's output while int2 holds, with Ch on VCMI and the
    input capacitors away. There int2 is a plain integrator, whose output falls back from the
    corrected value by (1 + k' mu) / (1 + (1 + k' + y) mu), y being the trim LSBs on Y.
    """
    d, b = values["d_ff"], values["b_ff"]
    a, c, e = values["a_ff"] / b, values["c_ff"] / d, values["e_ff"] / d
    mu = 10 ** (-values["a0_db"] / 20)
    hold1 = (values["ch1_ff"] + values["cx_ff"]) / d
    hold2 = (values["ch2_ff"] + values["cx_ff"]) / b
    trim_on_y = 16 * values["lsb_ff"] / b
    first = integrator_error(c + e, hold1, mu)
    second = integrator_error(a + values["i_ff"] / b, hold2, mu)
    e_seen = e * (1 + hold2 * mu) / (1 + (1 + hold2 + trim_on_y) * mu)

    # roots of (z - 1)^2 + G a (c z + e (z - 1)) with the loop's complex error G
    loop = first * second * a
    linear = loop * (c + e_seen) - 2
    constant = 1 - loop * e_seen
    root = cmath.sqrt(linear**2 - 4 * constant)
    pole = max(((-linear + root) / 2, (-linear - root) / 2), key=lambda z: z.imag)
    angle = cmath.phase(pole)
    return angle * FS / (2 * math.pi), angle / (-2 * math.log(abs(pole)))


# finite-gain cases

@pytest.mark.parametrize("a0_db", [40.0, 50.0])
def test_finite_gain_follows_equation_5(executable, tmp_path, a0_db):
    # with no capacitance on X beyond Ch, equation 5 holds to second order in 1/A0
    values = dict(IDEAL, a0_db=a0_db, cx_ff=0.0)
    result = ringing(executable, tmp_path, values)
    f0, q = predicted_pole(values)
    print(f"A0 {a0_db} dB: model f0 {result['f0_hz']:.1f} Hz Q {result['q']:.4f}, "
          f"equation 5 f0 {f0:.1f} Hz Q {q:.4f}")
    assert (result["f0_hz"] / f0 - 1) * 100 == pytest.approx(0, abs=0.005)
    assert result["q"] == pytest.approx(q, abs=0.02)


@pytest.mark.parametrize("a0_db", [40.0, 50.0])
def test_input_capacitance_joins_the_holding_capacitor(executable, tmp_path, a0_db):
    # C_X enters k' at first order; the tolerance covers the second-order terms of C_X that
    # equation 5 leaves out, and leaving C_X out of k' misses by more at 40 dB
    values = dict(IDEAL, a0_db=a0_db)
    result = ringing(executable, tmp_path, values)
    f0, q = predicted_pole(values)
    f0_without, _ = predicted_pole(dict(values, cx_ff=0.0))
    print(f"A0 {a0_db} dB, C_X {values['cx_ff']} fF: model f0 {result['f0_hz']:.1f} Hz Q {result['q']:.4f}, "
          f"equation 5 f0 {f0:.1f} Hz Q {q:.4f}, without C_X in k' {f0_without:.1f} Hz")
    assert (result["f0_hz"] / f0 - 1) * 100 == pytest.approx(0, abs=0.03)
    assert result["q"] == pytest.approx(q, abs=0.1)
    if a0_db == 40.0:
        assert abs(result["f0_hz"] / f0_without - 1) * 100 > 0.06


def test_finite_gain_shift_is_seen(executable, tmp_path):
    # the shift between 40 dB and a near-ideal OTA is many times the tolerance above
    low_values = dict(IDEAL, a0_db=40.0, cx_ff=0.0)
    high_values = dict(IDEAL, a0_db=140.0, cx_ff=0.0)
    low = ringing(executable, tmp_path, low_values, "low")
    high = ringing(executable, tmp_path, high_values, "high")
    shift = (low["f0_hz"] / high["f0_hz"] - 1) * 100
    expected = (predicted_pole(low_values)[0] / predicted_pole(high_values)[0] - 1) * 100
    print(f"f0 shift from 140 dB to 40 dB: model {shift:.4f} %, equation 5 {expected:.4f} %")
    assert shift < -0.2
    assert shift == pytest.approx(expected, abs=0.005)


def test_ideal_loop_matches_the_pole_equation(executable, tmp_path):
    values = dict(IDEAL, a0_db=200.0)
    result = ringing(executable, tmp_path, values)
    f0, q = predicted_pole(values)
    assert result["f0_hz"] == pytest.approx(f0, rel=1e-6)
    assert result["q"] == pytest.approx(q, rel=1e-4)


def test_trim_code_raises_f0(executable, tmp_path):
    values = dict(IDEAL, a0_db=200.0)
    parameters = tmp_path / "trim.params"
    model.write_parameters(parameters, values)
    found = {}
    for code in (15, 16, 17):
        time, vout = model.run(executable, tmp_path / f"trim{code}.txt", parameters, log=print,
                               stop_us=2.01, step_v=0.8, step_us=0.53, trim=code)
        found[code] = fit_pole_pair(vout[time >= RINGING_START_S][:RINGING_SAMPLES])["f0_hz"]
    step_up = (found[17] / found[16] - 1) * 100
    step_down = (found[16] / found[15] - 1) * 100
    print(f"f0 steps: {step_down:.4f} % and {step_up:.4f} %")

    # one LSB of D and B moves f0 by about 1.32 times its share of D
    share = values["lsb_ff"] / values["d_ff"] * 100
    assert step_up == pytest.approx(1.32 * share, rel=0.1)
    assert step_down == pytest.approx(1.32 * share, rel=0.1)


def test_icarus_gives_the_same_record(executable, tmp_path):
    print("test_model: compiling the model with Icarus Verilog")
    image = tmp_path / "chibiq.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, model.MODEL_SOURCES)], check=True)
    subprocess.run(["vvp", "-n", str(image), f"+record={tmp_path / 'icarus.txt'}", "+step_v=0.8"],
                   check=True, capture_output=True)
    model.run(executable, tmp_path / "verilator.txt", None, log=print, step_v=0.8)
    _, icarus = model.read_record(tmp_path / "icarus.txt")
    _, verilator = model.read_record(tmp_path / "verilator.txt")
    assert icarus.size == verilator.size
    assert np.max(np.abs(icarus - verilator)) < 1e-9
    assert np.ptp(verilator) > 0.05


# parameter files

def test_parameters_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    model.write_parameters(path, DESIGN)
    assert model.read_parameters(path) == pytest.approx(DESIGN, rel=1e-8)


@pytest.mark.parametrize("text", [
    "a0_db 61\nnokit_gain 3\n",
    "a0_db 61 dB\n",
    "a0_db sixty\n",
    "a0_db 61.0.1\n",
    "a0_db\n",
    "a0_db 61\na0_db 62\n",
])
def test_garbled_parameter_file_fails(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(model.ModelError):
        model.read_parameters(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_parameters(tmp_path / "absent.txt")


def test_writer_refuses_an_incomplete_set(tmp_path):
    values = dict(DESIGN)
    del values["cx_ff"]
    with pytest.raises(model.ModelError):
        model.write_parameters(tmp_path / "params.txt", values)


@pytest.mark.parametrize("text", ["a0_db 61\nnokit_gain 3\n", "gm_ms 11.3x\n", "cx_ff 400 500\n", "d_ff 5708\nd_ff 5709\n"])
def test_model_stops_on_a_garbled_file(executable, tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    result = subprocess.run([str(executable), f"+record={tmp_path / 'out.txt'}", f"+chibiq_params={path}"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "chibiq_model" in result.stdout + result.stderr


def test_model_reads_comments_and_keeps_defaults(executable, tmp_path):
    path = tmp_path / "partial.txt"
    path.write_text("# gain only\n\na0_db 61.05   # dB\n")
    result = subprocess.run([str(executable), f"+record={tmp_path / 'out.txt'}", f"+chibiq_params={path}",
                             "+step_v=0.8"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "1 parameters" in result.stdout


# HD3 measurement

def tone_record(amplitude=0.4, hd3_dbc=-60.0, frequency=2.51e6, third_at=None, count=4000, phase=0.7):
    n = np.arange(count)
    third = amplitude * 10 ** (hd3_dbc / 20)
    where = model.alias(3 * frequency) if third_at is None else third_at
    return (0.003 + amplitude * np.cos(2 * math.pi * frequency / FS * n + phase)
            + third * np.cos(2 * math.pi * where / FS * n + 0.2))


def test_hd3_of_a_known_harmonic():
    hd3, amplitude = model.hd3_dbc(tone_record(hd3_dbc=-60.0), 2.51e6)
    assert hd3 == pytest.approx(-60.0, abs=0.01)
    assert amplitude == pytest.approx(0.4, rel=1e-6)


def test_hd3_third_harmonic_aliases_below_f0():
    assert model.alias(3 * 2.51e6) == pytest.approx(2.47e6)
    assert model.alias(2 * 2.51e6) == pytest.approx(4.98e6)


def test_hd3_sees_a_doubled_harmonic():
    single, _ = model.hd3_dbc(tone_record(hd3_dbc=-66.0), 2.51e6)
    double, _ = model.hd3_dbc(tone_record(hd3_dbc=-66.0 + 20 * math.log10(2)), 2.51e6)
    assert double - single == pytest.approx(20 * math.log10(2), abs=0.01)
    assert single == pytest.approx(-66.0, abs=0.01)


def test_hd3_ignores_a_tone_at_another_frequency():
    # a -40 dBc spur 20 kHz from where the harmonic aliases is not the harmonic
    record = tone_record(hd3_dbc=-40.0, third_at=2.45e6) + tone_record(amplitude=0.0)
    hd3, _ = model.hd3_dbc(record, 2.51e6)
    assert hd3 < -60


def test_hd3_of_the_wrong_tone_fails():
    with pytest.raises(model.ModelError):
        model.hd3_dbc(tone_record(frequency=2.49e6), 2.51e6)


def test_hd3_of_a_short_record_fails():
    with pytest.raises(model.ModelError):
        model.hd3_dbc(tone_record(count=300), 2.51e6)


@pytest.mark.parametrize("samples", [np.array([]), np.full(4000, np.nan), np.zeros(4000)])
def test_hd3_of_a_missing_or_empty_signal_fails(samples):
    with pytest.raises(model.ModelError):
        model.hd3_dbc(samples, 2.51e6)


def test_hd3_at_fs_over_4_fails():
    # at exactly fs/4 the third harmonic aliases onto the tone
    with pytest.raises(model.ModelError):
        model.hd3_dbc(tone_record(frequency=2.5e6), 2.5e6)


# model records

def test_garbled_record_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("# time_s vout_v\n1e-7 0.01\n2e-7 0.0x2\n")
    with pytest.raises(model.ModelError):
        model.read_record(path)


def test_missing_or_empty_record_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_record(tmp_path / "absent.txt")
    (tmp_path / "empty.txt").write_text("# time_s vout_v\n")
    with pytest.raises(model.ModelError):
        model.read_record(tmp_path / "empty.txt")


# swing curve and capacitors

def sweep(a0=1130.0, k2=0.08, k4=0.07, offset=2e-5):
    vout = np.linspace(-1.0, 1.0, 201)
    return offset + vout / a0 * (1 + k2 * vout**2 + k4 * vout**4), vout


def test_swing_curve_of_a_known_sweep():
    vin, vout = sweep()
    curve = model.swing_curve(vin, vout)
    assert curve["a0"] == pytest.approx(1130.0, rel=1e-6)
    assert curve["k2"] == pytest.approx(0.08, rel=1e-4)
    assert curve["k4"] == pytest.approx(0.07, rel=1e-4)
    assert curve["offset_v"] == pytest.approx(2e-5, rel=1e-4)


def test_swing_curve_orders_two_compressions():
    soft = model.swing_curve(*sweep(k2=0.04))
    hard = model.swing_curve(*sweep(k2=0.16))
    assert model.compression(hard["k2"], hard["k4"], 0.4) < model.compression(soft["k2"], soft["k4"], 0.4) < 1


def test_swing_curve_of_a_short_sweep_fails():
    vin, vout = sweep()
    inside = np.abs(vout) < 0.3
    with pytest.raises(model.ModelError):
        model.swing_curve(vin[inside], vout[inside])


def test_garbled_swing_file_fails(tmp_path):
    path = tmp_path / "swing.txt"
    path.write_text("-1e-3 -1e-3 -1.0\n0 0 nokit\n")
    with pytest.raises(model.ModelError):
        model.read_swing(path)


def test_slice_capacitors_are_read_from_the_netlists():
    geometry = model.slice_capacitors(ROOT)
    assert geometry["d"] == [(5.0, 5.0, 105)]
    assert geometry["b"] == [(5.0, 5.0, 105)]
    assert geometry["e"] == [(5.0, 5.0, 4), (4.6, 4.6, 2)]
    assert geometry["i"] == geometry["e"]
    assert geometry["ch1"] == geometry["ch2"]
    assert set(geometry) == set(model.SLICE_CAPACITORS)


def test_missing_capacitor_fails():
    text = ".subckt integ1_side y x\nxd y out sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=105 mult=105\n.ends\n"
    assert model.mim_instances(text, "integ1_side") == {"xd": (5.0, 5.0, 105)}
    with pytest.raises(model.ModelError):
        model.mim_instances(text, "integ2_side")


def test_capacitors_need_every_figure():
    figures = {f"cap_{key}_ff": 100.0 for key in model.SLICE_CAPACITORS}
    figures.update(trim_0_ff=286.6, trim_16_ff=138.7, trim_31_ff=0.0)
    values = model.capacitors(figures)
    assert values["lsb_ff"] == pytest.approx(286.6 / 31)
    assert values["d_ff"] == pytest.approx(238.7)
    del figures["trim_31_ff"]
    with pytest.raises(model.ModelError):
        model.capacitors(figures)


def test_read_swing_takes_input_and_output_columns(tmp_path):
    path = tmp_path / "swing.txt"
    path.write_text("0 0.001 0.5\n1 0.002 0.6\n2 0.003 0.7\n")
    vin, vout = model.read_swing(path)
    assert list(vin) == [0.001, 0.002, 0.003]
    assert list(vout) == [0.5, 0.6, 0.7]


def test_schematic_slice_deck_renames_int1_beside_the_netlist():
    deck = (ROOT / "benches" / "slice_gain.sp").read_text()
    text = model.schematic_slice_deck(deck)
    assert text.splitlines()[0] == deck.splitlines()[0]
    assert ".subckt integ1_schematic " in text
    assert ".subckt integ1_schematic_side " in text
    assert ".subckt integ1 " not in text
    assert " integ1_side" not in text
    instance = [line for line in text.splitlines() if line.startswith("+ ") and " vdd 0 " in line]
    assert len(instance) == 1 and instance[0].split()[-1] == "integ1_schematic"


def test_schematic_slice_deck_needs_one_int1():
    with pytest.raises(model.ModelError):
        model.schematic_slice_deck("title\nvdd vdd 0 1.8\n.end\n")


def test_drawn_c_scale():
    assert model.drawn_c_scale({"c_gain": 1.4444}, {"c_gain": 1.4541}) == pytest.approx(1.4444 / 1.4541)
    with pytest.raises(model.ModelError):
        model.drawn_c_scale({}, {"c_gain": 1.4541})
    with pytest.raises(model.ModelError):
        model.drawn_c_scale({"c_gain": -1.0}, {"c_gain": 1.4541})
