import os
import sys
from pathlib import Path

from . import model_run, spice
from .model import corner_blocks, evaluate, write_seconds
from .provenance import STATE, source_state


def main():
    folder, root = Path(os.environ["SIGNOFF_DIR"]), Path.cwd()
    (folder / STATE).write_text(source_state(root) + "\n")
    blocks, vref = corner_blocks(folder, root)
    image, compiling = model_run.compile_model(root, folder)
    seconds = blocks.seconds | {"compile": compiling}

    found = {"offset_mv": blocks.offset * 1e3, "noise_mv": blocks.noise * 1e3, "c_total_ff": blocks.c_total * 1e15}
    for percent in model_run.SWEEP_PERCENTS:
        outcome = evaluate(image, folder, blocks, vref, percent / 100, prefix=f"d{percent}_")
        seconds |= outcome.seconds
        found |= {f"enob_d{percent}": outcome.enob, f"enob_uncal_d{percent}": outcome.enob_uncal,
                  f"sweeps_d{percent}": outcome.sweeps}
    write_seconds(folder, seconds)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationFailed, model_run.ModelFailed, ValueError, KeyError) as error:
        print(f"sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
