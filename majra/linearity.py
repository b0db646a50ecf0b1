import numpy as np


def endpoint_deviation(inputs, codes):
    """Each code's distance in LSB from the line through the lowest and highest input's codes."""
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if inputs.shape != codes.shape or inputs.size < 3:
        raise ValueError("need at least three inputs, each with one code")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(codes))):
        raise ValueError("inputs and codes must be finite")
    order = np.argsort(inputs)
    inputs, codes = inputs[order], codes[order]
    if inputs[-1] == inputs[0] or codes[-1] == codes[0]:
        raise ValueError("the end points do not define a line")
    line = codes[0] + (codes[-1] - codes[0]) * (inputs - inputs[0]) / (inputs[-1] - inputs[0])
    return codes - line


def worst_deviation(inputs, codes):
    return float(np.max(np.abs(endpoint_deviation(inputs, codes))))
