import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import model_run, spice
from .blocks import measure
from .convert import KIT
from .enob import enob
from .stimulus import core_files, corner_vddd
from .weights import UNITS, WEIGHTS, design_coefficients

ERROR = 0.05
CALIBRATION_SEED = 1
SINE_SEED = 2


@dataclass
class Outcome:
    enob: float
    enob_uncal: float
    sweeps: int
    weights: np.ndarray
    c_total: float
    seconds: dict = field(default_factory=dict)


def evaluate(image, folder, blocks, vref, d, prefix=""):
    """Calibrate the model with the first four weights off by d, then convert the sine both ways."""
    weights, c_total = model_run.with_weight_errors(blocks.weights, blocks.c_total, d)
    design = design_coefficients(WEIGHTS)
    seconds = {}

    def parameters(seed):
        return model_run.parameters(vref, c_total, weights, blocks.offset, blocks.noise, blocks.temperature, seed)

    # calibration record
    found, coefficients = model_run.calibrate(image, folder, f"{prefix}calibration", parameters(CALIBRATION_SEED), design,
                                              seconds)

    # sine, calibrated and with the design coefficients
    # Both runs draw the same noise, so the two figures differ by the coefficients alone.
    sine = model_run.stimulus(inputs=model_run.sine(vref))
    calibrated, _ = model_run.checked_run(image, folder, f"{prefix}sine", parameters(SINE_SEED), sine, coefficients, seconds)
    uncalibrated, _ = model_run.checked_run(image, folder, f"{prefix}sine_uncal", parameters(SINE_SEED), sine, design,
                                            seconds)
    return Outcome(enob(calibrated, model_run.CYCLES), enob(uncalibrated, model_run.CYCLES), int(found.sweeps),
                   weights, c_total, seconds)


def corner_blocks(folder, root):
    """The block simulations at the corner that signoff names in the environment."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, vref, vcm, temp = (float(os.environ[f"SIGNOFF_{name}"]) for name in ("VDD", "VREF", "VCM", "TEMP"))
    kit = folder / "kit_cells.spice"
    kit.write_text(spice.kit_cells(KIT))
    return measure(folder, header, netlist, kit, core_files(root), vdd, vref, vcm, temp, corner_vddd()), vref


def write_seconds(folder, seconds):
    lines = [f"{seconds[name]:.2f} CPU seconds for {name}" for name in seconds]
    (folder / "cpu.txt").write_text("\n".join(lines) + "\n")


def main():
    folder, root = Path(os.environ["SIGNOFF_DIR"]), Path.cwd()
    blocks, vref = corner_blocks(folder, root)
    image, compiling = model_run.compile_model(root, folder)
    outcome = evaluate(image, folder, blocks, vref, ERROR)
    write_seconds(folder, blocks.seconds | {"compile": compiling} | outcome.seconds)

    found = {"enob": outcome.enob, "enob_uncal": outcome.enob_uncal, "sweeps": outcome.sweeps,
             "offset_mv": blocks.offset * 1e3, "noise_mv": blocks.noise * 1e3, "c_total_ff": outcome.c_total * 1e15}
    unit = blocks.c_switched / UNITS
    found |= {f"weight_{k + 1}": weight / unit for k, weight in enumerate(outcome.weights)}
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationFailed, model_run.ModelFailed, ValueError, KeyError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
