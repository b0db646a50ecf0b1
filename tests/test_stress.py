import numpy as np
import pytest

from majra.stress import StressFailed, devices, read_raw, stress

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
THICK = "sky130_fd_pr__nfet_g5v0d10v5"

CELL = f"""\
.subckt switch IN OUT CLK VDD VSS
* inner nodes
xpass IN gate OUT VSS {NFET} w=1 l=0.15 $ pass device
xpull gate CLK VDD VDD {PFET} w=1
+ l=0.15
xguard gate hv OUT VSS {THICK} w=1 l=0.5
xcap gate VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends switch
"""

DECK = """\
test deck
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cell.spice
xone a b clk vdd 0 switch
xtwo c d clk vdd 0 switch
xother a c clk vdd 0 other
.control
xfake a b c
.endc
.end
"""


def write_raw(path, time, columns, points=None):
    """An ngspice binary raw file of a transient with the given node voltages."""
    names = ["time"] + list(columns)
    lines = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(time) if points is None else points}", "Variables:"]
    lines += [f"\t{k}\t{'time' if k == 0 else name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    table = np.column_stack([time] + [columns[name] for name in columns]).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.tobytes())


@pytest.fixture
def deck(tmp_path):
    (tmp_path / "cell.spice").write_text(CELL + ".subckt other P Q CLK VDD VSS\n"
                                         f"xbig P Q VSS VSS {NFET} w=1 l=0.15\n.ends other\n")
    (tmp_path / "bench.sp").write_text(DECK)
    return tmp_path / "bench.sp"


def waves(**changes):
    """Nodes of the two switches, with both quiet at 1 V but for the changes given."""
    time = np.linspace(0, 1e-6, 11)
    nodes = ["a", "b", "c", "d", "clk", "vdd", "xone.gate", "xtwo.gate", "xone.hv", "xtwo.hv"]
    columns = {f"v({node})" if node.startswith("x") else node: np.full_like(time, 1.0) for node in nodes}
    for node, (index, value) in changes.items():
        key = f"v({node})" if f"v({node})" in columns else node
        columns[key] = columns[key].copy()
        columns[key][index] = value
    return time, columns


def judge(tmp_path, deck, **changes):
    time, columns = waves(**changes)
    write_raw(tmp_path / "run.raw", time, columns)
    found = devices(deck, ["switch"])
    return stress(found, *read_raw(tmp_path / "run.raw"))


# netlist

def test_devices_follow_ports_and_inner_nodes(deck):
    found = {path: (model, nodes) for path, model, nodes in devices(deck, ["switch"])}
    assert sorted(found) == ["xone.xguard", "xone.xpass", "xone.xpull", "xtwo.xguard", "xtwo.xpass", "xtwo.xpull"]
    assert found["xtwo.xpass"][1] == {"drain": "c", "gate": "xtwo.gate", "source": "d", "bulk": "0"}
    assert found["xone.xpull"][1] == {"drain": "xone.gate", "gate": "clk", "source": "vdd", "bulk": "vdd"}


def test_a_cell_missing_from_the_deck_fails(deck):
    with pytest.raises(StressFailed, match="no instance of absent"):
        devices(deck, ["switch", "absent"])


def test_an_unknown_subcircuit_inside_a_cell_fails(tmp_path, deck):
    (tmp_path / "cell.spice").write_text(CELL.replace("xcap gate VSS sky130_fd_pr__cap_mim_m3_1", "xcap gate VSS mystery"))
    with pytest.raises(StressFailed, match="mystery"):
        devices(deck, ["switch"])


def test_a_missing_include_fails(tmp_path, deck):
    (tmp_path / "cell.spice").unlink()
    with pytest.raises(StressFailed, match="cannot read"):
        devices(deck, ["switch"])


# figures

def test_known_answer_names_its_device_and_pair(tmp_path, deck):
    judged, gate_bulk = judge(tmp_path, deck, **{"xtwo.gate": (4, 2.9), "d": (4, 0.2)})
    assert max(judged) == (pytest.approx(2.7), "xtwo.xpass", "gate-source", pytest.approx(0.4e-6))
    assert gate_bulk[:2] == (pytest.approx(2.9), "xtwo.xpass")


@pytest.mark.parametrize("gate", [2.6, -0.6])
def test_either_sign_of_a_pair_counts(tmp_path, deck, gate):
    judged, _ = judge(tmp_path, deck, **{"xtwo.gate": (3, gate)})
    assert max(judged)[0] == pytest.approx(1.6)
    assert max(judged)[1].startswith("xtwo")


@pytest.mark.parametrize("first, second", [(2.4, 2.1), (2.1, 2.4)])
def test_the_worst_of_two_devices_is_taken_in_either_order(tmp_path, deck, first, second):
    judged, _ = judge(tmp_path, deck, a=(2, first), c=(6, second))
    volts, path, pair, moment = max(judged)
    assert (volts, pair) == (pytest.approx(max(first, second)), "bulk-drain")
    assert (path, moment) == (("xone.xpass", pytest.approx(0.2e-6)) if first > second
                              else ("xtwo.xpass", pytest.approx(0.6e-6)))


def test_thick_oxide_is_left_out(tmp_path, deck):
    judged, gate_bulk = judge(tmp_path, deck, **{"xone.hv": (5, 6.0)})
    assert all(not path.endswith("xguard") for _, path, _, _ in judged)
    assert max(judged)[0] == pytest.approx(1.0)
    assert gate_bulk[0] == pytest.approx(1.0)


def test_gate_bulk_is_its_own_figure(tmp_path, deck):
    judged, gate_bulk = judge(tmp_path, deck, **{"xone.gate": (5, 3.0)})
    assert max(judged)[0] == pytest.approx(2.0)
    assert gate_bulk[:2] == (pytest.approx(3.0), "xone.xpass")


def test_nodes_of_thick_oxide_alone_need_not_be_saved(tmp_path, deck):
    time, columns = waves()
    del columns["v(xone.hv)"], columns["v(xtwo.hv)"]
    write_raw(tmp_path / "run.raw", time, columns)
    judged, _ = stress(devices(deck, ["switch"]), *read_raw(tmp_path / "run.raw"))
    assert max(judged)[0] == pytest.approx(1.0)


# broken input

def test_a_node_missing_from_the_raw_file_fails(tmp_path, deck):
    time, columns = waves()
    del columns["v(xtwo.gate)"]
    write_raw(tmp_path / "run.raw", time, columns)
    with pytest.raises(StressFailed, match="xtwo.gate"):
        stress(devices(deck, ["switch"]), *read_raw(tmp_path / "run.raw"))


def test_a_missing_raw_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_raw(tmp_path / "none.raw")


def test_a_truncated_raw_file_fails(tmp_path):
    time, columns = waves()
    write_raw(tmp_path / "run.raw", time, columns)
    data = (tmp_path / "run.raw").read_bytes()
    (tmp_path / "run.raw").write_bytes(data[:-8])
    with pytest.raises(StressFailed, match="bytes"):
        read_raw(tmp_path / "run.raw")


def test_a_count_that_disagrees_fails(tmp_path):
    time, columns = waves()
    write_raw(tmp_path / "run.raw", time, columns, points=12)
    with pytest.raises(StressFailed):
        read_raw(tmp_path / "run.raw")


def test_text_that_is_no_raw_file_fails(tmp_path):
    (tmp_path / "run.raw").write_text("Title: test\nValues:\n0 0.0\n")
    with pytest.raises(StressFailed, match="binary"):
        read_raw(tmp_path / "run.raw")


def test_values_that_are_not_numbers_fail(tmp_path):
    time, columns = waves(a=(3, np.nan))
    write_raw(tmp_path / "run.raw", time, columns)
    with pytest.raises(StressFailed, match="finite"):
        read_raw(tmp_path / "run.raw")


def test_no_device_of_1v8_fails(tmp_path, deck):
    (tmp_path / "cell.spice").write_text(CELL.replace(NFET, THICK).replace(PFET, "sky130_fd_pr__pfet_g5v0d10v5")
                                         + ".subckt other P Q CLK VDD VSS\n.ends other\n")
    time, columns = waves()
    write_raw(tmp_path / "run.raw", time, columns)
    with pytest.raises(StressFailed, match="no 1.8 V device"):
        stress(devices(deck, ["switch"]), *read_raw(tmp_path / "run.raw"))
