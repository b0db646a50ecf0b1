import numpy as np

from .sar import decide, raw_code
from .weights import MID

GRID = 0.02
SEARCH = 16.0
TOLERANCE = 0.125 + 1e-9


def steps_near(target, steps, offset, span, mid=MID):
    """The decision intervals of the transfer within span volts of target, as (low, high, decisions)."""
    grid = np.arange(target - span, target + span, GRID * steps[-1])
    decisions = decide(grid, steps, offset, mid)
    changes = np.flatnonzero(np.any(decisions[1:] != decisions[:-1], axis=1))
    edges = [_edge(grid[i], grid[i + 1], decisions[i], steps, offset, mid) for i in changes]
    lows = [grid[0], *edges]
    highs = [*edges, grid[-1]]
    starts = [0, *(changes + 1)]
    # the first and last intervals are cut by the grid, so they are never offered
    return [(low, high, decisions[start]) for low, high, start in zip(lows, highs, starts)][1:-1]


def _edge(low, high, below, steps, offset, mid):
    for _ in range(60):
        middle = (low + high) / 2
        if np.array_equal(decide(middle, steps, offset, mid)[0], below):
            low = middle
        else:
            high = middle
    return (low + high) / 2


def place(target, steps, offset, coefficients, tolerance=TOLERANCE, mid=MID):
    """The centre of the step nearest target whose raw code lies within tolerance of an integer,
    and its code.

    The raw code moves on the adder's eighth-LSB grid and the half-LSB term keeps it off the
    integers when L_12 is an odd number of quarters, so the tolerance is one eighth, not less.

    coefficients may be several sets, one a row. The first set is held to the tolerance and the
    code returned is its own. The others are held to it too where a step allows, and otherwise to
    three times it, because two sets whose codes differ by half an LSB over the whole search span
    leave the second three eighths from an integer at best.

    Only steps at least half a unit wide are taken, so that noise and settling errors of a few
    percent of a unit cannot move the input to the next step.
    """
    steps = np.asarray(steps, dtype=float)
    if not np.all(np.isfinite(steps)) or np.any(steps <= 0) or not np.isfinite(offset):
        raise ValueError("steps must be finite and positive, and the offset finite")
    sets = np.atleast_2d(np.asarray(coefficients, dtype=float))
    if sets.ndim != 2 or sets.shape[1] != steps.size or not np.all(np.isfinite(sets)):
        raise ValueError(f"each coefficient set must hold {steps.size} finite values")
    candidates = []
    for low, high, decisions in steps_near(target, steps, offset, SEARCH * steps[-1], mid):
        if high - low < 0.5 * steps[-1]:
            continue
        raw = np.array([raw_code(decisions, row, mid)[0] for row in sets])
        distances = np.abs(raw - np.round(raw))
        if distances[0] <= tolerance:
            candidates.append(((low + high) / 2, np.max(distances, initial=0.0), int(round(raw[0]))))
    for allowed in (tolerance, 3 * tolerance):
        suited = [(centre, code) for centre, distance, code in candidates if distance <= allowed]
        if suited:
            return min(suited, key=lambda found: abs(found[0] - target))
    raise ValueError(f"no step near {target:.4f} V has a code within {tolerance} of an integer")


def targets(full_scale):
    """The zero input and the eight inputs near (2i - 9)/8 of full scale."""
    return [0.0] + [(2 * i - 9) / 8 * full_scale for i in range(1, 9)]


def below_trial(steps, offset, kept, trial, margin=0.5, mid=MID):
    """An input for which the trial raised after the kept bits is too large by margin units.

    The right decision resets the trial. If the trial's upward step has not settled when the
    comparator latches, the trial looks smaller and is kept, and no later decision can take it
    back, so the code comes out high by about margin units.
    """
    steps = np.asarray(steps, dtype=float)
    bits = np.zeros(steps.size)
    bits[list(kept) + [trial]] = 1
    volts = offset - (bits - np.asarray(mid)) @ steps + margin * steps[-1]
    decisions = decide(volts, steps, offset, mid)[0]
    if list(np.flatnonzero(decisions[:trial + 1])) != list(kept):
        raise ValueError("the input does not keep the bits before the trial and reset the trial")
    return volts
