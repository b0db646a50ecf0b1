import numpy as np
import pytest

from majra import weight_run
from majra.linearity import endpoint_deviation, worst_deviation
from majra.placement import below_trial, place, targets
from majra.sar import code, decide, raw_code
from majra.spice import SimulationFailed, values
from majra.stimulus import pwl, timestep_grid
from majra.weights import WEIGHTS, design_coefficients

UNIT = 2 * 1.8 / 1312
STEPS = np.array(WEIGHTS) * UNIT
COEFFICIENTS = design_coefficients(WEIGHTS)


# placement

def test_placed_inputs_convert_to_their_codes_near_an_integer():
    for target in targets(1.8 * 1296 / 1312):
        centre, expected = place(target, STEPS, 0.0, COEFFICIENTS)
        raw = raw_code(decide(centre, STEPS), COEFFICIENTS)[0]
        assert abs(raw - expected) <= 0.125 + 1e-9
        assert code(raw) == expected
        assert abs(centre - target) < 3 * UNIT


def test_placed_input_sits_mid_step():
    centre, _ = place(0.3, STEPS, 0.0, COEFFICIENTS)
    here = decide(centre, STEPS)[0]
    assert np.array_equal(decide(centre - 0.45 * UNIT, STEPS)[0], here)
    assert np.array_equal(decide(centre + 0.45 * UNIT, STEPS)[0], here)


def test_two_coefficient_sets_share_the_placed_step():
    # measured steps are never whole units, which would line every set's codes up alike
    steps = STEPS * (1 + 0.004 * np.sin(np.arange(12)))
    other = np.array(COEFFICIENTS) + [0.25, -0.25, 0, 0, 0.25, 0, 0, 0, 0, 0, 0, 0]
    for target in targets(1.8 * 1296 / 1312):
        centre, expected = place(target, steps, 0.0, [other, COEFFICIENTS])
        decisions = decide(centre, steps)
        first = raw_code(decisions, other)[0]
        second = raw_code(decisions, COEFFICIENTS)[0]
        assert abs(first - round(first)) <= 0.125 + 1e-9
        assert abs(second - round(second)) <= 0.375 + 1e-9
        assert code(raw_code(decisions, other))[0] == expected


def test_sets_half_an_lsb_apart_take_the_wider_tolerance():
    steps = STEPS * (1 + 0.004 * np.sin(np.arange(12)))
    other = np.array(COEFFICIENTS) + np.array([0.5] + [0] * 11)
    centre, _ = place(0.9, steps, 0.0, [other, COEFFICIENTS])
    decisions = decide(centre, steps)
    distances = [abs(raw - round(raw)) for raw in (raw_code(decisions, row)[0] for row in (other, COEFFICIENTS))]
    assert distances[0] <= 0.125 + 1e-9 and 0.125 < distances[1] <= 0.375 + 1e-9
    assert abs(centre - 0.9) < 16 * UNIT


def test_a_single_set_twice_places_as_the_set_alone():
    assert place(-0.7, STEPS, 0.0, [COEFFICIENTS, COEFFICIENTS]) == place(-0.7, STEPS, 0.0, COEFFICIENTS)


def test_offset_moves_the_placement_with_its_sign():
    plain, code_plain = place(0.3, STEPS, 0.0, COEFFICIENTS)
    shifted, code_shifted = place(0.3 + 2 * UNIT, STEPS, 2 * UNIT, COEFFICIENTS)
    assert shifted - plain == pytest.approx(2 * UNIT, abs=1e-6)
    assert code_shifted == code_plain


def test_doubled_steps_halve_the_code_slope():
    _, near = place(0.5, STEPS, 0.0, COEFFICIENTS)
    _, wide = place(0.5, 2 * STEPS, 0.0, COEFFICIENTS)
    assert near - 512 == pytest.approx(2 * (wide - 512), abs=2)


def test_targets_are_symmetric_eighths():
    found = targets(1.0)
    assert found[0] == 0.0
    assert found[1:] == pytest.approx([-7 / 8, -5 / 8, -3 / 8, -1 / 8, 1 / 8, 3 / 8, 5 / 8, 7 / 8])


@pytest.mark.parametrize("steps, offset", [(-STEPS, 0.0), (STEPS * np.nan, 0.0), (STEPS, np.nan), (STEPS[:11], 0.0)])
def test_placement_refuses_garbled_input(steps, offset):
    with pytest.raises(ValueError):
        place(0.1, steps, offset, COEFFICIENTS)


# end-point deviation

def test_straight_codes_deviate_nowhere():
    inputs = np.linspace(-1, 1, 8)
    assert worst_deviation(inputs, 512 + 400 * inputs) == pytest.approx(0.0, abs=1e-12)


def test_known_bow():
    inputs = np.linspace(-1, 1, 8)
    codes = 512 + 400 * inputs + 2.0 * (1 - inputs ** 2)
    deviation = endpoint_deviation(inputs, codes)
    assert deviation[0] == pytest.approx(0.0) and deviation[-1] == pytest.approx(0.0)
    assert worst_deviation(inputs, codes) == pytest.approx(2.0 * (1 - (1 / 7) ** 2))


def test_deviation_takes_the_sign_of_the_code():
    inputs = np.linspace(-1, 1, 8)
    codes = 512 + 400 * inputs
    codes[3] += 1.5
    deviation = endpoint_deviation(inputs, codes)
    assert deviation[3] == pytest.approx(1.5)
    codes[3] -= 3.0
    assert endpoint_deviation(inputs, codes)[3] == pytest.approx(-1.5)


def test_order_of_inputs_does_not_matter():
    inputs = np.linspace(-1, 1, 8)
    codes = 512 + 400 * inputs
    codes[5] += 0.75
    codes[2] -= 1.25
    order = np.array([7, 0, 5, 2, 6, 1, 4, 3])
    assert worst_deviation(inputs[order], codes[order]) == pytest.approx(1.25)
    codes[5] += 1.0
    assert worst_deviation(inputs[order][::-1], codes[order][::-1]) == pytest.approx(1.75)


@pytest.mark.parametrize("inputs, codes", [([0, 1], [0, 1]), ([0, 1, 2], [0, 1]), ([0, 1, np.nan], [0, 1, 2]),
                                           ([1, 1, 1], [0, 1, 2]), ([0, 1, 2], [5, 5, 5])])
def test_deviation_refuses_garbled_input(inputs, codes):
    with pytest.raises(ValueError):
        endpoint_deviation(inputs, codes)


# offset from the bisection

WIDTH = 2 * weight_run.OFFSET_SPAN / 2 ** weight_run.TRIALS


def test_offset_is_the_middle_of_the_last_bounds():
    assert weight_run.offset(1e-3, 1e-3 + WIDTH) == pytest.approx(1e-3 + WIDTH / 2)
    assert weight_run.offset(-2e-3 - WIDTH, -2e-3) == pytest.approx(-2e-3 - WIDTH / 2)


def test_offset_resolution_is_a_tenth_of_a_millivolt_or_better():
    assert WIDTH <= 0.1e-3


@pytest.mark.parametrize("low, high", [(1e-3 + WIDTH, 1e-3), (1e-3, 1e-3 + 2 * WIDTH), (0.0, np.nan),
                                       (weight_run.OFFSET_SPAN - WIDTH, weight_run.OFFSET_SPAN),
                                       (-weight_run.OFFSET_SPAN, -weight_run.OFFSET_SPAN + WIDTH)])
def test_offset_refuses_bounds_that_are_garbled_or_at_the_range_ends(low, high):
    with pytest.raises(ValueError):
        weight_run.offset(low, high)


def test_steps_are_high_less_low():
    found = {f"step{k}_p_{label}": (0.9 + k * 0.01 if label == "high" else 0.9) for k in range(1, 13) for label in ("low", "high")}
    found |= {f"step{k}_n_{label}": (0.9 - k * 0.01 if label == "high" else 0.9) for k in range(1, 13) for label in ("low", "high")}
    found["step3_n_low"] = 0.95
    steps = weight_run.steps(found)
    assert steps[0] == pytest.approx(0.02)
    assert steps[2] == pytest.approx(0.11)
    assert steps[-1] == pytest.approx(0.24)


# stimulus and ngspice output

def test_pwl_edges():
    assert pwl([(1e-6, 1.8)], 0) == "0 0 1e-06 0 1.001e-06 1.8"
    assert pwl([(1e-6, 0)], 0) == "0 0"


def test_pwl_refuses_overlapping_edges():
    with pytest.raises(ValueError):
        pwl([(1e-9, 1.0), (1.5e-9, 0.0)], 0)


def test_values_reads_each_name_once():
    output = "noise\nflip                =  4.2345e-06 targ= 4.23e-06 trig= 0\nc_both = 2.34e-11\n"
    assert values(output, ["flip", "c_both"]) == {"flip": 4.2345e-06, "c_both": 2.34e-11}


@pytest.mark.parametrize("output", ["flip = 1\n", "flip = 1\nc_both = 2\nc_both = 3\n", "flip = 1\nc_both = nan\n"])
def test_values_refuses_missing_or_repeated(output):
    with pytest.raises(SimulationFailed):
        values(output, ["flip", "c_both"])


def test_timestep_grid_covers_each_edge_after_it():
    line = timestep_grid([1e-6, 2e-6], after=(0.2e-9, 0.5e-9), spacing=0.1e-9)[0]
    times = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()[::2]]
    assert times == pytest.approx([0, 1.0002e-6, 1.0003e-6, 1.0004e-6, 1.0005e-6, 2.0002e-6, 2.0003e-6, 2.0004e-6, 2.0005e-6])


def test_timestep_grid_keeps_its_spacing_late_in_a_long_run():
    line = timestep_grid([24.625e-6], after=(0.2e-9, 0.3e-9), spacing=0.05e-9)[0]
    times = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()[::2]]
    assert times[1:] == pytest.approx([24.6252e-6, 24.62525e-6, 24.6253e-6], abs=1e-15)


def test_below_trial_resets_the_second_trial_by_half_a_unit():
    volts = below_trial(STEPS, 0.0, kept=[0], trial=1)
    decisions = decide(volts, STEPS)[0]
    assert decisions[0] == 1 and decisions[1] == 0
    assert sum(w * d for w, d in zip(WEIGHTS, decisions)) == 886
    assert decide(volts - UNIT, STEPS)[0][1] == 1


def test_below_trial_follows_the_offset():
    plain = below_trial(STEPS, 0.0, kept=[0], trial=1)
    assert below_trial(STEPS, 1e-3, kept=[0], trial=1) - plain == pytest.approx(1e-3)


def test_below_trial_refuses_an_unreachable_case():
    with pytest.raises(ValueError):
        below_trial(STEPS, 0.0, kept=[0], trial=0)
