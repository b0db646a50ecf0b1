"""The convert bench: DAC steps, offset and top-plate capacitance at the corner, then ten
conversions of the whole transistor converter with its logic, back to back at 500 kS/s."""

import os
import sys
from pathlib import Path

import numpy as np

from . import conversion_run, spice, weight_run
from .linearity import worst_deviation
from .placement import below_trial, place, targets
from .sar import code, decide, raw_code
from .weights import MID, UNITS

KIT = ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__clkbuf_4",
       "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__nor2b_1", "sky130_fd_sc_hd__dfrtp_1",
       "sky130_fd_sc_hd__lpflow_inputiso0n_1", "sky130_fd_sc_hd__lpflow_inputiso1n_1"]


def coefficients_from_steps(steps, codes=1024):
    """Coefficients in quarter LSBs that give each decision its share of the measured range."""
    return [round(4 * codes * step / sum(steps)) / 4 for step in steps]


def figures(steps, offset, c_unit, vref, inputs, codes, decisions, expected, current):
    """The bench's figures. The inputs are the zero input, the eight spread ones and the
    upward-trial case, in that order, and current is the mean from VDDA and VREF in amperes."""
    steps = np.asarray(steps, dtype=float)
    decisions, expected = np.asarray(decisions), np.asarray(expected)
    if len(inputs) != 10 or len(codes) != 10 or decisions.shape != (10, steps.size) or decisions.shape != expected.shape:
        raise ValueError("the figures need ten inputs, each with its code and decisions")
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
        "upward_trial_units": abs(float((decisions[-1] - expected[-1]) @ steps)) / steps[-1],
    }
    found |= {f"weight_{k + 1}": UNITS * step / steps.sum() for k, step in enumerate(steps)}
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
    offset = weight_run.offset(found["flip"])
    coefficients = coefficients_from_steps(steps)

    # zero and eight inputs at code centres, then half a unit below the second trial
    placed = [place(target, steps, offset, coefficients) for target in targets(steps.sum() / 2)]
    inputs = np.array([volts for volts, _ in placed] + [below_trial(steps, offset, kept=[0], trial=1)])
    expected = decide(inputs, steps, offset)

    # ten conversions back to back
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
    for name, value in figures(steps, offset, found["c_unit"], vref, inputs, codes, decisions, expected, current).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationFailed, ValueError) as error:
        print(f"convert failed: {error}", file=sys.stderr)
        sys.exit(1)
