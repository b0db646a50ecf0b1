import os
import sys
from pathlib import Path

import numpy as np

from . import model_run, spice
from .histogram import CODES, figures, linearity, ramp
from .model import corner_blocks, write_seconds
from .provenance import STATE, source_state
from .weights import WEIGHTS, design_coefficients

HITS = 32
OVERDRIVE = 1.02
CALIBRATION_SEED = 1
RAMP_SEED = 4


def main():
    folder, root = Path(os.environ["SIGNOFF_DIR"]), Path.cwd()
    (folder / STATE).write_text(source_state(root) + "\n")
    blocks, vref = corner_blocks(folder, root)
    image, compiling = model_run.compile_model(root, folder)
    seconds = blocks.seconds | {"compile": compiling}
    design = design_coefficients(WEIGHTS)

    def parameters(seed):
        return model_run.parameters(vref, blocks.c_total, blocks.weights, blocks.offset, blocks.noise, blocks.temperature, seed)

    # calibration on the model's own levels
    _, coefficients = model_run.calibrate(image, folder, "calibration", parameters(CALIBRATION_SEED), design, seconds)

    # a slow ramp a little beyond the converted range at both ends
    reach = OVERDRIVE * blocks.steps.sum() / 2
    inputs = ramp(-reach, reach, int(HITS * CODES * OVERDRIVE))
    codes, _ = model_run.checked_run(image, folder, "ramp", parameters(RAMP_SEED), model_run.stimulus(inputs=inputs),
                                     coefficients, seconds)
    write_seconds(folder, seconds)

    dnl, inl = linearity(codes)
    np.savetxt(folder / "linearity.txt", np.column_stack([np.arange(1, CODES - 1), dnl, inl]), fmt="%d %.5f %.5f",
               header="code dnl_lsb inl_lsb")
    for name, value in (figures(codes) | {"hits_per_code": len(inputs) / CODES}).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationFailed, model_run.ModelFailed, ValueError, KeyError) as error:
        print(f"histogram failed: {error}", file=sys.stderr)
        sys.exit(1)
