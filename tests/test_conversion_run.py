import math

import pytest

from majra import conversion_run
from majra.conversion_run import LATCH_WINDOW, PERIOD, check_timing, latch_edges, names, track_starts

STARTS = track_starts(3)
LATCHED = LATCH_WINDOW[0] + 0.2e-9
DECIDED = LATCHED + 0.4e-9


def timing(latched=LATCHED, decided=DECIDED):
    found = {}
    for index, start in enumerate(STARTS):
        found[f"sample_rise{index}"] = start + 1e-9
        found[f"sample_fall{index}"] = start + 3 * PERIOD + 1e-9
    for index, edge in enumerate(latch_edges(STARTS)):
        found[f"latch{index}"] = edge + latched
        found[f"decided{index}"] = edge + decided
    return found


def test_latch_edges_follow_the_decisions_of_each_conversion():
    edges = latch_edges(STARTS)
    assert len(edges) == 36 and edges[0] == STARTS[0] + 4 * PERIOD and edges[12] == STARTS[1] + 4 * PERIOD
    assert set(names(3)) >= {"latch35", "decided35", "sample_fall2"}


def test_timing_returns_the_earliest_edge_and_the_latest_decision():
    found = timing()
    found["latch7"] += 0.1e-9
    found["decided20"] += 0.25e-9
    assert check_timing(found, STARTS) == pytest.approx((LATCHED, DECIDED + 0.25e-9))


def test_an_edge_before_the_fine_steps_fails():
    found = timing()
    found["latch30"] = latch_edges(STARTS)[30] + LATCH_WINDOW[0] - 0.05e-9
    with pytest.raises(ValueError, match="latch edge 30"):
        check_timing(found, STARTS)


def test_a_decision_near_the_end_of_the_fine_steps_fails():
    found = timing()
    found["decided3"] = latch_edges(STARTS)[3] + LATCH_WINDOW[1] - conversion_run.DECIDED_MARGIN / 2
    with pytest.raises(ValueError, match="decision 3"):
        check_timing(found, STARTS)


def test_a_decision_read_before_its_edge_fails():
    with pytest.raises(ValueError):
        check_timing(timing(decided=LATCHED - 0.1e-9), STARTS)


@pytest.mark.parametrize("name", ["latch4", "decided11"])
def test_a_missing_edge_fails(name):
    found = timing()
    found[name] = math.nan
    with pytest.raises(ValueError):
        check_timing(found, STARTS)
    del found[name]
    with pytest.raises(KeyError):
        check_timing(found, STARTS)
