"""Production trim of the CHIBIQ centre frequency"""

import math

CODE_MIN = 0
CODE_MAX = 31
CODE_CENTRE = 16
F0_TARGET_HZ = 2.5e6

# f0 moves -1.32% for +1% on both D and B at fs/4
F0_SENSITIVITY = 1.32

# one 1.91 um x 1.91 um unit against D = B at code 16, both at tt
# (signoff sim signoff/chibiq.toml trimcap --corner tt: lsb_ff 8.4872, code 16 127.31 fF)
UNIT_FF = 8.487
D_CENTRE_FF = 5696.6
LSB_FRACTION = UNIT_FF / D_CENTRE_FF

# below the smallest f0 step between adjacent codes at tt (step_min_pct 0.1798% in the clean-clone run of
# b435f70, 0.1821% in that of fd9ab2b, and steps move by up to 0.004% between runs), so a code within half
# of it from the target is the nearest and needs no neighbour run
SMALLEST_STEP_PCT = 0.17


class TrimError(ValueError):
    """A trim that cannot be carried out."""


def error_pct(f0_hz, target_hz=F0_TARGET_HZ):
    return (f0_hz / target_hz - 1) * 100


def code_from_centre(f0_centre_hz, target_hz=F0_TARGET_HZ, lsb_fraction=LSB_FRACTION,
                     sensitivity=F0_SENSITIVITY):
    """Code that cancels the gain error m = delta f0 / 1.32 measured at the centre code."""
    if not (f0_centre_hz > 0 and math.isfinite(f0_centre_hz)):
        raise TrimError(f"f0 at the centre code is {f0_centre_hz!r}, not a frequency")

    # scale D and B by (1 + m); each code step takes one LSB out of them
    gain_error = (f0_centre_hz / target_hz - 1) / sensitivity
    steps = gain_error / lsb_fraction
    code = CODE_CENTRE - round(steps)
    return min(CODE_MAX, max(CODE_MIN, code))


def neighbour(code, f0_hz, target_hz=F0_TARGET_HZ):
    """Adjacent code on the side of the remaining error, or None at the end of the range."""
    # f0 rises with the code, so a low f0 asks for the next code up
    step = 1 if f0_hz < target_hz else -1
    candidate = code + step
    if CODE_MIN <= candidate <= CODE_MAX:
        return candidate
    return None


def better(first, second, target_hz=F0_TARGET_HZ):
    """Of two (code, f0) pairs, the one nearer the target; the first on a tie."""
    if abs(second[1] - target_hz) < abs(first[1] - target_hz):
        return second
    return first


def trim(measure, target_hz=F0_TARGET_HZ, lsb_fraction=LSB_FRACTION, smallest_step_pct=SMALLEST_STEP_PCT, log=print):
    """Run the trim with measure(code) -> f0 in Hz; return the chosen code and every measurement."""
    measured = {}

    def take(code):
        f0 = float(measure(code))
        if not (f0 > 0 and math.isfinite(f0)):
            raise TrimError(f"measurement at code {code} returned {f0!r}")
        measured[code] = f0
        log(f"trim: code {code:2d} f0 {f0 / 1e6:.5f} MHz ({error_pct(f0, target_hz):+.3f}%)")
        return f0

    # measure the centre and compute the code
    f0_centre = take(CODE_CENTRE)
    code = code_from_centre(f0_centre, target_hz, lsb_fraction)

    # verify it, and its neighbour on the side of the remaining error unless it is within half a step
    f0_code = measured[code] if code in measured else take(code)
    chosen = (code, f0_code)
    other = neighbour(code, f0_code, target_hz)
    if other is not None and (other in measured or abs(error_pct(f0_code, target_hz)) > smallest_step_pct / 2):
        f0_other = measured[other] if other in measured else take(other)
        chosen = better(chosen, (other, f0_other), target_hz)

    log(f"trim: chosen code {chosen[0]} ({error_pct(chosen[1], target_hz):+.3f}%)")
    return chosen[0], measured
