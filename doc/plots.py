"""Datasheet plots of CHIBIQ from a sign-off run's records"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from chibiq.fit import fit_pole_pair, load_record, sample_at_phase_end  # noqa: E402
from chibiq.loop import differential_loop  # noqa: E402
from chibiq.sim import RINGING_START_S  # noqa: E402

FIGSIZE = (6.0, 3.4)
F0_HZ = 2.5e6
MIN_TONE_POINTS = 3


class PlotError(ValueError):
    """A record that cannot be plotted."""


def save(figure, path, run):
    # name the run under every plot
    figure.text(0.5, 0.01, f"From {run}", ha="center", va="bottom", fontsize=7, color="0.3")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=110)
    plt.close(figure)
    print(f"plots: wrote {path}")
    return path


def ringing(spec, out, run):
    time, value, phase = load_record(spec / "ringing" / "tt" / "ring.txt")
    instants, samples = sample_at_phase_end(time, value, phase, 0.9)
    keep = instants >= RINGING_START_S
    result = fit_pole_pair(samples[keep])
    figure, axis = plt.subplots(figsize=FIGSIZE)
    axis.plot(time * 1e6, value * 1e3, lw=0.6, color="0.6", label="OUTP - OUTN")
    axis.plot(instants[keep] * 1e6, samples[keep] * 1e3, "o", ms=3, label="end of p2")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("differential output (mV)")
    axis.set_title(f"Step ringing at tt, code 16: f0 {result['f0_hz'] / 1e6:.4f} MHz, Q {result['q']:.2f}")
    axis.legend(loc="upper right", fontsize=8)
    return save(figure, out / "ringing_tt.png", run)


def trimrange(spec, out, run):
    log = (spec / "trimrange" / "tt" / "command.log").read_text()
    found = {int(code): float(f0) for code, f0 in re.findall(r"code\s+(\d+) f0 (\S+) MHz", log)}
    if len(found) != 32:
        raise PlotError(f"{len(found)} codes in the trimrange log, expected 32")
    codes = np.arange(32)
    f0 = np.array([found[code] for code in codes])
    figure, axis = plt.subplots(figsize=FIGSIZE)
    axis.plot(codes, (f0 / 2.5 - 1) * 100, "o-", ms=3)
    axis.axhspan(-0.5, 0.5, color="0.9", label="trimmed limit, +-0.5%")
    axis.set_xlabel("TRIM code")
    axis.set_ylabel("f0 error from 2.5 MHz (%)")
    axis.set_title("Trim range at tt")
    axis.legend(loc="upper left", fontsize=8)
    return save(figure, out / "trim_tt.png", run)


def loop(spec, out, run):
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(6.0, 4.6), sharex=True)
    for state, k, label in (("p2_integrate", 2, "int2 integrate"), ("p2_integrate", 1, "int1 hold"),
                            ("p2_correct", 2, "int2 correct")):
        frequency, gain, _ = differential_loop(spec / "loop" / "tt" / state, k)
        gain_axis.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=label)
        phase_axis.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), label=label)
    gain_axis.axhline(0, color="0.5", lw=0.5)
    gain_axis.set_ylabel("loop gain (dB)")
    gain_axis.set_title("Differential OTA loop, broken at X, tt")
    gain_axis.legend(fontsize=8)
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    phase_axis.set_xlim(1e5, 1e10)
    gain_axis.set_ylim(-40, 70)
    return save(figure, out / "loop_tt.png", run)


def load_tone_response(path, f0=F0_HZ):
    """Frequency (Hz) and gain (dB) of a tone response; only blank lines and # comments are passed over."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PlotError(f"{path}: cannot read the tone response ({error.strerror})") from None

    # read two columns a line
    rows = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 2:
            raise PlotError(f"{path}:{number}: expected 2 columns (frequency, gain in dB), found {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise PlotError(f"{path}:{number}: not a number in '{text[:60]}'") from None

    # check the sweep
    if not rows:
        raise PlotError(f"{path}: no line of 2 columns of numbers")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: a value is not finite")
    if len(data) < MIN_TONE_POINTS:
        raise PlotError(f"{path}: {len(data)} points, a response needs at least {MIN_TONE_POINTS}")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"{path}: frequency does not rise from line to line")
    if not data[0, 0] <= f0 <= data[-1, 0]:
        raise PlotError(f"{path}: {data[0, 0]:g} to {data[-1, 0]:g} Hz does not span f0 = {f0:g} Hz")
    return data[:, 0], data[:, 1]


def tone_response(path, out, run, name="tone_response.png"):
    frequency, gain = load_tone_response(path)
    peak = int(np.argmax(gain))
    figure, axis = plt.subplots(figsize=FIGSIZE)
    axis.plot(frequency / 1e6, gain, "o-", ms=3, label="tone gain")
    axis.axvline(F0_HZ / 1e6, color="0.5", lw=0.5, label="2.5 MHz")
    axis.axhline(gain[peak] - 3, color="0.5", lw=0.5, ls="--", label="3 dB below the peak")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("gain (dB)")
    peak_text = f"{frequency[peak] / 1e6:.4f} MHz, {round(float(gain[peak]), 2) + 0.0:+.2f} dB"
    axis.set_title(f"Tone response around f0, peak at {peak_text}")
    axis.legend(loc="lower center", fontsize=8)
    return save(figure, Path(out) / name, run)


def run_label(text):
    if text:
        return text
    path = ROOT / "doc" / "results" / "RUN"
    if not path.exists():
        raise PlotError(f"give --run, the run that wrote the records, since {path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 1:
        raise PlotError(f"{path}: the run label must be one line, found {len(lines)}")
    return lines[0].rstrip(".")


def main(argv=None):
    plots = {"ringing": ringing, "trimrange": trimrange, "loop": loop}
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from a sign-off run.")
    parser.add_argument("spec", nargs="?", default="build/signoff/chibiq/spec", help="the run's spec folder")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    parser.add_argument("--run", help="the run that wrote the records, for the captions (default: doc/results/RUN)")
    parser.add_argument("--only", help=f"some of {', '.join(plots)}, with commas between them")
    parser.add_argument("--tone", help="a tone response file (frequency, gain in dB) to draw as well")
    args = parser.parse_args(argv)
    spec, out = Path(args.spec), Path(args.out)
    chosen = args.only.split(",") if args.only else list(plots)
    if unknown := [name for name in chosen if name not in plots]:
        parser.error(f"no plot {', '.join(unknown)}; there are {', '.join(plots)}")

    # draw each plot with its run under it
    try:
        run = run_label(args.run)
        for name in chosen:
            print(f"plots: {name}")
            plots[name](spec, out, run)
        if args.tone:
            print("plots: tone response")
            tone_response(args.tone, out, run)
    except (PlotError, OSError, ValueError) as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
