import numpy as np
import pytest

from majra.calibrate import CANDIDATES, MAX_SWEEPS, RESOLUTION, best, descend, search
from majra.sar import decide
from majra.weights import MID, WEIGHTS, design_coefficients

DESIGN = design_coefficients(WEIGHTS)
PATTERN = np.array([-0.9, 0.8, -0.6, 0.7])
UNIT_VOLTS = 2 * 1.8 * 8e-15 / (1296 * 8e-15 + 150e-15)
OFFSET = 0.4e-3


def record(d, count=2000, noise_units=0.0, seed=11, pattern=PATTERN, offset=OFFSET):
    """Levels, their decisions and the true coefficients, the steps scaled to the design sum."""
    generator = np.random.default_rng(seed)
    weights = np.array(WEIGHTS, dtype=float)
    weights[:len(pattern)] *= 1 + d * pattern
    steps = weights * UNIT_VOLTS
    levels = generator.integers(0, 2, (count, len(WEIGHTS)))

    # the DAC holds the level at sampling, which decide() sees as the input (MID - c) @ steps
    inputs = (np.array(MID) - levels) @ steps + noise_units * UNIT_VOLTS * generator.standard_normal(count)
    decisions = decide(inputs, steps, offset)
    return levels, decisions, steps * sum(DESIGN) / steps.sum()


def test_the_record_follows_its_levels():
    levels, decisions, true = record(0.05)
    assert decisions.shape == levels.shape
    assert np.mean(np.all(decisions == levels, axis=1)) > 0.1
    assert np.all(np.abs((decisions - levels) @ true) < 3)


def test_five_percent_pattern_is_recovered():
    levels, decisions, true = record(0.05)
    found = search(levels, decisions, DESIGN)
    assert np.max(np.abs(np.array(found.coefficients) - true)) <= 0.25
    assert found.converged and 2 <= found.sweeps <= MAX_SWEEPS
    assert found.rms < 0.3


@pytest.mark.parametrize("offset", [OFFSET, -OFFSET])
@pytest.mark.parametrize("d", [0.01, 0.025, 0.05])
def test_pattern_is_recovered_with_input_noise(d, offset):
    levels, decisions, true = record(d, noise_units=0.3, offset=offset)
    found = search(levels, decisions, DESIGN)
    assert np.max(np.abs(np.array(found.coefficients) - true)) <= 0.25


# Without noise the SAR's residue follows the decisions, and the least-squares optimum itself
# lies up to 0.6 LSB from the true coefficients. Input noise of 0.2 unit rms or more removes it.
@pytest.mark.xfail(strict=True, reason="listed miss: noise-free records bias the search by up to 0.6 LSB")
@pytest.mark.parametrize("d, offset", [(0.01, OFFSET), (0.05, 0.0)])
def test_pattern_without_noise(d, offset):
    levels, decisions, true = record(d, offset=offset)
    found = search(levels, decisions, DESIGN)
    assert np.max(np.abs(np.array(found.coefficients) - true)) <= 0.25


def test_a_move_of_two_coefficients_reaches_the_least_error():
    # two nearly equal columns, as the MSB's is with the sum of the lower ones, and a third that
    # cancels the estimate at the true set, so that its error is zero there and nowhere else
    generator = np.random.default_rng(5)
    first = generator.integers(0, 2, 400).astype(float)
    second = np.where(generator.random(400) < 0.05, 1 - first, first)
    true = np.array([100.0, 60.0, 20.0])
    third = -(true[0] * first + true[1] * second) / true[2]
    differences = np.column_stack([first, second, third])
    for shift in ([-1.0, 1.0, 0.0], [1.0, -1.0, 0.0]):
        found, taken = descend(differences, true + RESOLUTION * np.array(shift), true.sum())
        assert np.array_equal(found, true) and taken == 1


def test_a_coefficient_two_steps_off_is_brought_back():
    generator = np.random.default_rng(6)
    differences = generator.integers(0, 2, (300, 3)).astype(float)
    differences[:, 2] = -(100.0 * differences[:, 0] + 60.0 * differences[:, 1]) / 20.0
    true = np.array([100.0, 60.0, 20.0])
    found, taken = descend(differences, true + np.array([0.0, 0.0, 2 * RESOLUTION]), true.sum())
    assert np.array_equal(found, true) and taken >= 2


def test_result_is_on_the_quarter_grid():
    found = search(*record(0.05)[:2], DESIGN)
    assert all(4 * value == int(4 * value) for value in found.coefficients)
    assert abs(sum(found.coefficients) - sum(DESIGN)) <= 1.0


# The three smallest design coefficients are rounded 5.05% below the weights' own ratios, so at
# d = 0 their best candidates lie on the window's upper edge and the quarter-LSB sweep ends the move.
@pytest.mark.xfail(strict=True, reason="listed miss: coefficients 10 to 12 end on their window's edge at d = 0")
def test_design_weights_stay_off_the_window_edges():
    found = search(*record(0.0)[:2], DESIGN)
    assert all(0 < index < CANDIDATES - 1 for index in found.grid_index)


def test_design_weights_are_recovered():
    levels, decisions, true = record(0.0)
    found = search(levels, decisions, DESIGN)
    assert all(0 < index < CANDIDATES - 1 for index in found.grid_index[:9])
    assert np.max(np.abs(np.array(found.coefficients) - true)) <= 0.25


def test_a_weight_beyond_the_window_ends_on_its_edge():
    levels, decisions, _ = record(0.12, pattern=np.array([-1.0]))
    found = search(levels, decisions, DESIGN)
    assert found.grid_index[0] == 0


@pytest.mark.parametrize("errors, candidates, current, wanted", [
    ([3.0, 1.0, 2.0], [1.0, 2.0, 3.0], 2.0, 1),
    ([1.0, 3.0, 2.0], [1.0, 2.0, 3.0], 2.0, 0),
    ([2.0, 3.0, 1.0], [1.0, 2.0, 3.0], 2.0, 2),
    ([1.0, 2.0, 1.0], [1.0, 2.0, 3.0], 2.9, 2),
    ([1.0, 2.0, 1.0], [1.0, 2.0, 3.0], 1.1, 0),
])
def test_best_picks_the_least_error(errors, candidates, current, wanted):
    assert best(errors, candidates, current) == wanted


def test_empty_record_fails():
    with pytest.raises(ValueError):
        search(np.zeros((0, 12)), np.zeros((0, 12)), DESIGN)


@pytest.mark.parametrize("damage", ["columns", "lengths", "value", "nan", "short", "design"])
def test_damaged_record_fails(damage):
    levels, decisions, _ = record(0.05, count=200)
    design = list(DESIGN)
    decisions = decisions.astype(float)
    if damage == "columns":
        levels, decisions = levels[:, 1:], decisions[:, 1:]
    elif damage == "lengths":
        decisions = decisions[1:]
    elif damage == "value":
        decisions[3, 4] = 2
    elif damage == "nan":
        decisions[3, 4] = np.nan
    elif damage == "short":
        levels, decisions = levels[:12], decisions[:12]
    else:
        design[2] = -design[2]
    with pytest.raises(ValueError):
        search(levels, decisions, design)


def test_decisions_of_other_levels_fail():
    levels, decisions, _ = record(0.05, count=500)
    with pytest.raises(ValueError):
        search(levels, decisions[np.random.default_rng(3).permutation(len(decisions))], DESIGN)
