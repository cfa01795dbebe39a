"""Parameters, records and HD3 of the CHIBIQ behavioural model"""

import math
import re
import subprocess
from pathlib import Path

import numpy as np

from chibiq.fit import FS_HZ, FitError
from chibiq.settle import load_columns
from chibiq.sim import ROOT

MODEL_SOURCES = [ROOT / "model" / "chibiq.sv", ROOT / "model" / "chibiq_tb.sv"]

# names the model reads, in the order they are written
PARAMETERS = (
    "a0_db", "gm_ms", "cx_ff", "cout_ff", "slew_ua", "swing_k2", "swing_k4",
    "d_ff", "b_ff", "lsb_ff", "a_ff", "c_ff", "e_ff", "i_ff", "ch1_ff", "ch2_ff", "load_ff",
    "integrate_ns", "correct_ns",
)

NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")

# MIM instances of each capacitor, in parallel, by the subcircuit that holds them
SLICE_CAPACITORS = {
    "d": ("integ1", "integ1_side", ("xd",)),
    "c": ("integ1", "integ1_side", ("xc",)),
    "e": ("integ1", "integ1_side", ("xe", "xef")),
    "ch1": ("integ1", "integ1_side", ("xch",)),
    "b": ("integ2", "integ2_side", ("xb",)),
    "a": ("integ2", "integ2_side", ("xa", "xaf")),
    "i": ("integ2", "integ2_side", ("xi", "xif")),
    "ch2": ("integ2", "integ2_side", ("xch",)),
}

TRIM_CODES = (0, 16, 31)
CAPACITOR_HZ = 2.5e6

# fit the swing curve up to this differential output (V)
SWING_SPAN_V = 0.6
SWING_MIN_POINTS = 12


class ModelError(ValueError):
    """A parameter, record or measurement that the model cannot use."""


def write_parameters(path, values):
    missing = [name for name in PARAMETERS if name not in values]
    extra = sorted(set(values) - set(PARAMETERS))
    if missing or extra:
        raise ModelError(f"parameters missing: {missing}, unknown: {extra}")
    lines = []
    for name in PARAMETERS:
        value = float(values[name])
        if not math.isfinite(value):
            raise ModelError(f"parameter {name} is {value}")
        lines.append(f"{name} {value:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """The parameter file as the model reads it: 'name value' lines, '#' comments."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error.strerror})") from None
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ModelError(f"{path}:{number}: expected 'name value', found '{line.strip()}'")
        name, value = fields
        if name not in PARAMETERS:
            raise ModelError(f"{path}:{number}: unknown parameter '{name}'")
        if not NUMBER.match(value):
            raise ModelError(f"{path}:{number}: '{value}' is not a number")
        if name in values:
            raise ModelError(f"{path}:{number}: '{name}' is given twice")
        values[name] = float(value)
    return values


def read_swing(path):
    """Differential input and output of the OTA's DC sweep (wrdata: sweep, vin, vout)."""
    try:
        _, vin, vout = load_columns(path, 3)
    except FitError as error:
        raise ModelError(str(error)) from None
    return vin, vout


def swing_curve(vin, vout, span=SWING_SPAN_V):
    """DC gain and compression of vin = p0 + (vout / A0)(1 + k2 vout^2 + k4 vout^4) + even terms."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    inside = np.abs(vout) <= span
    if np.count_nonzero(inside) < SWING_MIN_POINTS:
        raise ModelError(f"{np.count_nonzero(inside)} sweep points within {span} V, the fit needs {SWING_MIN_POINTS}")
    if vout.max() < span or vout.min() > -span:
        raise ModelError(f"the sweep does not reach {span} V of output on both sides")
    if np.any(np.diff(vout[inside]) <= 0):
        raise ModelError("the output does not rise with the input inside the span")
    powers = np.column_stack([vout[inside] ** k for k in range(6)])
    coefficients, *_ = np.linalg.lstsq(powers, vin[inside], rcond=None)
    slope = coefficients[1]
    if slope <= 0:
        raise ModelError("the swing curve has no positive gain at zero output")
    return {"a0": 1 / slope, "k2": coefficients[3] / slope, "k4": coefficients[5] / slope,
            "offset_v": coefficients[0]}


def compression(k2, k4, vout):
    """Incremental gain at a differential output, relative to the gain at zero."""
    return 1 / (1 + 3 * k2 * vout**2 + 5 * k4 * vout**4)


def mim_instances(text, subcircuit):
    """MIM instances of one subcircuit: name -> (w, l, m)."""
    body = re.search(rf"^\.subckt\s+{subcircuit}\b(.*?)^\.ends", text, flags=re.M | re.S | re.I)
    if body is None:
        raise ModelError(f"no subcircuit {subcircuit}")
    found = {}
    pattern = r"^(x\w+)\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+w=(\S+)\s+l=(\S+)\s+m=(\d+)\s+mult=(\d+)"
    for name, w, l, m, mult in re.findall(pattern, body.group(1), flags=re.M):
        if m != mult:
            raise ModelError(f"{subcircuit}.{name}: m={m} and mult={mult} differ")
        found[name] = (float(w), float(l), int(m))
    return found


def slice_capacitors(root=ROOT):
    """Geometry of every ratioed capacitor, read from the slice netlists: key -> [(w, l, m), ...]."""
    texts = {cell: (Path(root) / "ip" / f"{cell}.spice").read_text() for cell in ("integ1", "integ2")}
    geometry = {}
    for key, (cell, subcircuit, instances) in SLICE_CAPACITORS.items():
        found = mim_instances(texts[cell], subcircuit)
        missing = [name for name in instances if name not in found]
        if missing:
            raise ModelError(f"{cell}: no MIM instance {', '.join(missing)} in {subcircuit}")
        geometry[key] = [found[name] for name in instances]
    return geometry


def capacitor_deck(geometry):
    """Deck body measuring each slice capacitor and the trim array at 2.5 MHz."""
    lines = ["* the MIMs of each slice capacitor in parallel, each capacitor driven alone"]
    for key, parts in geometry.items():
        for part, (w, l, m) in enumerate(parts):
            lines.append(f"xcap_{key}_{part} node_{key} 0 sky130_fd_pr__cap_mim_m3_1 w={w:g} l={l:g} m={m} mult={m}")
        lines.append(f"vcap_{key} node_{key} 0 dc 0 ac 1")
    lines += ["", "* trim array at three codes, top at VCM, drive plate driven", "vdd vdd 0 {vdd}",
              "vcm vcm 0 {vdd/2}", "vhigh high 0 {vdd}", "vlow low 0 0"]
    for code in TRIM_CODES:
        bits = " ".join("high" if code >> bit & 1 else "low" for bit in range(5))
        lines.append(f"xtrim_{code} top_{code} drive_{code} vcm {bits} vdd 0 trim_array")
        lines.append(f"vtop_{code} top_{code} 0 {{vdd/2}}")
        lines.append(f"vdrive_{code} drive_{code} 0 dc {{vdd/2}} ac 1")
    lines += ["", ".control", f"ac lin 1 {CAPACITOR_HZ:g} {CAPACITOR_HZ:g}", f"let omega = 2*pi*{CAPACITOR_HZ:g}"]
    for key in geometry:
        lines.append(f"let {key}_ff = 1e15*abs(imag(i(vcap_{key})))/omega")
        lines.append(f"echo \"cap_{key}_ff = $&{key}_ff\"")
    for code in TRIM_CODES:
        lines.append(f"let trim_{code}_ff = 1e15*abs(imag(i(vtop_{code})))/omega")
        lines.append(f"echo \"trim_{code}_ff = $&trim_{code}_ff\"")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def capacitors(figures):
    """Model capacitors (fF) from the capacitor deck's figures: D and B at code 16, and the LSB."""
    try:
        lsb = (figures["trim_0_ff"] - figures["trim_31_ff"]) / 31
        values = {
            "d_ff": figures["cap_d_ff"] + figures["trim_16_ff"],
            "b_ff": figures["cap_b_ff"] + figures["trim_16_ff"],
            "lsb_ff": lsb,
            "a_ff": figures["cap_a_ff"],
            "c_ff": figures["cap_c_ff"],
            "e_ff": figures["cap_e_ff"],
            "i_ff": figures["cap_i_ff"],
            "ch1_ff": figures["cap_ch1_ff"],
            "ch2_ff": figures["cap_ch2_ff"],
        }
    except KeyError as error:
        raise ModelError(f"the capacitor run did not print {error.args[0]}") from None
    if not all(value > 0 for value in values.values()):
        raise ModelError(f"a capacitor is not positive: {values}")
    return values


def schematic_slice_deck(deck, root=ROOT):
    """The slice bench with int1 from its schematic, renamed so that it stands beside the netlist's int1."""
    text = (Path(root) / "ip" / "integ1.spice").read_text()
    text = re.sub(r"\binteg1_side\b", "integ1_schematic_side", text)
    text = re.sub(r"^(\.(?:subckt|ends)\s+)integ1\b", r"\1integ1_schematic", text, flags=re.M)
    deck, count = re.subn(r"^(\+.*\s)integ1\s*$", r"\1integ1_schematic", deck, flags=re.M)
    if count != 1:
        raise ModelError(f"the slice deck has {count} int1 instances, expected one")
    title, _, rest = deck.partition("\n")
    return f"{title}\n{text}\n{rest}"


def drawn_c_scale(netlist_figures, schematic_figures):
    """C of the model times this: int1's charge gain in the netlist over that of its schematic."""
    try:
        drawn, schematic = netlist_figures["c_gain"], schematic_figures["c_gain"]
    except KeyError:
        raise ModelError("a slice run did not print c_gain") from None
    if not (drawn > 0 and schematic > 0):
        raise ModelError(f"a slice charge gain is not positive: {drawn}, {schematic}")
    return drawn / schematic


def build(folder, log=print):
    """Compile the model and its testbench with Verilator into folder; return the executable."""
    folder = Path(folder)
    command = ["verilator", "--binary", "--timing", "-j", "1", "--build-jobs", "1", "--Mdir", str(folder),
               "--top-module", "chibiq_tb", *map(str, MODEL_SOURCES)]
    log("model: compiling with Verilator")
    result = subprocess.run(command, capture_output=True, text=True)
    (folder.parent / "verilator.log").write_text(result.stdout + result.stderr)
    executable = folder / "Vchibiq_tb"
    if result.returncode != 0 or not executable.exists():
        raise ModelError(f"Verilator failed ({result.returncode}); see {folder.parent / 'verilator.log'}")
    return executable


def run(executable, record, parameters=None, log=print, **plusargs):
    """Run the testbench once and return (time, vout) of its record."""
    command = [str(executable), f"+record={record}"]
    if parameters is not None:
        command.append(f"+chibiq_params={parameters}")
    command += [f"+{name}={value}" for name, value in plusargs.items()]
    result = subprocess.run(command, capture_output=True, text=True)
    Path(f"{record}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "%Error" in result.stdout + result.stderr:
        raise ModelError(f"the model run failed ({result.returncode}); see {record}.log")
    for line in result.stdout.splitlines():
        if line.startswith(("chibiq_tb:", "chibiq_model:")):
            log(line)
    return read_record(record)


def read_record(path):
    """Sample times and outputs of a model record: '# ...' comments, then 'time vout' lines."""
    rows = []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"{path}: cannot read the record ({error.strerror})") from None
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2 or not all(NUMBER.match(field) for field in fields):
            raise ModelError(f"{path}:{number}: expected 'time vout', found '{line.strip()}'")
        rows.append([float(field) for field in fields])
    if not rows:
        raise ModelError(f"{path}: the record is empty")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ModelError(f"{path}: time does not increase")
    return data[:, 0], data[:, 1]


def alias(frequency, fs=FS_HZ):
    """Where a frequency lands after sampling, between 0 and fs/2."""
    folded = math.fmod(frequency, fs)
    return fs - folded if folded > fs / 2 else folded


def tone_fit(samples, frequencies, fs=FS_HZ):
    """Least-squares amplitudes of tones at known frequencies on a constant, and the residual's rms."""
    x = np.asarray(samples, dtype=float)
    n = np.arange(x.size)
    columns = [np.ones(x.size)]
    for frequency in frequencies:
        angle = 2 * math.pi * frequency / fs * n
        columns += [np.cos(angle), np.sin(angle)]
    basis = np.column_stack(columns)
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise ModelError("two fitted tones fall on the same frequency, or on DC or fs/2")
    coefficients, *_ = np.linalg.lstsq(basis, x, rcond=None)
    residual = x - basis @ coefficients
    amplitudes = [math.hypot(coefficients[1 + 2 * k], coefficients[2 + 2 * k]) for k in range(len(frequencies))]
    return amplitudes, float(np.sqrt(np.mean(residual**2)))


def hd3_dbc(samples, frequency, fs=FS_HZ):
    """Third harmonic against the tone, in dBc, from a record of output samples.

    The harmonic is taken where it aliases, and the record must span enough periods of
    the difference between tone and alias to tell them apart.
    """
    x = np.asarray(samples, dtype=float)
    if x.ndim != 1 or x.size == 0 or not np.all(np.isfinite(x)):
        raise ModelError("the samples must be one finite sequence")
    tone = alias(frequency, fs)
    third = alias(3 * frequency, fs)
    second = alias(2 * frequency, fs)
    spacing = min(abs(tone - third), abs(tone - second), abs(third - second), tone, third, fs / 2 - tone)
    if spacing <= 0:
        raise ModelError(f"the third harmonic of {frequency:g} Hz falls on the tone, DC or fs/2")
    needed = math.ceil(4 * fs / spacing)
    if x.size < needed:
        raise ModelError(f"{x.size} samples: telling {frequency:g} Hz from its harmonics needs {needed}")

    # fit tone, second and third harmonic together, then check that the tone explains the record
    (fundamental, _, harmonic), residual = tone_fit(x, [tone, second, third], fs)
    if fundamental <= 0 or residual > 0.1 * fundamental:
        raise ModelError(f"no tone at {frequency:g} Hz: amplitude {fundamental:.3g}, residual {residual:.3g} rms")
    if harmonic <= 0:
        raise ModelError("the third harmonic is exactly zero")
    return 20 * math.log10(harmonic / fundamental), fundamental
