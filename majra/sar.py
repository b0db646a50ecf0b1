import numpy as np

from .weights import MID


def decide(inputs, steps, offset=0.0, mid=MID):
    """Decisions, MSB first, for differential inputs in volts.

    steps are the differential top-plate steps in volts of each bottom-plate bit. A trial is kept
    while the top plates stay below the comparator's threshold, the input-referred offset.
    """
    inputs = np.atleast_1d(np.asarray(inputs, dtype=float))
    steps = np.asarray(steps, dtype=float)
    mid = np.asarray(mid, dtype=float)
    if steps.shape != mid.shape:
        raise ValueError(f"{steps.size} steps for {mid.size} decisions")
    bits = np.zeros((inputs.size, steps.size))
    for k in range(steps.size):
        bits[:, k] = 1
        difference = inputs + (bits - mid) @ steps
        bits[:, k] = difference <= offset
    return bits.astype(int)


def raw_code(decisions, coefficients, mid=MID):
    """512 + sum L_k (m_k - d_k) - L_12 / 2, before rounding."""
    decisions = np.atleast_2d(decisions)
    coefficients = np.asarray(coefficients, dtype=float)
    return 512 + (np.asarray(mid) - decisions) @ coefficients - coefficients[-1] / 2


def code(raw):
    """Rounded half up, as the logic's adder does, and clamped to ten bits."""
    return np.clip(np.floor(np.asarray(raw) + 0.5), 0, 1023).astype(int)
