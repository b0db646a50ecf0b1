import pytest

from majra.unit_count import count, deck, ratios, units_off
from majra.weights import WEIGHTS

PORTS = "TOP " + " ".join(f"BOT{k}" for k in range(1, 13)) + " VSSA"
MIM = "sky130_fd_pr__cap_mim_m3_1"


def netlist(units, extra=()):
    """A flat extraction as Magic writes it: one line a unit, dummies, parasitics."""
    lines = ["* cdac_array, extracted", f".subckt cdac_array {PORTS}"]
    index = 0
    for bottom, number in units.items():
        for _ in range(number):
            lines.append(f"X{index} TOP {bottom} {MIM} l=2 w=2")
            index += 1
    lines += [f"X{index + n} VSSA VSSA {MIM} l=2 w=2" for n in range(4)]
    lines += list(extra)
    lines += ["Cw0 BOT1 TOP 3.4e-13", "Cw1 TOP untied_substrate 7.9e-14", ".ends cdac_array"]
    return "\n".join(lines) + "\n"


def design(**moved):
    units = {f"BOT{k}": weight for k, weight in enumerate(WEIGHTS, 1)}
    for bottom, change in moved.items():
        units[bottom] += change
    return units


# counting

def test_design_array_counts_its_weights():
    units, stray = count(netlist(design()))
    assert units == list(WEIGHTS)
    assert stray == 0
    assert units_off(units, stray) == 0


def test_m_counts_instances_and_mult_does_not():
    text = netlist(design(BOT11=-2, BOT12=-1), [f"XA TOP BOT11 {MIM} w=2 l=2 m=2 mult=2",
                                                f"XB TOP BOT12 {MIM} w=2 l=2 m=1 mult=2"])
    units, stray = count(text)
    assert units[10:] == [2, 1]
    assert units_off(units, stray) == 0


def test_continuation_lines_and_case_are_read():
    text = netlist(design(BOT3=-5), [f"xwide top bot3 {MIM.upper()}", "+ w=2 l=2 m=5"])
    units, stray = count(text)
    assert units[2] == 179 and stray == 0


@pytest.mark.parametrize("source, target", [("BOT1", "BOT2"), ("BOT2", "BOT1")])
def test_one_unit_moved_between_weights_is_off_by_two(source, target):
    units, stray = count(netlist(design(**{source: -1, target: +1})))
    assert units[int(source[3:]) - 1] == WEIGHTS[int(source[3:]) - 1] - 1
    assert units[int(target[3:]) - 1] == WEIGHTS[int(target[3:]) - 1] + 1
    assert units_off(units, stray) == 2


def test_a_lost_unit_is_off_by_one():
    units, stray = count(netlist(design(BOT1=-1)))
    assert units_off(units, stray) == 1


@pytest.mark.parametrize("line", [f"XR BOT3 TOP {MIM} l=2 w=2",
                                  f"XV TOP VSSA {MIM} l=2 w=2",
                                  f"XW TOP BOT3 {MIM} l=2 w=4"])
def test_units_off_their_place_are_stray(line):
    units, stray = count(netlist(design(BOT3=-1), [line]))
    assert units[2] == 178
    assert stray == 1
    assert units_off(units, stray) == 2


def test_dummies_are_not_counted():
    units, stray = count(netlist(design(), [f"XD{n} VSSA VSSA {MIM} l=2 w=2 m=40" for n in range(3)]))
    assert units_off(units, stray) == 0


@pytest.mark.parametrize("text", ["", f".subckt other {PORTS}\n.ends other\n",
                                  f".subckt cdac_array {PORTS}\nX0 TOP BOT1 {MIM} l=2 w=2\n",
                                  f".subckt cdac_array BOT1 VSSA\nX0 TOP BOT1 {MIM} l=2 w=2\n.ends\n",
                                  f".subckt cdac_array {PORTS}\nCw0 TOP BOT1 1f\n.ends\n",
                                  f".subckt cdac_array {PORTS}\nX0 TOP BOT1 {MIM} l=2 w=two\n.ends\n",
                                  f".subckt cdac_array {PORTS}\nX0 TOP {MIM} l=2 w=2\n.ends\n"])
def test_garbled_netlist_fails(text):
    with pytest.raises(ValueError):
        count(text)


def test_counts_for_fewer_weights_fail():
    with pytest.raises(ValueError):
        units_off(list(WEIGHTS[:11]), 0)


# capacitance ratios

def test_proportional_capacitances_have_ratio_one():
    assert ratios([9.8e-15 * weight for weight in WEIGHTS]) == pytest.approx([1.0] * 12)


@pytest.mark.parametrize("doubled", [0, 11])
def test_doubled_weight_shows_in_its_ratio(doubled):
    values = [float(weight) for weight in WEIGHTS]
    values[doubled] *= 2
    total = sum(values)
    found = ratios(values)
    assert found[doubled] == pytest.approx(2 * 1296 / total)
    assert found[5] == pytest.approx(1296 / total)
    assert found[doubled] > 1 > found[5]


@pytest.mark.parametrize("values", [[1.0] * 11, [0.0] + [1.0] * 11, [-1.0] + [1.0] * 11, [float("nan")] * 12])
def test_garbled_capacitances_fail(values):
    with pytest.raises(ValueError):
        ratios(values)


def test_deck_drives_each_bottom_plate_once():
    text = deck("/corner/header.spice", "/run/cells.spice")
    assert '.include "/corner/header.spice"' in text and '.include "/run/cells.spice"' in text
    for k in range(1, 13):
        assert text.count(f"alter @vbot{k}[acmag] = 1") == 1
        assert f"print c_{k}\n" in text
