import numpy as np
import pytest

from majra.convert import agreement, bench_inputs, coefficients_from_steps, figures
from majra.sar import code, decide, raw_code
from majra.weights import WEIGHTS, design_coefficients

C_UNIT = 9e-15
C_SWITCHED = 1296 * C_UNIT
C_TOTAL = 1312 * C_UNIT
STEPS = 2 * 1.8 * np.array(WEIGHTS) * C_UNIT / C_TOTAL


def ideal_run(steps=STEPS, offset=0.0):
    coefficients = coefficients_from_steps(steps)
    inputs = bench_inputs(steps, offset, coefficients)
    decisions = decide(inputs, steps, offset)
    return inputs, code(raw_code(decisions, coefficients)), decisions


def run_figures(inputs, codes, decisions, expected, current=0.0, expected_codes=None, weight_codes=None, model_codes=None):
    if expected_codes is None:
        expected_codes = code(raw_code(expected, coefficients_from_steps(STEPS)))
    weight_codes = codes if weight_codes is None else weight_codes
    model_codes = codes[:9] if model_codes is None else model_codes
    return figures(STEPS, 0.0, C_SWITCHED, 1.8, inputs, codes, weight_codes, model_codes, decisions, expected, expected_codes,
                   current)


def test_coefficients_of_design_steps_are_the_design_ones():
    assert coefficients_from_steps(STEPS) == design_coefficients(WEIGHTS)
    assert coefficients_from_steps(2 * STEPS) == design_coefficients(WEIGHTS)


def test_ideal_converter_figures():
    inputs, codes, decisions = ideal_run()
    found = run_figures(inputs, codes, decisions, decisions, 50e-6)
    assert 0.2 < found["inl_weights_lsb"] < 0.5 and found["inl_lsb"] == found["inl_weights_lsb"]
    assert found["agreement_lsb"] == 0
    assert found["c_total_ff"] == pytest.approx(C_TOTAL * 1e15) and found["c_switched_ff"] == pytest.approx(C_SWITCHED * 1e15)
    assert found["c_parasitic_ff"] == pytest.approx(16 * C_UNIT * 1e15)
    assert found["gain_error_pct"] == pytest.approx((1312 / 1296 - 1) * 100)
    assert found["current_ua"] == pytest.approx(50)
    assert found["decision_misses"] == 0 and found["upward_trial_units"] == 0 and found["overrange_code_errors"] == 0
    assert found["code_10"] == 1023 and found["code_11"] == found["code_1"]
    assert found["weight_1"] == pytest.approx(568) and found["weight_12"] == pytest.approx(1)


def test_a_kept_second_trial_shows_in_units():
    inputs, codes, decisions = ideal_run()
    wrong = decisions.copy()
    wrong[9] = decide(inputs[9] - STEPS[-1], STEPS)[0]
    found = run_figures(inputs, codes, wrong, decisions)
    assert found["upward_trial_units"] == pytest.approx(1.0)
    assert found["decision_misses"] == 1


def test_a_code_one_off_moves_the_deviation_with_its_sign():
    inputs, codes, decisions = ideal_run()
    base = run_figures(inputs, codes, decisions, decisions)["inl_weights_lsb"]
    codes = codes.copy()
    codes[4] += 2
    assert run_figures(inputs, codes, decisions, decisions)["inl_weights_lsb"] >= 2 - base


def test_the_overrange_pair_counts_code_errors_in_either_direction():
    inputs, codes, decisions = ideal_run()
    for index, change in ((10, -3), (11, 2), (11, -2)):
        wrong = codes.copy()
        wrong[index] += change
        assert run_figures(inputs, wrong, decisions, decisions)["overrange_code_errors"] == abs(change)


def test_figures_refuse_a_short_record():
    inputs, codes, decisions = ideal_run()
    with pytest.raises(ValueError):
        figures(STEPS, 0.0, C_SWITCHED, 1.8, inputs[:9], codes[:9], codes[:9], codes[:9], decisions[:9], decisions[:9], codes[:9],
                0.0)


def test_calibrated_and_weight_codes_give_their_own_figures():
    inputs, codes, decisions = ideal_run()
    weight_codes = codes.copy()
    weight_codes[3] += 3
    found = run_figures(inputs, codes, decisions, decisions, weight_codes=weight_codes)
    assert found["inl_weights_lsb"] >= 3 - found["inl_lsb"] and found["inl_lsb"] < 0.5


def test_agreement_removes_each_zero_code():
    codes = np.arange(9) * 100 + 12
    assert agreement(codes, codes + 5) == 0
    shifted = codes + 5
    shifted[6] += 2
    assert agreement(codes, shifted) == 2


@pytest.mark.parametrize("moved", [2, 7])
def test_agreement_finds_the_worst_input_in_either_place(moved):
    codes = np.arange(9) * 100
    model = codes.copy()
    model[moved] -= 1
    model[9 - moved] += 2
    assert agreement(codes, model) == 2


@pytest.mark.parametrize("model", [np.arange(8), np.r_[np.arange(8), np.nan]])
def test_agreement_refuses_a_short_or_garbled_record(model):
    with pytest.raises(ValueError):
        agreement(np.arange(9), model)
