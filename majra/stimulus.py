"""Piecewise-linear sources and their edges, for the bench decks that the scripts write."""

EDGE = 1e-9


def pwl(events, start):
    """A PWL value list from (time, level) changes, each a straight edge of EDGE seconds."""
    points = [(0.0, start)]
    level = start
    for time, new in sorted(events):
        if new == level:
            continue
        if time <= points[-1][0]:
            raise ValueError(f"an edge at {time:.4g} s overlaps the one before")
        points += [(time, level), (time + EDGE, new)]
        level = new
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
