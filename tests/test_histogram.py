import numpy as np
import pytest

from majra.histogram import code_widths, figures, linearity, ramp


def quantise(inputs, edges):
    return np.searchsorted(edges, inputs, side="right")


def ideal_edges():
    return np.arange(1, 1024) - 0.5


def ramp_codes(edges, per_code=64):
    return quantise(ramp(-2.0, 1025.0, 1027 * per_code), edges)


def test_ideal_ramp_is_flat():
    found = figures(ramp_codes(ideal_edges()))
    assert found["dnl_max_lsb"] < 0.05 and found["inl_max_lsb"] < 0.05 and found["missing_codes"] == 0


def test_a_wide_code_shows_its_width_and_a_step_in_inl():
    edges = ideal_edges()
    edges[300:] += 1.0
    dnl, inl = linearity(ramp_codes(edges))
    assert dnl[299] == pytest.approx(1.0, abs=0.05)
    assert np.max(np.abs(np.delete(dnl, 299))) < 0.05
    assert inl[299] < -0.2 and inl[300] > 0.2


def test_a_missing_code_counts_and_its_sign_is_negative():
    edges = ideal_edges()
    edges[499] = edges[500]
    dnl, _ = linearity(ramp_codes(edges))
    assert dnl[499] == pytest.approx(-1.0)
    assert figures(ramp_codes(edges))["missing_codes"] == 1


@pytest.mark.parametrize("wide, narrow", [(200, 700), (700, 200)])
def test_the_worst_code_is_found_in_either_order(wide, narrow):
    edges = ideal_edges()
    edges[wide:] += 0.6
    edges[narrow:] -= 0.3
    found = figures(ramp_codes(edges))
    assert found["dnl_max_lsb"] == pytest.approx(0.6, abs=0.05)


def test_a_doubled_ramp_rate_keeps_the_widths():
    assert np.allclose(code_widths(ramp_codes(ideal_edges(), 32)), code_widths(ramp_codes(ideal_edges(), 64)), atol=0.05)


@pytest.mark.parametrize("codes", [[], [0, 1023] * 4, np.arange(1024), np.r_[np.arange(1024), 1024] * 1,
                                   np.r_[np.repeat(np.arange(1023), 16)], np.repeat(np.arange(1024), 16) + 0.5,
                                   np.r_[np.repeat(np.arange(1024), 16), np.nan]])
def test_garbled_ramps_fail(codes):
    with pytest.raises(ValueError):
        figures(np.asarray(codes))


def test_ramp_refuses_reversed_ends():
    with pytest.raises(ValueError):
        ramp(1.0, -1.0, 100)
