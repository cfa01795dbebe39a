"""Settling of the CHIBIQ integrators inside their phase windows"""

import argparse
import sys

import numpy as np

from chibiq.fit import SAMPLE_BEFORE_S as BEFORE_S
from chibiq.fit import FitError, edges

TOLERANCE_V = 1e-3


def load_columns(path, count):
    try:
        data = np.loadtxt(path, ndmin=2)
    except OSError as error:
        raise FitError(f"{path}: cannot read the record ({error.strerror})") from None
    except ValueError as error:
        raise FitError(f"{path}: not a number in the record ({error})") from None
    if data.shape[1] != count:
        raise FitError(f"{path}: expected {count} columns, found {data.shape[1]}")
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise FitError(f"{path}: the record is empty or holds a value that is not finite")
    return data.T


def settle_time(time, value, start, end, tolerance=TOLERANCE_V):
    """Time after start until value stays within tolerance of its value at end."""
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise FitError(f"no points in the window {start:.4g} s to {end:.4g} s")
    final = np.interp(end, time, value)
    outside = np.nonzero(inside & (np.abs(value - final) > tolerance))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    return min(time[last + 1], end) - start


def windows(time, phase, correct_complement, threshold, start=0.0):
    """Integrate (phase rise to complement fall) and correct (complement fall to phase fall) windows,
    each ending where the output is sampled, BEFORE_S ahead of its closing edge."""
    rises = edges(time, phase, threshold, True)
    all_falls = edges(time, phase, threshold, False)
    all_cuts = edges(time, correct_complement, threshold, False)
    result = []
    for rise in rises[rises >= start]:
        falls = all_falls[all_falls > rise]
        cuts = all_cuts[all_cuts > rise]
        if falls.size == 0 or cuts.size == 0 or cuts[0] > falls[0]:
            continue
        result.append((rise, cuts[0] - BEFORE_S, falls[0] - BEFORE_S))
    if not result:
        raise FitError("the record holds no whole phase with its correct window")
    return result


def settling(time, value, phase, complement, threshold, tolerance=TOLERANCE_V, start=0.0):
    """Worst integrate and correct settling against the shortest windows, in seconds."""
    worst = {"integrate": 0.0, "correct": 0.0}
    shortest = {"integrate": np.inf, "correct": np.inf}
    for rise, cut, fall in windows(time, phase, complement, threshold, start):
        worst["integrate"] = max(worst["integrate"], settle_time(time, value, rise, cut, tolerance))
        worst["correct"] = max(worst["correct"], settle_time(time, value, cut + BEFORE_S, fall, tolerance))
        shortest["integrate"] = min(shortest["integrate"], cut - rise)
        shortest["correct"] = min(shortest["correct"], fall - cut - BEFORE_S)
    return worst, shortest


def worst_margins(results):
    """Smallest window less settling time of each part, over several integrators' (worst, shortest)."""
    return {part: min(shortest[part] - worst[part] for worst, shortest in results)
            for part in ("integrate", "correct")}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Integrator settling against the phase windows.")
    parser.add_argument("record", help="columns: time, v1, v2, p1, p1c, p2, p2c")
    parser.add_argument("--threshold", type=float, default=0.9, help="phase level (V)")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE_V, help="settling band (V)")
    parser.add_argument("--start", type=float, default=0.0, help="first phase to judge (s)")
    args = parser.parse_args(argv)

    try:
        time, v1, v2, p1, p1c, p2, p2c = load_columns(args.record, 7)
        results = []
        for name, value, phase, complement in (("int1", v1, p1, p1c), ("int2", v2, p2, p2c)):
            worst, shortest = settling(time, value, phase, complement, args.threshold, args.tolerance, args.start)
            results.append((worst, shortest))
            for part in ("integrate", "correct"):
                print(f"{name}_{part}_settle_ns = {worst[part] * 1e9:.3f}")
                print(f"{name}_{part}_window_ns = {shortest[part] * 1e9:.3f}")

        # report the smaller spare time of the two integrators
        for part, margin in worst_margins(results).items():
            print(f"{part}_margin_ns = {margin * 1e9:.3f}")
    except FitError as error:
        print(f"settle: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
