"""Tests of the capacitor ratios and noise gains"""

import math

import pytest

from chibiq import ratios


def test_ratios_of_the_slices():
    ratio = ratios.ratios()
    assert ratio["a"] == pytest.approx(1.329, abs=2e-3)
    assert ratio["c"] == pytest.approx(1.453, abs=2e-3)
    assert ratio["e"] == pytest.approx(0.0531, abs=5e-4)
    assert ratio["i"] == pytest.approx(ratio["e"], rel=1e-9)


def test_ideal_poles_at_code_16():
    # 2.0 puts the poles at fs/4. E was lowered from 0.0591 to 0.0531 of D to
    # centre Q, which brought code 16 from 0.2% above fs/4 to fs/4 on ideal
    # capacitors.
    ratio = ratios.ratios()
    assert ratio["a"] * (ratio["c"] + ratio["e"]) == pytest.approx(2.000, abs=2e-3)


def test_impulse_rings_at_the_pole_pair():
    ratio = {"a": math.sqrt(2), "c": math.sqrt(2) - 0.05, "e": 0.05, "i": 0.05}
    response = ratios.impulse(ratio, "v2", count=200)
    # the pole radius is sqrt(1 - a e), so the envelope shrinks by 1 - a e every two samples
    radius = math.sqrt(1 - ratio["a"] * ratio["e"])
    assert abs(response[101]) / abs(response[1]) == pytest.approx(radius**100, rel=0.05)


def test_noise_gain_grows_with_q():
    low = {"a": math.sqrt(2), "c": math.sqrt(2) - 0.1, "e": 0.1, "i": 0.1}
    high = {"a": math.sqrt(2), "c": math.sqrt(2) - 0.05, "e": 0.05, "i": 0.05}
    assert ratios.noise_gain(high, "v2") > 1.5 * ratios.noise_gain(low, "v2")
    assert ratios.noise_gain(low, "v2") > 1


def test_missing_capacitor_fails():
    with pytest.raises(ratios.RatioError, match="expected one"):
        ratios.mim_area("xq a b sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=3 mult=3", "xd")
