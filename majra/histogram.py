import numpy as np

CODES = 1024
LEAST_HITS = 8


def code_widths(codes, levels=CODES):
    """Width of each inner code in LSB from the hits of a uniform ramp that overdrives both ends.

    The end codes take the overdrive, so they are left out, and the inner codes' mean hit count is
    one LSB.
    """
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise ValueError("no codes")
    if not np.issubdtype(codes.dtype, np.integer):
        if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
            raise ValueError("codes must be whole numbers")
        codes = codes.astype(int)
    if codes.min() < 0 or codes.max() >= levels:
        raise ValueError(f"codes must lie within 0 to {levels - 1}")
    hits = np.bincount(codes, minlength=levels)
    if hits[0] == 0 or hits[-1] == 0:
        raise ValueError("the ramp does not reach both end codes")
    inner = hits[1:-1]
    if inner.mean() < LEAST_HITS:
        raise ValueError(f"{inner.mean():.1f} hits a code, fewer than {LEAST_HITS}")
    return inner / inner.mean()


def linearity(codes, levels=CODES):
    """DNL and INL of the inner codes in LSB, INL from the line through the first and last transitions."""
    widths = code_widths(codes, levels)
    dnl = widths - 1
    transitions = np.concatenate([[0.0], np.cumsum(widths)])
    line = np.linspace(0.0, transitions[-1], transitions.size)
    inl = (transitions - line)[:-1]
    return dnl, inl


def figures(codes, levels=CODES):
    dnl, inl = linearity(codes, levels)
    return {"dnl_max_lsb": float(np.max(np.abs(dnl))), "inl_max_lsb": float(np.max(np.abs(inl))),
            "missing_codes": int(np.sum(dnl <= -1 + 1e-12))}


def ramp(low, high, count):
    """Inputs of a slow ramp, one a conversion."""
    if not (np.isfinite(low) and np.isfinite(high)) or high <= low or count < 2:
        raise ValueError("a ramp needs finite ends, the high above the low, and two points or more")
    return np.linspace(low, high, int(count))
