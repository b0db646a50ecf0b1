import pathlib

import numpy as np
import pytest

from majra import model_run
from majra.blocks import ZERO_CELSIUS, array_deck, figures, noise_deck
from majra.sar import code, decide, raw_code
from majra.weights import MID, UNITS, WEIGHTS, design_coefficients

ROOT = pathlib.Path(__file__).resolve().parents[1]
VREF = 1.8
C_UNIT = 9e-15
C_SWITCHED = 1296 * C_UNIT
C_TOTAL = 1312 * C_UNIT
UNIT_WEIGHTS = np.array(WEIGHTS, dtype=float) * C_UNIT
STEPS = 2 * VREF * UNIT_WEIGHTS / C_TOTAL
DESIGN = design_coefficients(WEIGHTS)


def quiet(offset=0.0, weights=UNIT_WEIGHTS, c_total=C_TOTAL):
    return model_run.parameters(VREF, c_total, weights, offset, 0.0, 0.0, 1)


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return model_run.compile_model(ROOT, tmp_path_factory.mktemp("model"))[0]


# block figures

def test_figures_recover_the_top_plate_and_the_weights():
    found = figures(STEPS, C_SWITCHED, 1e-3, 2e-4, VREF, 27.0)
    assert found.c_total == pytest.approx(C_TOTAL) and found.c_switched == C_SWITCHED
    assert found.weights == pytest.approx(UNIT_WEIGHTS)
    assert found.offset == 1e-3 and found.noise == 2e-4
    assert found.temperature == pytest.approx(300.15)


def test_doubled_steps_halve_the_top_plate():
    assert figures(2 * STEPS, C_SWITCHED, 0.0, 2e-4, VREF, 27.0).c_total == pytest.approx(C_TOTAL / 2)


def test_the_top_plate_follows_the_switched_capacitance():
    # 30 fF of wiring on the switched side scales the top plate with it, the weights too
    wired = figures(STEPS, C_SWITCHED + 30e-15, 0.0, 2e-4, VREF, 27.0)
    assert wired.c_total == pytest.approx(C_TOTAL * (C_SWITCHED + 30e-15) / C_SWITCHED)
    assert wired.weights.sum() == pytest.approx(C_SWITCHED + 30e-15)


@pytest.mark.parametrize("steps, c_switched, noise", [(-STEPS, C_SWITCHED, 2e-4), (STEPS[:11], C_SWITCHED, 2e-4),
                                                      (STEPS * np.nan, C_SWITCHED, 2e-4), (STEPS, 0.0, 2e-4),
                                                      (STEPS, -C_SWITCHED, 2e-4), (STEPS, np.nan, 2e-4),
                                                      (STEPS, C_SWITCHED, 0.0), (STEPS, C_SWITCHED, np.nan)])
def test_figures_refuse_garbled_measurements(steps, c_switched, noise):
    with pytest.raises(ValueError):
        figures(steps, c_switched, 0.0, noise, VREF, 27.0)


def test_array_deck_probes_every_bottom_plate_of_the_cell_that_signoff_gives():
    deck = array_deck("/run/header.spice", "/run/cells.spice")
    lines = deck.split("\n")
    assert lines[0].startswith("majra")
    assert '.include "/run/header.spice"' in deck and '.include "/run/cells.spice"' in deck and ".lib" not in deck
    probe = next(line for line in lines if line.startswith("xprobe"))
    assert probe.split() == ["xprobe", "top"] + [f"bottom{k}" for k in range(1, 13)] + ["0", "cdac_array"]
    assert "vtop top 0 dc 0 ac 1" in lines
    for k in range(1, 13):
        assert f"vbottom{k} bottom{k} 0 dc 0" in lines and f"abs(imag(i(vbottom{k})))" in deck
    assert "print c_switched" in deck


def test_noise_deck_reads_the_corner_and_solves_with_sparse():
    deck = noise_deck("/run/header.spice", "/run/cells.spice", "/run/kit.spice", 1.71)
    assert deck.split("\n")[0].startswith("majra")
    for path in ("/run/header.spice", "/run/cells.spice", "/run/kit.spice"):
        assert f'.include "{path}"' in deck
    assert ".options sparse" in deck and "noisy=0" in deck
    assert ".lib" not in deck and "{vcm}" in deck
    assert ".param vddd = 1.71" in deck and "vvddd vddd 0 {vddd}" in deck


# parameters and stimulus

def test_parameter_file_names_every_value():
    lines = dict(line.split() for line in quiet(offset=-2e-3).strip().split("\n"))
    assert float(lines["weight_1"]) == pytest.approx(568 * C_UNIT) and float(lines["weight_12"]) == pytest.approx(C_UNIT)
    assert float(lines["offset"]) == -2e-3 and float(lines["c_total"]) == pytest.approx(C_TOTAL)
    assert set(lines) == {"vref", "c_total", "offset", "noise", "temperature", "decide_ns", "seed"} | {f"weight_{k}" for k in range(1, 13)}


@pytest.mark.parametrize("weights, c_total", [(UNIT_WEIGHTS[:11], C_TOTAL), (-UNIT_WEIGHTS, C_TOTAL), (UNIT_WEIGHTS, 0.0),
                                              (UNIT_WEIGHTS * np.nan, C_TOTAL)])
def test_parameters_refuse_garbled_figures(weights, c_total):
    with pytest.raises(ValueError):
        model_run.parameters(VREF, c_total, weights, 0.0, 0.0, 0.0, 1)


def test_stimulus_lines():
    text = model_run.stimulus(inputs=[0.5, -0.25], levels=[MID])
    assert text == "input 0.5\ninput -0.25\nlevel 100010100110\n"


@pytest.mark.parametrize("level", [[2] + MID[1:], MID[:11]])
def test_stimulus_refuses_a_garbled_level(level):
    with pytest.raises(ValueError):
        model_run.stimulus(levels=[level])


def test_calibration_levels_are_fixed_inside_the_range_and_exercise_every_bit():
    levels = model_run.calibration_levels()
    assert levels.shape == (model_run.LEVELS, 12)
    assert np.array_equal(levels, model_run.calibration_levels())
    assert np.abs((np.array(MID) - levels) @ WEIGHTS).max() <= model_run.LEVEL_REACH * UNITS / 2
    assert model_run.exercised(levels)
    assert np.all(np.abs(levels.mean(axis=0) - 0.5) < 0.1)


def test_exercised_needs_both_values_in_every_column():
    both = np.array([[0, 1], [1, 0]])
    assert model_run.exercised(both)
    assert not model_run.exercised(np.array([[0, 1], [0, 0]]))
    assert not model_run.exercised(np.array([[1, 1], [0, 1]]))


def test_sine_is_coherent_and_sized_to_the_reference():
    values = model_run.sine(VREF)
    assert values.size == 4096 and model_run.CYCLES % 2 == 1
    assert all(model_run.CYCLES % divisor for divisor in range(2, int(model_run.CYCLES ** 0.5) + 1))
    assert values.max() == pytest.approx(0.9 * VREF, rel=1e-5) and values.min() == pytest.approx(-0.9 * VREF, rel=1e-5)
    assert values[0] == 0 and values[1] > 0
    spectrum = np.abs(np.fft.rfft(values))
    assert spectrum.argmax() == model_run.CYCLES and spectrum[model_run.CYCLES] > 1e6 * np.delete(spectrum, model_run.CYCLES).max()


def test_weight_errors_scale_the_first_four_and_follow_in_the_top_plate():
    scaled, c_total = model_run.with_weight_errors(UNIT_WEIGHTS, C_TOTAL, 0.05)
    assert scaled[:4] / C_UNIT == pytest.approx([568 * 0.955, 319 * 1.04, 179 * 0.97, 101 * 1.035])
    assert np.array_equal(scaled[4:], UNIT_WEIGHTS[4:])
    assert (c_total - C_TOTAL) / C_UNIT == pytest.approx(-568 * 0.045 + 319 * 0.04 - 179 * 0.03 + 101 * 0.035)
    unchanged, same = model_run.with_weight_errors(UNIT_WEIGHTS, C_TOTAL, 0.0)
    assert np.array_equal(unchanged, UNIT_WEIGHTS) and same == C_TOTAL


# runs in icarus

def test_model_converts_inputs_as_the_sar_reference(image, tmp_path):
    inputs = np.array([0.0, 1.0, -1.0, 0.3217, -1.7, 1.7, 2.0, 0.0021])
    for offset in (0.0, 3e-3, -3e-3):
        codes, decisions, _ = model_run.run(image, tmp_path, "inputs", quiet(offset), model_run.stimulus(inputs=inputs), DESIGN)
        expected = decide(inputs, STEPS, offset)
        assert np.array_equal(decisions, expected), offset
        assert np.array_equal(codes, code(raw_code(expected, DESIGN)))
    assert codes[1] > 512 > codes[2] and codes[6] == 1023


def test_model_converts_levels_as_their_inputs(image, tmp_path):
    # Integer weights put a level exactly on a trial, so the offset moves it off the tie.
    weights, c_total = model_run.with_weight_errors(UNIT_WEIGHTS, C_TOTAL, 0.05)
    steps = 2 * VREF * weights / c_total
    offset = 0.3 * steps[-1]
    levels = model_run.calibration_levels(count=40)
    parameters = model_run.parameters(VREF, c_total, weights, offset, 0.0, 0.0, 1)
    _, decisions, _ = model_run.run(image, tmp_path, "levels", parameters, model_run.stimulus(levels=levels), DESIGN)
    assert np.array_equal(decisions, decide((np.array(MID) - levels) @ steps, steps, offset))


def test_model_takes_the_coefficients_and_the_weights(image, tmp_path):
    inputs = [0.5, -0.5]
    halved = [value / 2 for value in DESIGN]
    codes, _, _ = model_run.run(image, tmp_path, "halved", quiet(), model_run.stimulus(inputs=inputs), halved)
    plain, _, _ = model_run.run(image, tmp_path, "plain", quiet(), model_run.stimulus(inputs=inputs), DESIGN)
    assert codes - 512 == pytest.approx((plain - 512) / 2, abs=1)
    larger, _, _ = model_run.run(image, tmp_path, "wide", quiet(c_total=C_TOTAL / 2), model_run.stimulus(inputs=inputs), DESIGN)
    assert larger - 512 == pytest.approx((plain - 512) / 2, abs=1)


def first_trial_kept(image, folder, sigma, noise, temperature, c_total=C_TOTAL):
    """Share of conversions that keep the first trial with the top plates sigma above the threshold."""
    steps = 2 * VREF * UNIT_WEIGHTS / C_TOTAL
    balance = (np.array([1] + [0] * 11) - MID) @ steps
    parameters = model_run.parameters(VREF, c_total, UNIT_WEIGHTS * c_total / C_TOTAL, 0.0, noise, temperature, 5)
    _, decisions, _ = model_run.run(image, folder, "noisy", parameters, model_run.stimulus(inputs=[sigma - balance] * 800), DESIGN)
    return decisions[:, 0].mean()


def test_comparator_noise_follows_its_figure(image, tmp_path):
    # one sigma above the threshold, a trial is kept 15.9% of the time
    assert first_trial_kept(image, tmp_path, 1e-3, 1e-3, 0.0) == pytest.approx(0.159, abs=0.04)
    assert first_trial_kept(image, tmp_path, -1e-3, 1e-3, 0.0) == pytest.approx(0.841, abs=0.04)
    assert first_trial_kept(image, tmp_path, 1e-3, 0.0, 0.0) == 0


def test_sampling_noise_follows_the_temperature_and_the_capacitance(image, tmp_path):
    # 2 kT / C of 1 mV squared on both sides together
    temperature = 300.0
    c_total = 2 * 1.380649e-23 * temperature / 1e-6
    assert first_trial_kept(image, tmp_path, 1e-3, 0.0, temperature, c_total) == pytest.approx(0.159, abs=0.04)
    assert first_trial_kept(image, tmp_path, 1e-3, 0.0, 0.0, c_total) == 0


@pytest.mark.parametrize("line", ["input 0.1x", "level 10001010011", "level 100010100112", "input", "sample 0.1", "input 0.1 0.2"])
def test_run_stops_on_an_unreadable_stimulus_line(image, tmp_path, line):
    with pytest.raises(model_run.ModelFailed):
        model_run.run(image, tmp_path, "garbled", quiet(), f"input 0.1\n{line}\n", DESIGN)


@pytest.mark.parametrize("garble", [lambda text: text.replace("weight_7 ", "weight_77 "), lambda text: text.replace("weight_7 ", "weight_7x "),
                                    lambda text: text.replace("noise 0", "noise x"), lambda text: text.replace("seed 1", "seed x"),
                                    lambda text: text.replace("noise 0\n", ""), lambda text: text + "offset 0\n",
                                    lambda text: text.replace("c_total ", "c_total -")])
def test_run_stops_on_a_garbled_model_file(image, tmp_path, garble):
    text = quiet()
    assert garble(text) != text
    with pytest.raises(model_run.ModelFailed):
        model_run.run(image, tmp_path, "garbled", garble(text), "input 0.1\n", DESIGN)


def test_records_must_match_the_stimulus(tmp_path):
    record = tmp_path / "record.txt"
    record.write_text("2562.500 512 100010100110\n4562.500 800 001100000100\n")
    codes, decisions = model_run.records(record, 2)
    assert list(codes) == [512, 800] and decisions[1, 2] == 1
    for count in (1, 3):
        with pytest.raises(ValueError):
            model_run.records(record, count)
    record.write_text("2562.500 512 10001010011\n")
    with pytest.raises(ValueError):
        model_run.records(record, 1)
    with pytest.raises(model_run.ModelFailed):
        model_run.records(tmp_path / "missing.txt", 1)
