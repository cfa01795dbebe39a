"""Pole-pair fit of the CHIBIQ output ringing"""

import argparse
import math
import sys

import numpy as np

FS_HZ = 10e6
F0_TARGET_HZ = 2.5e6
MIN_SAMPLES = 10

# sample 1 ns before the phase falls, ahead of the early phase that samples the output
SAMPLE_BEFORE_S = 1.0e-9


class FitError(ValueError):
    """A record that cannot give a pole pair."""


def load_record(path, columns=3):
    """Columns of a record: time, differential output, sampling phase, and any asked for after them."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise FitError(f"{path}: cannot read the record ({error.strerror})") from None

    rows = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith(("#", "*")):
            continue
        fields = text.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise FitError(f"{path}:{number}: not a number in '{text[:60]}'") from None
        if len(values) < columns:
            raise FitError(f"{path}:{number}: expected {columns} columns (time, vout, phase, ...), found {len(values)}")
        rows.append(values[:columns])

    if not rows:
        raise FitError(f"{path}: the record is empty")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: the record holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise FitError(f"{path}: time does not increase")
    return tuple(data[:, k] for k in range(columns))


def edges(time, signal, threshold, rising):
    """Interpolated instants where the signal crosses the threshold, rising or falling."""
    high = signal > threshold
    index = np.nonzero((~high[:-1] & high[1:]) if rising else (high[:-1] & ~high[1:]))[0]
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 + (threshold - s0) * (t1 - t0) / (s1 - s0)


def sample_at_phase_end(time, value, phase, threshold, before=SAMPLE_BEFORE_S, start=0.0):
    # take the value just ahead of every falling edge of the phase
    instants = edges(time, phase, threshold, rising=False) - before
    instants = instants[instants >= start]
    return instants, np.interp(instants, time, value)


def fit_pole_pair(samples, fs=FS_HZ):
    """Fit x[n] = a1 x[n-1] + a2 x[n-2] + a3 x[n-3] + k and return f0, Q and the pole pair.

    The third, real pole takes up a slow drift under the ringing, such as a common mode
    still settling after CLR, which a two-pole fit would read as extra damping.
    """
    x = np.asarray(samples, dtype=float)
    if x.ndim != 1:
        raise FitError("the samples must be one sequence")
    if x.size < MIN_SAMPLES:
        raise FitError(f"{x.size} samples: a fit needs at least {MIN_SAMPLES}")
    if not np.all(np.isfinite(x)):
        raise FitError("a sample is not finite")

    # solve the prediction with a constant term, so an output offset does not bias the pole
    rows = np.column_stack([x[2:-1], x[1:-2], x[:-3], np.ones(x.size - 3)])
    target = x[3:]
    if np.ptp(x) == 0 or np.linalg.matrix_rank(rows) < 3:
        raise FitError("the record does not ring: it is constant or too regular to fit")
    (a1, a2, a3, constant), *_ = np.linalg.lstsq(rows, target, rcond=None)

    # keep the complex pair of z^3 - a1 z^2 - a2 z - a3
    roots = np.roots([1.0, -a1, -a2, -a3])
    pairs = roots[roots.imag > 1e-9 * np.abs(roots)]
    if pairs.size == 0:
        raise FitError("the record does not oscillate: the fit finds real poles")
    pole = complex(pairs[np.argmax(np.abs(pairs))])
    drift = float(np.real(roots[np.argmin(np.abs(roots.imag))]))
    radius = abs(pole)
    if radius >= 1:
        raise FitError(f"the record grows: pole radius {radius:.4f} is not inside the unit circle")

    angle = math.atan2(pole.imag, pole.real)
    f0 = angle * fs / (2 * math.pi)
    q = angle / (-2 * math.log(radius))
    offset = constant / (1 - a1 - a2 - a3)
    return {"f0_hz": f0, "q": q, "pole": pole, "drift_pole": drift, "offset": offset}


def fit_record(path, fs=FS_HZ, threshold=0.9, start=0.0, count=None):
    time, value, phase = load_record(path)
    _, samples = sample_at_phase_end(time, value, phase, threshold, start=start)
    if count is not None:
        if samples.size < count:
            raise FitError(f"{path}: {samples.size} samples after the start, {count} asked for")
        samples = samples[:count]
    result = fit_pole_pair(samples, fs)
    result["samples"] = samples.size
    return result


def input_residue(path, threshold=0.9, start=0.0, count=None):
    """Int2's OTA input X at each sampling instant, as a fraction of the output's step since the last one.

    The record's fourth column is X. At the end of the correct window X holds the OTA's static
    error, which follows the output's level, and whatever of the period's step has not settled,
    which moves the integrator's gain and with it f0. The figure is the least-squares slope of X
    on the step over the fitted samples. Near fs/4 the output's level projects onto its step by
    about one half, so a static error of -V/A0 reads as about -0.5/A0.
    """
    time, value, phase, residue = load_record(path, columns=4)
    instants, samples = sample_at_phase_end(time, value, phase, threshold, start=start)
    if count is not None:
        instants, samples = instants[:count], samples[:count]
    if samples.size < MIN_SAMPLES:
        raise FitError(f"{samples.size} samples: the residue needs at least {MIN_SAMPLES}")
    steps = np.diff(samples)
    if not np.any(steps):
        raise FitError("the output does not move between samples: no step to refer X to")
    inputs = np.interp(instants[1:], time, residue)
    return float(np.dot(inputs, steps) / np.dot(steps, steps))


def reference_move(path, threshold=0.9, start=0.0, count=None):
    """Largest peak-to-peak move of the record's fifth column (a reference level) within one period.

    A period runs from one falling edge of the phase to the next, over the fitted samples.
    """
    time, _, phase, _, level = load_record(path, columns=5)
    instants = edges(time, phase, threshold, rising=False)
    instants = instants[instants >= start]
    if count is not None:
        instants = instants[:count + 1]
    if instants.size < 2:
        raise FitError(f"{instants.size} phase edges after the start: a period needs two")
    moves = []
    for begin, end in zip(instants[:-1], instants[1:]):
        inside = (time >= begin) & (time <= end)
        window = np.concatenate([np.interp([begin, end], time, level), level[inside]])
        moves.append(window.max() - window.min())
    return float(max(moves))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit f0 and Q to the ringing of a CHIBIQ record.")
    parser.add_argument("record", help="columns: time (s), differential output (V), sampling phase (V)")
    parser.add_argument("--fs", type=float, default=FS_HZ, help="sampling clock (Hz)")
    parser.add_argument("--threshold", type=float, default=0.9, help="phase level of the sampling edge (V)")
    parser.add_argument("--start", type=float, default=0.0, help="first instant to sample (s)")
    parser.add_argument("--count", type=int, default=None, help="samples to fit, from the first")
    parser.add_argument("--residue", action="store_true", help="also print int2's settling residue (fourth column X)")
    args = parser.parse_args(argv)

    try:
        result = fit_record(args.record, args.fs, args.threshold, args.start, args.count)
        if args.residue:
            result["residue"] = input_residue(args.record, args.threshold, args.start, args.count)
    except FitError as error:
        print(f"fit: error: {error}", file=sys.stderr)
        return 1

    print(f"samples = {result['samples']}")
    print(f"f0_mhz = {result['f0_hz'] / 1e6:.6f}")
    print(f"f0_error_pct = {(result['f0_hz'] / F0_TARGET_HZ - 1) * 100:.4f}")
    print(f"q = {result['q']:.4f}")
    print(f"offset_mv = {result['offset'] * 1e3:.4f}")
    if args.residue:
        print(f"residue_pct = {result['residue'] * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
