"""Capacitor ratios of the CHIBIQ slices, read from their netlists"""

import re

import numpy as np

from chibiq.sim import ROOT

# MIM edge growth of the typical corner, per side (um)
MIM_DW_UM = 0.15
TRIM_CLEAR_UNITS_AT_16 = 15


class RatioError(ValueError):
    """A slice netlist without the capacitor it should have."""


def mim_area(text, name):
    pattern = rf"^{name} \S+ \S+ sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=(\S+) m=(\d+)"
    found = re.findall(pattern, text, flags=re.M)
    if len(found) != 1:
        raise RatioError(f"{len(found)} MIM instances named {name}, expected one")
    w, l, m = found[0]
    return (float(w) + MIM_DW_UM) * (float(l) + MIM_DW_UM) * int(m)


def mim_total(text, *names):
    """Plate area of a capacitor built from several MIM instances in parallel."""
    return sum(mim_area(text, name) for name in names)


def ratios(root=ROOT):
    """a, c, e and i of the filter at code 16."""
    one = (root / "ip" / "integ1.spice").read_text()
    two = (root / "ip" / "integ2.spice").read_text()
    trim = TRIM_CLEAR_UNITS_AT_16 * mim_area((root / "ip" / "trim_array.spice").read_text(), "xcap0")
    d = mim_area(one, "xd") + trim
    b = mim_area(two, "xb") + trim
    return {
        "a": mim_total(two, "xa", "xaf") / b,
        "c": mim_area(one, "xc") / d,
        "e": mim_total(one, "xe", "xef") / d,
        "i": mim_total(two, "xi", "xif") / b,
    }


def impulse(ratio, into, count=4000):
    """Response of V2 to a unit step of charge into V1 or V2 at sample 0."""
    v1 = v2 = v2_old = 0.0
    out = np.empty(count)
    for n in range(count):
        kick1 = 1.0 if (into == "v1" and n == 0) else 0.0
        kick2 = 1.0 if (into == "v2" and n == 0) else 0.0
        v1 = v1 - ratio["c"] * v2 - ratio["e"] * (v2 - v2_old) + kick1
        v2_old, v2 = v2, v2 + ratio["a"] * v1 + kick2
        out[n] = v2
    return out


def noise_gain(ratio, into):
    """Sum of squares of the response: output variance for unit white variance injected."""
    return float(np.sum(impulse(ratio, into) ** 2))
