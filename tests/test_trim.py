"""Tests of the trim procedure"""

import pytest

from chibiq import trim

STEP = trim.F0_SENSITIVITY * trim.LSB_FRACTION


def plant(f0_centre, step=STEP, bow=0.0):
    # f0 rises with the code, by one step a code, with a little bow
    def measure(code):
        offset = code - trim.CODE_CENTRE
        return f0_centre * (1 + step * offset + bow * offset * offset)
    return measure


def best_code(measure):
    return min(range(32), key=lambda code: abs(measure(code) - trim.F0_TARGET_HZ))


@pytest.mark.parametrize("error_pct", [-2.9, -1.0, -0.31, 0.0, 0.12, 0.5, 1.7, 3.1])
def test_trim_lands_on_best_code(error_pct):
    measure = plant(trim.F0_TARGET_HZ * (1 + error_pct / 100))
    code, measured = trim.trim(measure, log=lambda _: None)
    assert code == best_code(measure)
    # the plant's steps are fractions of its f0 at code 16, not of the target
    assert abs(trim.error_pct(measure(code))) <= STEP * 100 / 2 * (1 + error_pct / 100) + 1e-9
    assert len(measured) <= 3


def test_high_f0_lowers_the_code():
    code, _ = trim.trim(plant(2.55e6), log=lambda _: None)
    assert code < trim.CODE_CENTRE
    code, _ = trim.trim(plant(2.45e6), log=lambda _: None)
    assert code > trim.CODE_CENTRE


def test_neighbour_check_corrects_a_wrong_step():
    # a real step 15% smaller than assumed leaves the first guess one code short
    measure = plant(trim.F0_TARGET_HZ * 0.99, step=STEP * 0.85)
    first = trim.code_from_centre(measure(trim.CODE_CENTRE))
    code, measured = trim.trim(measure, log=lambda _: None)
    assert code == best_code(measure)
    assert code == first + 1
    assert first + 1 in measured


def test_neighbour_check_from_above():
    # a real step 15% smaller than assumed, with f0 high, leaves the first guess one code high
    measure = plant(trim.F0_TARGET_HZ * 1.012, step=STEP * 0.85)
    first = trim.code_from_centre(measure(trim.CODE_CENTRE))
    code, _ = trim.trim(measure, log=lambda _: None)
    assert code == best_code(measure)
    assert code == first - 1


def test_neighbour_side():
    assert trim.neighbour(10, 2.49e6) == 11
    assert trim.neighbour(10, 2.51e6) == 9
    assert trim.neighbour(31, 2.49e6) is None
    assert trim.neighbour(0, 2.51e6) is None


def test_better_in_both_orders():
    near = (12, 2.5005e6)
    far = (13, 2.4990e6)
    assert trim.better(near, far) == near
    assert trim.better(far, near) == near
    above = (5, 2.5030e6)
    below = (6, 2.4985e6)
    assert trim.better(above, below) == below
    assert trim.better(below, above) == below


def test_code_clamps_at_range_ends():
    assert trim.code_from_centre(2.5e6 * 1.2) == 0
    assert trim.code_from_centre(2.5e6 * 0.8) == 31


def test_code_from_known_error():
    # +1% of f0 is a gain error of 0.758%, 4.68 LSB, so 5 codes down
    assert trim.code_from_centre(2.5e6 * 1.01) == 11
    assert trim.code_from_centre(2.5e6 * 0.99) == 21


def test_bad_measurement_fails():
    with pytest.raises(trim.TrimError):
        trim.trim(lambda code: float("nan"), log=lambda _: None)
    with pytest.raises(trim.TrimError):
        trim.code_from_centre(0.0)


def test_code_within_half_a_step_skips_the_neighbour():
    # 0.05% below the target at the computed code: no neighbour can be nearer
    measure = plant(trim.F0_TARGET_HZ * (1 - 0.0005 - STEP))
    code, measured = trim.trim(measure, log=lambda _: None)
    assert abs(trim.error_pct(measure(code)) + 0.05) < 0.01
    assert sorted(measured) == [trim.CODE_CENTRE, code]


def test_code_beyond_half_a_step_runs_the_neighbour():
    # with steps 15% smaller than the trim assumes, 1.2% low leaves the computed code 0.13% low
    measure = plant(trim.F0_TARGET_HZ * 0.988, step=STEP * 0.85)
    first = trim.code_from_centre(measure(trim.CODE_CENTRE))
    assert trim.error_pct(measure(first)) < -trim.SMALLEST_STEP_PCT / 2
    code, measured = trim.trim(measure, log=lambda _: None)
    assert sorted(measured) == [trim.CODE_CENTRE, first, first + 1]
    assert code == best_code(measure)
