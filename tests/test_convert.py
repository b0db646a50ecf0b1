import numpy as np
import pytest

from majra.convert import coefficients_from_steps, figures
from majra.placement import below_trial, place, targets
from majra.sar import code, decide, raw_code
from majra.weights import WEIGHTS, design_coefficients

C_UNIT = 9e-15
C_TOTAL = 1312 * C_UNIT
STEPS = 2 * 1.8 * np.array(WEIGHTS) * C_UNIT / C_TOTAL


def ideal_run(steps=STEPS, offset=0.0):
    coefficients = coefficients_from_steps(steps)
    inputs = [volts for volts, _ in (place(target, steps, offset, coefficients) for target in targets(steps.sum() / 2))]
    inputs.append(below_trial(steps, offset, kept=[0], trial=1))
    decisions = decide(inputs, steps, offset)
    return np.array(inputs), code(raw_code(decisions, coefficients)), decisions


def test_coefficients_of_design_steps_are_the_design_ones():
    assert coefficients_from_steps(STEPS) == design_coefficients(WEIGHTS)
    assert coefficients_from_steps(2 * STEPS) == design_coefficients(WEIGHTS)


def test_ideal_converter_figures():
    inputs, codes, decisions = ideal_run()
    found = figures(STEPS, 0.0, C_UNIT, 1.8, inputs, codes, decisions, decisions, 50e-6)
    assert 0.2 < found["inl_weights_lsb"] < 0.5
    assert found["c_total_ff"] == pytest.approx(C_TOTAL * 1e15)
    assert found["c_parasitic_ff"] == pytest.approx(16 * C_UNIT * 1e15)
    assert found["gain_error_pct"] == pytest.approx((1312 / 1296 - 1) * 100)
    assert found["current_ua"] == pytest.approx(50)
    assert found["decision_misses"] == 0 and found["upward_trial_units"] == 0
    assert found["weight_1"] == pytest.approx(568) and found["weight_12"] == pytest.approx(1)


def test_a_kept_second_trial_shows_in_units():
    inputs, codes, decisions = ideal_run()
    wrong = decisions.copy()
    wrong[-1] = decide(inputs[-1] - STEPS[-1], STEPS)[0]
    found = figures(STEPS, 0.0, C_UNIT, 1.8, inputs, codes, wrong, decisions, 0.0)
    assert found["upward_trial_units"] == pytest.approx(1.0)
    assert found["decision_misses"] == 1


def test_a_code_one_off_moves_the_deviation_with_its_sign():
    inputs, codes, decisions = ideal_run()
    base = figures(STEPS, 0.0, C_UNIT, 1.8, inputs, codes, decisions, decisions, 0.0)["inl_weights_lsb"]
    codes = codes.copy()
    codes[4] += 2
    assert figures(STEPS, 0.0, C_UNIT, 1.8, inputs, codes, decisions, decisions, 0.0)["inl_weights_lsb"] >= 2 - base


def test_figures_refuse_a_short_record():
    inputs, codes, decisions = ideal_run()
    with pytest.raises(ValueError):
        figures(STEPS, 0.0, C_UNIT, 1.8, inputs[:9], codes[:9], decisions[:9], decisions[:9], 0.0)
