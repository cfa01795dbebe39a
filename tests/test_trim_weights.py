"""Tests of doc/trim_weights.py on a made-up coupling netlist"""

import pytest

from scripts import ROOT, load_script

weights = load_script("doc/trim_weights.py")
CASE = ROOT / "tests" / "cases" / "trim_couplings.spice"


def test_weights_add_own_and_take_other_coupling():
    found = weights.couplings(CASE)
    assert found[("a", 2, "ya")] == pytest.approx(3.0)
    assert found[("b", 2, "ya")] == pytest.approx(0.5)
    drawn = weights.weights(found)
    for bit in range(5):
        assert drawn[bit] == pytest.approx((1 << bit) * weights.UNIT_FF + (bit + 1) - 0.5)


def test_binary_weights_give_steps_that_grow_with_the_code_only():
    binary = [(1 << bit) * weights.UNIT_FF for bit in range(5)]
    step = weights.steps(binary)
    assert all(later > earlier for earlier, later in zip(step, step[1:]))
    assert step[16] == pytest.approx(weights.EXPONENT * 2 * weights.UNIT_FF / weights.D_CENTRE_FF * 100, rel=0.02)


def test_a_heavy_bit_two_makes_its_setting_steps_the_largest():
    heavy = [(1 << bit) * weights.UNIT_FF for bit in range(5)]
    heavy[2] += 1.0
    step = weights.steps(heavy)
    largest = sorted(range(31), key=lambda code: -step[code])[:4]
    assert sorted(largest) == [3, 11, 19, 27]


def test_a_missing_bit_is_an_error(tmp_path):
    text = "\n".join(line for line in CASE.read_text().splitlines() if "xsb_xtrim_bottom4" not in line)
    path = tmp_path / "cut.spice"
    path.write_text(text)
    with pytest.raises(weights.WeightsError, match="side b, bit 4"):
        weights.couplings(path)


def test_an_unreadable_value_is_an_error(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text(CASE.read_text().replace("5e-16", "half", 1))
    with pytest.raises(weights.WeightsError, match="not a number"):
        weights.couplings(path)


def test_a_missing_file_is_an_error(tmp_path):
    assert weights.main([str(tmp_path / "absent.spice")]) == 1
