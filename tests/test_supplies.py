import numpy as np
import pytest

from majra import conversion_run, weight_run
from majra.stimulus import corner_vddd, deck_start


@pytest.mark.parametrize("vdda, vddd", [("1.89", "1.71"), ("1.71", "1.89")])
def test_vddd_is_the_corners_own_in_either_order(vdda, vddd):
    assert corner_vddd({"SIGNOFF_VDD": vdda, "SIGNOFF_VDDD": vddd}) == float(vddd)


def test_vddd_defaults_to_vdda():
    assert corner_vddd({"SIGNOFF_VDD": "1.71"}) == 1.71


@pytest.mark.parametrize("environ", [{}, {"SIGNOFF_VDDD": ""}, {"SIGNOFF_VDD": "high"}])
def test_a_missing_or_garbled_supply_fails(environ):
    with pytest.raises((KeyError, ValueError)):
        corner_vddd(environ)


def test_deck_start_feeds_vddd_apart_from_vdda():
    lines = deck_start("majra test", "/run/header.spice", vddd=1.71)
    assert lines[:2] == ["majra test", '.include "/run/header.spice"']
    assert lines.index(".param vddd = 1.71") < lines.index("vvddd vddd 0 {vddd}")
    assert "vvdda vdda 0 {vdd}" in lines


def test_weight_deck_drives_the_logic_side_at_vddd():
    text = weight_run.deck("/h.spice", "/n.spice", "/k.spice", ["/c.spice"], 1.89, 1.8, 0.9, 1.71)
    assert ".param vddd = 1.71" in text
    controls = [line for line in text.splitlines() if line.startswith(("vsample", "vcal", "vlatch", "vd1 "))]
    assert len(controls) == 4
    for line in controls:
        levels = {float(word) for word in line.split("pwl(")[1].rstrip(")").split()[1::2]}
        assert max(levels) == 1.71
    assert "if decided > 0.855" in text


def test_conversion_deck_drives_the_logic_side_at_vddd(tmp_path):
    text, _ = conversion_run.deck("/h.spice", "/n.spice", "/k.spice", ["/c.spice"], tmp_path, 1.89, 1.8, 0.9,
                                  np.array([0.1, -0.1]), [448.75] * 12, 1.71)
    lines = text.splitlines()
    assert ".param vddd = 1.71" in lines
    assert next(line for line in lines if line.startswith("vclock")).startswith("vclock clock_source 0 pulse(0 1.71 ")
    assert "vstart start_source 0 1.71" in lines
    assert "meas tran latch0 when v(xcore.latch_a)=0.855 rise=1" in lines
    assert "meas tran sample_fall1 when v(xcore.sample_i)=0.855 fall=2" in lines
