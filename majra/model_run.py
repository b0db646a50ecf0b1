import resource
import subprocess
from pathlib import Path

import numpy as np

from .calibrate import search
from .conversion_run import coefficient_hex, read_record
from .sar import code, raw_code
from .weights import MID, UNITS, WEIGHTS

SOURCES = ["model/majra_run.sv", "model/majra_model.sv", "rtl/majra_ctrl.sv", "rtl/majra_sum.sv", "rtl/majra_logic.sv"]
IMAGE = "majra_run.vvp"

# The comparator bench decides in under 0.5 ns. Any delay well inside the 62.5 ns before the
# decision is registered gives the same codes.
DECIDE_NS = 1.0

# 1024 levels set each bit about 500 times either way. Against the unit staircase's residue of about
# 0.25 LSB rms a level, that resolves a coefficient to about 0.02 LSB, a tenth of its stored step, and
# the record costs a quarter of one sine's run.
LEVELS = 1024
LEVEL_SEED = 1
# The bits are drawn uniformly, and levels beyond 90% of the design half range are drawn again: the
# comparator's offset and noise push a level at the very end of the range out of it, where it clips.
LEVEL_REACH = 0.9

SAMPLES = 4096
CYCLES = 127
AMPLITUDE = 0.9

# the plan's errors of the first four weights, in units of d
WEIGHT_ERRORS = (-0.9, 0.8, -0.6, 0.7)
SWEEP_PERCENTS = range(6)


class ModelFailed(RuntimeError):
    pass


def parameters(vref, c_total, weights, offset, noise, temperature, seed, decide_ns=DECIDE_NS):
    """The model's file of name and value lines: volts, farads (weights MSB first), kelvin and nanoseconds."""
    weights = np.asarray(weights, dtype=float)
    numbers = [vref, c_total, offset, noise, temperature, decide_ns, *weights]
    if weights.shape != (len(WEIGHTS),) or not np.all(np.isfinite(numbers)) or c_total <= 0 or np.any(weights <= 0) \
            or noise < 0 or temperature < 0:
        raise ValueError("the model needs a positive c_total, twelve positive weights and finite figures")
    lines = [f"vref {vref:.9g}", f"c_total {c_total:.9g}"]
    lines += [f"weight_{k + 1} {weight:.9g}" for k, weight in enumerate(weights)]
    lines += [f"offset {offset:.9g}", f"noise {noise:.9g}", f"temperature {temperature:.9g}",
              f"decide_ns {decide_ns:.9g}", f"seed {int(seed)}"]
    return "\n".join(lines) + "\n"


def stimulus(inputs=(), levels=()):
    """Stimulus lines: differential inputs in volts, then level codes (rows of twelve bits, MSB first)."""
    lines = [f"input {float(volts):.9g}" for volts in inputs]
    for level in np.atleast_2d(np.asarray(levels, dtype=int)) if len(levels) else []:
        if level.shape != (len(WEIGHTS),) or not np.isin(level, (0, 1)).all():
            raise ValueError(f"a level code needs twelve bits, not {level}")
        lines.append("level " + "".join(map(str, level)))
    if not lines:
        raise ValueError("the stimulus holds no conversion")
    return "\n".join(lines) + "\n"


def children_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def compile_model(root, folder):
    """Compile the run into folder and return the image and the CPU seconds."""
    image = Path(folder) / IMAGE
    before = children_seconds()
    done = subprocess.run(["iverilog", "-g2012", "-s", "majra_run", "-o", str(image), *(str(Path(root) / name) for name in SOURCES)],
                          capture_output=True, text=True)
    output = (done.stdout + done.stderr).strip()
    if done.returncode or output:
        raise ModelFailed(f"the model did not compile cleanly: {output[:400]}")
    return image, children_seconds() - before


def run(image, folder, name, parameter_text, stimulus_text, coefficients):
    """Convert every stimulus line; codes and decisions (MSB first) as arrays, and the CPU seconds."""
    folder = Path(folder)
    count = len(stimulus_text.strip().split("\n"))
    files = {kind: folder / f"{name}.{kind}.txt" for kind in ("model", "stimulus", "record")}
    files["model"].write_text(parameter_text)
    files["stimulus"].write_text(stimulus_text)
    files["record"].unlink(missing_ok=True)

    before = children_seconds()
    done = subprocess.run(["vvp", "-n", str(image), f"+model={files['model'].name}", f"+stimulus={files['stimulus'].name}",
                           f"+coef={coefficient_hex(coefficients)}", f"+record={files['record'].name}"],
                          cwd=folder, capture_output=True, text=True)
    seconds = children_seconds() - before
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if done.returncode or "FATAL" in output or "ERROR" in output:
        raise ModelFailed(f"the model's run {name} failed: {output.strip()[-400:]}")
    codes, decisions = records(files["record"], count)
    return codes, decisions, seconds


def checked_run(image, folder, name, parameter_text, stimulus_text, coefficients, seconds):
    """run, with the logic's codes held to the sum of its own decisions and the CPU seconds kept in seconds."""
    codes, decisions, seconds[name] = run(image, folder, name, parameter_text, stimulus_text, coefficients)
    if not np.array_equal(codes, code(raw_code(decisions, coefficients))):
        raise ValueError(f"in {name} the logic's codes differ from the sum of its own decisions")
    return codes, decisions


def calibrate(image, folder, name, parameter_text, design, seconds):
    """The search on a calibration record that the model converts; its result and the coefficients as floats."""
    levels = calibration_levels()
    _, decisions = checked_run(image, folder, name, parameter_text, stimulus(levels=levels), design, seconds)
    if not (exercised(levels) and exercised(decisions)):
        raise ValueError("the calibration record leaves a bit or a decision that never takes both values")
    found = search(levels, decisions, design)
    coefficients = [float(value) for value in found.coefficients]
    if len(coefficients) != len(design) or any(value * 4 != round(value * 4) for value in coefficients):
        raise ValueError(f"the search returned {coefficients}, not twelve coefficients on the quarter-LSB grid")
    return found, coefficients


def records(path, count):
    """Codes and decisions from a run's record, which must hold count conversions."""
    if not Path(path).exists():
        raise ModelFailed(f"the model's run wrote no record {path}")
    return read_record(Path(path).read_text(), count)


def calibration_levels(count=LEVELS, seed=LEVEL_SEED, reach=LEVEL_REACH):
    """Random level codes, MSB first, whose design level lies within reach of the half range."""
    generator = np.random.default_rng(seed)
    found = np.zeros((0, len(WEIGHTS)), dtype=int)
    while len(found) < count:
        drawn = generator.integers(0, 2, (count, len(WEIGHTS)))
        level = (np.array(MID) - drawn) @ np.array(WEIGHTS)
        found = np.vstack([found, drawn[np.abs(level) <= reach * UNITS / 2]])
    return found[:count]


def exercised(bits):
    """Whether every column of a 0/1 array holds both values."""
    bits = np.asarray(bits)
    return bool(np.all(bits.min(axis=0) == 0) and np.all(bits.max(axis=0) == 1))


def sine(vref, samples=SAMPLES, cycles=CYCLES, amplitude=AMPLITUDE):
    """A coherent sine's value at each sampling instant, in volts, of amplitude times VREF."""
    return amplitude * vref * np.sin(2 * np.pi * cycles * np.arange(samples) / samples)


def with_weight_errors(weights, c_total, d, errors=WEIGHT_ERRORS):
    """The first weights scaled by 1 + error d, and the top plate's capacitance changed by as much."""
    weights = np.asarray(weights, dtype=float)
    scaled = weights.copy()
    scaled[:len(errors)] *= 1 + d * np.asarray(errors)
    return scaled, c_total + scaled.sum() - weights.sum()
