import os
import sys
from pathlib import Path

import numpy as np

from . import conversion_run, model_run, spice
from .blocks import measure
from .linearity import worst_deviation
from .placement import below_trial, place, targets
from .progress import RecordWatch, say
from .sar import code, decide, raw_code
from .stimulus import core_files, corner_vddd
from .weights import UNITS, WEIGHTS, design_coefficients

KIT = ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_4",
       "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1",
       "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2", "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_4"]
OVERRANGE = 1.1
CALIBRATION_SEED = 1
INPUTS_SEED = 3
SPREAD = slice(1, 9)


def coefficients_from_steps(steps, codes=1024):
    """Coefficients in quarter LSBs that give each decision its share of the measured range."""
    return [round(4 * codes * step / sum(steps)) / 4 for step in steps]


def bench_inputs(steps, offset, coefficients):
    """The zero input and eight spread ones at code centres, half a unit below the second trial,
    a tenth beyond full scale, then the lowest spread input again. coefficients may hold several
    sets, the first of which is held to the placement's tolerance."""
    placed = [place(target, steps, offset, coefficients)[0] for target in targets(steps.sum() / 2)]
    return np.array(placed + [below_trial(steps, offset, kept=[0], trial=1), OVERRANGE * steps.sum() / 2, placed[1]])


def agreement(codes, model_codes):
    """Largest difference of the model's codes from the transistors' over the spread inputs, each
    taken from its own zero-input code first."""
    codes, model_codes = np.asarray(codes, dtype=float), np.asarray(model_codes, dtype=float)
    if codes.size < 9 or model_codes.size < 9 or not (np.all(np.isfinite(codes[:9])) and np.all(np.isfinite(model_codes[:9]))):
        raise ValueError("agreement needs the zero input and the eight spread inputs from both")
    return float(np.max(np.abs((model_codes[SPREAD] - model_codes[0]) - (codes[SPREAD] - codes[0]))))


def figures(steps, offset, c_switched, vref, inputs, codes, weight_codes, model_codes, decisions, expected, expected_codes,
            current):
    """The bench's figures for the conversions of bench_inputs. codes are the logic's with the searched
    coefficients, weight_codes the same decisions summed with the coefficients of the simulated
    weights, model_codes the model's for the first nine inputs, and current the mean from VDDA and
    VREF in amperes."""
    steps = np.asarray(steps, dtype=float)
    decisions, expected = np.asarray(decisions), np.asarray(expected)
    count = 12
    if any(len(values) != count for values in (inputs, codes, weight_codes, expected_codes)) \
            or decisions.shape != (count, steps.size) or decisions.shape != expected.shape:
        raise ValueError(f"the figures need {count} inputs, each with its codes, expected code and decisions")
    swing = steps.sum() / 2
    c_total = c_switched * vref / swing
    found = {
        "inl_lsb": worst_deviation(inputs[SPREAD], codes[SPREAD]),
        "inl_weights_lsb": worst_deviation(inputs[SPREAD], weight_codes[SPREAD]),
        "agreement_lsb": agreement(codes, model_codes),
        "current_ua": current * 1e6,
        "c_switched_ff": c_switched * 1e15,
        "c_total_ff": c_total * 1e15,
        "c_parasitic_ff": (c_total - c_switched) * 1e15,
        "gain_error_pct": (vref / swing - 1) * 100,
        "offset_mv": offset * 1e3,
        "decision_misses": int(np.sum(np.any(decisions != expected, axis=1))),
        "upward_trial_units": abs(float((decisions[9] - expected[9]) @ steps)) / steps[-1],
        "overrange_code_errors": int(np.sum(np.abs(np.asarray(codes[10:]) - np.asarray(expected_codes[10:])))),
    }
    found |= {f"weight_{k + 1}": UNITS * step / steps.sum() for k, step in enumerate(steps)}
    found |= {f"input_{index}_mv": volts * 1e3 for index, volts in enumerate(inputs)}
    found |= {f"model_code_{index}": int(value) for index, value in enumerate(model_codes)}
    return found | {f"code_{index}": int(value) for index, value in enumerate(codes)}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, vref, vcm, temp = (float(os.environ[f"SIGNOFF_{name}"]) for name in ("VDD", "VREF", "VCM", "TEMP"))
    vddd = corner_vddd()
    root = Path.cwd()
    kit = folder / "kit_cells.spice"
    kit.write_text(spice.kit_cells(KIT))
    core = core_files(root)
    seconds = {}

    # dac steps, offset, top-plate capacitance and noise
    blocks = measure(folder, header, netlist, kit, core, vdd, vref, vcm, temp, vddd)
    seconds |= blocks.seconds
    steps, offset = blocks.steps, blocks.offset
    weight_coefficients = coefficients_from_steps(steps)

    # the search on the model's calibration record
    image, seconds["compile"] = model_run.compile_model(root, folder)
    design = design_coefficients(WEIGHTS)

    def parameters(seed):
        return model_run.parameters(vref, blocks.c_total, blocks.weights, offset, blocks.noise, blocks.temperature, seed)

    calibration, coefficients = model_run.calibrate(image, folder, "calibration", parameters(CALIBRATION_SEED), design,
                                                    seconds)
    say("search", f"{calibration.sweeps} sweeps on the model's record of {model_run.LEVELS} levels")

    inputs = bench_inputs(steps, offset, [coefficients, weight_coefficients])
    expected = decide(inputs, steps, offset)

    # the model on the zero and spread inputs
    model_codes, _ = model_run.checked_run(image, folder, "model_inputs", parameters(INPUTS_SEED),
                                           model_run.stimulus(inputs=inputs[:9]), coefficients, seconds)
    say("model", "codes of the zero and the eight spread inputs " + " ".join(str(value) for value in model_codes))

    # conversions back to back
    link = folder / Path(conversion_run.COSIM).name
    link.unlink(missing_ok=True)
    link.symlink_to(root / conversion_run.COSIM)
    (folder / "record.txt").unlink(missing_ok=True)
    deck, starts = conversion_run.deck(header, netlist, kit, core, root, vdd, vref, vcm, inputs, coefficients, vddd)
    say("conversions", f"{len(inputs)} back to back on transistors")
    output, seconds["conversions"] = spice.run(deck, folder, "conversions",
                                               RecordWatch(folder / "record.txt", len(inputs)))
    say("conversions", f"done in {seconds['conversions']:.0f} CPU s, "
                       f"{seconds['conversions'] / len(inputs):.1f} CPU s a conversion")
    timing = spice.values(output, conversion_run.names(len(inputs)))
    latched, decided = conversion_run.check_timing(timing, starts)
    codes, decisions = conversion_run.read_record((folder / "record.txt").read_text(), len(inputs))
    if not np.array_equal(codes, code(raw_code(decisions, coefficients))):
        raise ValueError("the logic's codes differ from the sum of its own decisions")
    (folder / "cpu.txt").write_text("".join(f"{value:.1f} CPU seconds for {name}\n" for name, value in seconds.items()))

    current = -(timing["ivdda"] + timing["ivref"])
    expected_codes = code(raw_code(expected, coefficients))
    weight_codes = code(raw_code(decisions, weight_coefficients))
    found = figures(steps, offset, blocks.c_switched, vref, inputs, codes, weight_codes, model_codes, decisions, expected,
                    expected_codes, current)
    found |= {"sweeps": calibration.sweeps, "vddd_current_ua": -timing["ivddd"] * 1e6, "latch_edge_ns": latched * 1e9,
              "decided_ns": decided * 1e9}
    found |= {f"coefficient_{k + 1}": value for k, value in enumerate(coefficients)}
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationFailed, model_run.ModelFailed, ValueError) as error:
        print(f"convert failed: {error}", file=sys.stderr)
        sys.exit(1)
