RADIX = 1.78
DECISIONS = 12
TOLERANCE = 0.05
UNITS = 1296
EXEMPT = 3


def design_weights(radix=RADIX, decisions=DECISIONS):
    """Rounded powers of the radix, MSB first."""
    return [round(radix ** power) for power in range(decisions - 1, -1, -1)]


def safe_gain_margins(weights, tolerance=TOLERANCE):
    """Units to spare at each decision when its weight is 5% high and all below it 5% low.

    A negative margin leaves a gap in the transfer. The last EXEMPT weights are not held to it.
    """
    margins = []
    for index, weight in enumerate(weights):
        below = sum(weights[index + 1:]) + 1
        margins.append((1 - tolerance) * below - (1 + tolerance) * weight)
    return margins


def is_safe(weights, tolerance=TOLERANCE, exempt=EXEMPT):
    return all(margin > 0 for margin in safe_gain_margins(weights, tolerance)[:len(weights) - exempt])


def mid_code(weights):
    """Bits, MSB first, whose weights sum to exactly half the array, taken greedily."""
    total = sum(weights)
    if total % 2:
        raise ValueError(f"the weights sum to {total}, which has no exact half")
    left, bits = total // 2, []
    for weight in weights:
        bits.append(int(weight <= left))
        left -= weight * bits[-1]
    if left:
        raise ValueError(f"no subset of the weights sums to {total // 2}")
    return bits


def design_coefficients(weights, codes=1024):
    """Coefficients in output LSBs, quantised to quarters, that map the extreme decisions to 0 and codes - 1."""
    total = sum(weights)
    return [round(4 * weight * codes / total) / 4 for weight in weights]


WEIGHTS = design_weights()
MID = mid_code(WEIGHTS)

if __name__ == "__main__":
    print("weights =", " ".join(map(str, WEIGHTS)))
    print("mid =", "".join(map(str, MID)))
    print("margins =", " ".join(f"{margin:.1f}" for margin in safe_gain_margins(WEIGHTS)))
