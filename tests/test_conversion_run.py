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


def conversions_deck():
    import numpy as np
    from pathlib import Path
    inputs = np.linspace(-1.5, 1.5, 12)
    return conversion_run.deck("/run/header.spice", "/run/cells.spice", "/run/kit.spice",
                               [Path("/root/cells/majra_core.spice"), Path("/root/benches/power_gating_cosim.spice")],
                               Path("/root"), 1.8, 1.8, 0.9, inputs, [448.75] + [1.0] * 11, 1.8)


def test_conversions_deck_runs_the_image_with_its_always_on_cells_and_measures_every_decision():
    deck, starts = conversions_deck()
    lines = deck.split("\n")
    includes = [line for line in lines if line.startswith(".include")]
    assert includes[-3:] == ['.include "/root/cells/majra_core.spice"', '.include "/root/benches/power_gating_cosim.spice"',
                             f'.include "/root/{conversion_run.HARNESS}"']
    assert '+ sim_args=["majra_cosim_aon.vvp" "+coef+703004004004004004004004004004004004" "+record+record.txt"]' in lines
    assert sum(line.startswith("meas tran latch") for line in lines) == 144
    assert sum(line.startswith("meas tran decided") for line in lines) == 144
    assert lines.index("esave none") < next(index for index, line in enumerate(lines) if line.startswith("tran "))
    assert starts == track_starts(12)


def test_fine_steps_cover_each_latch_window_and_nothing_else():
    deck, starts = conversions_deck()
    grid = next(line for line in deck.split("\n") if line.startswith("vgrid"))
    times = [float(value) for value in grid.split("pwl(")[1].rstrip(")").split()[2::2]]
    edges = latch_edges(starts)
    assert len(times) == len(edges) * (round((LATCH_WINDOW[1] - LATCH_WINDOW[0]) / 0.05e-9) + 1)
    assert min(times) == pytest.approx(edges[0] + LATCH_WINDOW[0]) and max(times) == pytest.approx(edges[-1] + LATCH_WINDOW[1])
    assert all(any(0 <= time - edge - LATCH_WINDOW[0] + 1e-13 <= LATCH_WINDOW[1] - LATCH_WINDOW[0] + 2e-13 for edge in edges)
               for time in times[::37])


def test_weight_deck_draws_the_core_first_and_drives_its_isolated_inputs_through_bridges():
    from pathlib import Path
    from majra import weight_run
    deck = weight_run.deck("/run/header.spice", "/run/cells.spice", "/run/kit.spice",
                           [Path("/root/cells/majra_core.spice"), Path("/root/benches/power_gating_cosim.spice")], 1.8, 1.8, 0.9, 1.8)
    joined = deck.replace("\n+ ", " ").split("\n")
    devices = [line for line in joined if line.startswith("x")]
    assert devices[0].startswith("xcore ") and devices[0].split()[14:29] == ["sample_d", "cal_d", "latch_d"] + \
        [f"d{k}_d" for k in range(1, 13)]
    bridge = next(line for line in joined if line.startswith("acontrols"))
    assert bridge == "acontrols [sample cal latch " + " ".join(f"d{k}" for k in range(1, 13)) + "] [sample_d cal_d latch_d " + \
        " ".join(f"d{k}_d" for k in range(1, 13)) + "] into_isolation"
    assert "xunit" not in deck and "esave none" in deck
