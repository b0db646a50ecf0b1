from dataclasses import dataclass

import numpy as np

CANDIDATES = 64
WINDOW = 0.05
MAX_SWEEPS = 8
RESOLUTION = 0.25
LARGEST = 4095 * RESOLUTION
# a record whose levels the best coefficients still miss by this much rms is not a calibration record
WORST_RMS = 4.0


@dataclass
class Calibration:
    """Coefficients in output LSBs on the quarter-LSB grid, MSB first.

    sweeps counts the 64-candidate sweeps, at most eight, and converged is False when the eighth
    still moved a coefficient. steps counts the quarter-LSB moves that followed them. grid_index
    holds each coefficient's pick in the last 64-candidate sweep (0 and 63 are the window's edges),
    and rms is the error left on the levels in output LSBs.
    """

    coefficients: list
    sweeps: int
    converged: bool
    steps: int
    grid_index: list
    rms: float


def mean_square_errors(residue, column, candidates):
    """Mean-square error of the levels, offset removed, for each candidate value of one coefficient."""
    errors = residue[:, None] + column[:, None] * np.asarray(candidates, dtype=float)[None, :]
    return errors.var(axis=0)


def errors_at_sum(residue, column, candidates, others, total):
    """The same once the set is scaled to the given sum, which a common scale cannot lower."""
    candidates = np.asarray(candidates, dtype=float)
    return mean_square_errors(residue, column, candidates) * (total / (others + candidates)) ** 2


def best(errors, candidates, current):
    """Index of the least error, a tie going to the candidate nearest the current value."""
    distance = np.abs(np.asarray(candidates, dtype=float) - current)
    return int(np.lexsort((distance, np.asarray(errors, dtype=float)))[0])


def check_record(levels, decisions, design):
    levels = np.asarray(levels)
    decisions = np.asarray(decisions)
    design = np.asarray(design, dtype=float)
    if design.ndim != 1 or design.size == 0 or not np.all(np.isfinite(design)) or np.any(design <= 0):
        raise ValueError("the design coefficients must be positive and finite")
    count = design.size
    for name, array in (("levels", levels), ("decisions", decisions)):
        if array.ndim != 2 or array.shape[1] != count:
            raise ValueError(f"{name} must hold {count} bits a conversion, not an array of shape {array.shape}")
        if array.dtype.kind not in "biuf" or not np.all((array == 0) | (array == 1)):
            raise ValueError(f"{name} hold values other than 0 and 1")
    if levels.shape != decisions.shape:
        raise ValueError(f"{levels.shape[0]} levels for {decisions.shape[0]} conversions")
    if levels.shape[0] <= count:
        raise ValueError(f"{levels.shape[0]} conversions cannot set {count} coefficients")
    return levels.astype(float), decisions.astype(float), design


def search(levels, decisions, design):
    """Coefficients that best reproduce the record's levels, scaled to the design sum."""
    levels, decisions, design = check_record(levels, decisions, design)
    differences = decisions - levels
    total = design.sum()
    grid = design[:, None] * (1 + np.linspace(-WINDOW, WINDOW, CANDIDATES))[None, :]

    # sweeps over the 64-point grid
    coefficients = design.copy()
    chosen = np.full(design.size, -1)
    sweeps, converged = 0, False
    while sweeps < MAX_SWEEPS:
        sweeps += 1
        previous = chosen.copy()
        for k in range(design.size):
            residue = differences @ coefficients - differences[:, k] * coefficients[k]
            chosen[k] = best(mean_square_errors(residue, differences[:, k], grid[k]), grid[k], coefficients[k])
            coefficients[k] = grid[k, chosen[k]]

        # the error keeps its shape under a common scale, and would drift to the smallest one
        coefficients *= total / coefficients.sum()
        if np.array_equal(chosen, previous):
            converged = True
            break

    coefficients, steps = descend(differences, coefficients, total)

    # stored grid
    coefficients *= total / coefficients.sum()
    coefficients = np.clip(np.round(coefficients / RESOLUTION) * RESOLUTION, 0, LARGEST)

    rms = float(np.sqrt((differences @ coefficients).var()))
    if not rms <= WORST_RMS:
        raise ValueError(f"the levels are reproduced only to {rms:.3g} LSB rms, so the decisions do not follow them")
    return Calibration([float(value) for value in coefficients], sweeps, converged, steps, [int(index) for index in chosen],
                       rms)


def moves(count):
    """Quarter-LSB moves of one coefficient, and of two at once in opposite directions."""
    found = []
    for k in range(count):
        for sign in (-1.0, 1.0):
            move = np.zeros(count)
            move[k] = sign * RESOLUTION
            found.append(move)
    for up in range(count):
        for down in range(count):
            if up != down:
                move = np.zeros(count)
                move[up], move[down] = RESOLUTION, -RESOLUTION
                found.append(move)
    return np.array(found)


def descend(differences, coefficients, total, limit=1000):
    """The best quarter-LSB move while one lowers the error, and the number of moves taken.

    Errors are judged at the design sum, because a step of one coefficient alone otherwise wins
    by shrinking the set. The MSB's column is tied to the lower ones, so the least error often
    lies along a move of two coefficients that keeps their sum, which no single step finds.
    """
    coefficients = np.asarray(coefficients, dtype=float).copy()
    candidates = moves(coefficients.size)

    def errors(sets):
        return (differences @ sets.T).var(axis=0) * (total / sets.sum(axis=1)) ** 2

    for taken in range(limit):
        trial = coefficients + candidates
        found = errors(trial)
        pick = int(np.argmin(found))
        if not found[pick] < errors(coefficients[None, :])[0]:
            return coefficients, taken
        coefficients = trial[pick]
    raise ValueError(f"the quarter-LSB moves had not ended after {limit}")
