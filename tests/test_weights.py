import pytest

from majra.sar import code, decide, raw_code
from majra.weights import MID, WEIGHTS, design_coefficients, design_weights, is_safe, mid_code, safe_gain_margins


def test_weights_are_the_rounded_radix_powers():
    assert WEIGHTS == [568, 319, 179, 101, 57, 32, 18, 10, 6, 3, 2, 1]
    assert sum(WEIGHTS) == 1296


def test_every_weight_above_the_last_three_is_safe_at_five_percent():
    margins = safe_gain_margins(WEIGHTS)
    assert margins[0] == pytest.approx(96.15)
    assert min(margins[:9]) > 0
    assert is_safe(WEIGHTS)


def test_a_binary_array_is_not_safe():
    assert not is_safe([2 ** k for k in range(11, -1, -1)])


def test_radix_two_point_one_breaks_the_rule():
    assert not is_safe(design_weights(2.1))


def test_mid_code_is_half_the_array():
    assert MID == [1, 0, 0, 0, 1, 0, 1, 0, 0, 1, 1, 0]
    assert sum(w * m for w, m in zip(WEIGHTS, MID)) == 648


def test_mid_code_of_an_odd_total_fails():
    with pytest.raises(ValueError):
        mid_code([4, 2, 1])


def test_design_coefficients():
    coefficients = design_coefficients(WEIGHTS)
    assert coefficients[0] == 448.75
    assert coefficients[-1] == 0.75
    assert all(4 * value == int(4 * value) for value in coefficients)


def test_design_coefficients_reach_both_ends():
    coefficients = design_coefficients(WEIGHTS)
    assert code(raw_code([[1] * 12], coefficients))[0] == 0
    assert code(raw_code([[0] * 12], coefficients))[0] == 1023


def test_both_outcomes_of_the_zero_tie_give_512():
    coefficients = design_coefficients(WEIGHTS)
    below = list(MID)
    above = list(MID)
    above[10] = 0
    above[11] = 1
    assert code(raw_code([below, above], coefficients)).tolist() == [512, 512]


def test_decisions_follow_the_input_sign():
    steps = [2 * 1.8 * weight / 1312 for weight in WEIGHTS]
    low, high = decide([-1.0, 1.0], steps)
    assert sum(w * d for w, d in zip(WEIGHTS, low)) > sum(w * d for w, d in zip(WEIGHTS, high))
