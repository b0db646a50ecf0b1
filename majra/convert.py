import os
import sys
from pathlib import Path

import numpy as np

from . import conversion_run, spice, weight_run
from .linearity import worst_deviation
from .placement import below_trial, place, targets
from .sar import code, decide, raw_code
from .weights import UNITS

KIT = ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__clkbuf_4",
       "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__nor2b_1", "sky130_fd_sc_hd__dfrtp_1",
       "sky130_fd_sc_hd__lpflow_inputiso0n_1", "sky130_fd_sc_hd__lpflow_inputiso1n_1"]
OVERRANGE = 1.1


def coefficients_from_steps(steps, codes=1024):
    """Coefficients in quarter LSBs that give each decision its share of the measured range."""
    return [round(4 * codes * step / sum(steps)) / 4 for step in steps]


def bench_inputs(steps, offset, coefficients):
    """The zero input and eight spread ones at code centres, half a unit below the second trial,
    a tenth beyond full scale, then the lowest spread input again."""
    placed = [place(target, steps, offset, coefficients)[0] for target in targets(steps.sum() / 2)]
    return np.array(placed + [below_trial(steps, offset, kept=[0], trial=1), OVERRANGE * steps.sum() / 2, placed[1]])


def figures(steps, offset, c_unit, vref, inputs, codes, decisions, expected, expected_codes, current):
    """The bench's figures for the conversions of bench_inputs, with current the mean from VDDA
    and VREF in amperes."""
    steps = np.asarray(steps, dtype=float)
    decisions, expected = np.asarray(decisions), np.asarray(expected)
    count = 12
    if len(inputs) != count or len(codes) != count or len(expected_codes) != count or decisions.shape != (count, steps.size) \
            or decisions.shape != expected.shape:
        raise ValueError(f"the figures need {count} inputs, each with its code, expected code and decisions")
    swing = steps.sum() / 2
    c_switched = UNITS * c_unit
    c_total = c_switched * vref / swing
    found = {
        "inl_weights_lsb": worst_deviation(inputs[1:9], codes[1:9]),
        "current_ua": current * 1e6,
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
    return found | {f"code_{index}": int(value) for index, value in enumerate(codes)}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, vref, vcm = (float(os.environ[f"SIGNOFF_{name}"]) for name in ("VDD", "VREF", "VCM"))
    root = Path.cwd()
    kit = folder / "kit_cells.spice"
    kit.write_text(spice.kit_cells(KIT))
    core = root / "cells" / "majra_core.spice"

    # dac steps, offset, top-plate capacitance
    output, _ = spice.run(weight_run.deck(header, netlist, kit, core, vdd, vref, vcm), folder, "weights")
    found = spice.values(output, weight_run.names())
    steps = weight_run.steps(found)
    offset = weight_run.offset(found["offset_low"], found["offset_high"])
    coefficients = coefficients_from_steps(steps)
    inputs = bench_inputs(steps, offset, coefficients)
    expected = decide(inputs, steps, offset)

    # conversions back to back
    link = folder / "majra_cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(root / conversion_run.COSIM)
    (folder / "record.txt").unlink(missing_ok=True)
    deck, starts = conversion_run.deck(header, netlist, kit, core, root, vdd, vref, vcm, inputs, coefficients)
    output, seconds = spice.run(deck, folder, "conversions")
    timing = spice.values(output, conversion_run.names(len(inputs)))
    conversion_run.check_timing(timing, starts)
    codes, decisions = conversion_run.read_record((folder / "record.txt").read_text(), len(inputs))
    if not np.array_equal(codes, code(raw_code(decisions, coefficients))):
        raise ValueError("the logic's codes differ from the sum of its own decisions")
    (folder / "cpu.txt").write_text(f"{seconds:.1f} CPU seconds for the run of {len(inputs)} conversions\n")

    current = -(timing["ivdda"] + timing["ivref"])
    expected_codes = code(raw_code(expected, coefficients))
    for name, value in figures(steps, offset, found["c_unit"], vref, inputs, codes, decisions, expected, expected_codes,
                               current).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationFailed, ValueError) as error:
        print(f"convert failed: {error}", file=sys.stderr)
        sys.exit(1)
