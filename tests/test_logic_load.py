import pytest

from majra.logic_load import capacitance, cell_counts, number, transistors

INVERTER = """.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"""
# gate per square micron, gate per micron of width, diffusion per micron of width
UNITS = {"sky130_fd_pr__nfet_01v8": (8e-15, 0.3e-15, 0.7e-15), "sky130_fd_pr__pfet_01v8_hvt": (7e-15, 0.2e-15, 0.5e-15)}


def test_number_reads_the_kits_units():
    assert number("650000u") == pytest.approx(0.65)
    assert number("1e+06u") == pytest.approx(1.0)
    assert number("4.73e+06u") == pytest.approx(4.73)
    assert number("2meg") == pytest.approx(2e6)
    with pytest.raises(ValueError):
        number("0.65um")


def test_transistors_of_a_cell():
    assert transistors(INVERTER) == [("sky130_fd_pr__nfet_01v8", pytest.approx(0.65), pytest.approx(0.15)),
                                     ("sky130_fd_pr__pfet_01v8_hvt", pytest.approx(1.0), pytest.approx(0.15))]


def test_special_nfet_counts_as_nfet():
    cell = INVERTER.replace("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__special_nfet_01v8")
    assert transistors(cell)[0][0] == "sky130_fd_pr__nfet_01v8"


def test_capacitance_known_answer():
    cells = {"sky130_fd_sc_hd__inv_1": transistors(INVERTER)}
    gate, diffusion = capacitance({"sky130_fd_sc_hd__inv_1": 3}, cells, UNITS)
    nfet_gate = 0.65 * (0.15 * 8e-15 + 0.3e-15)
    pfet_gate = 1.0 * (0.15 * 7e-15 + 0.2e-15)
    assert gate == pytest.approx(3 * (nfet_gate + pfet_gate))
    assert diffusion == pytest.approx(3 * 2 * (0.65 * 0.7e-15 + 1.0 * 0.5e-15))


def test_capacitance_keeps_the_devices_apart():
    cells = {"n": [("sky130_fd_pr__nfet_01v8", 1.0, 0.15)], "p": [("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15)]}
    n_only = capacitance({"n": 2, "p": 0}, cells, UNITS)
    p_only = capacitance({"n": 0, "p": 2}, cells, UNITS)
    assert n_only[0] > p_only[0] and n_only[1] > p_only[1]


def test_cell_counts_from_stat():
    stat = """
   Number of cells:               3
        2   sky130_fd_sc_hd__inv_1
        1   12.5   sky130_fd_sc_hd__dfrtp_1
"""
    assert cell_counts(stat) == {"sky130_fd_sc_hd__inv_1": 2, "sky130_fd_sc_hd__dfrtp_1": 1}


@pytest.mark.parametrize("text", ["", "   Number of cells: 0\n"])
def test_cell_counts_refuse_an_empty_report(text):
    with pytest.raises(ValueError):
        cell_counts(text)


@pytest.mark.parametrize("line", ["X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 l=150000u",
                                  "X0 VGND A Y VNB nokit_nfet w=650000u l=150000u"])
def test_transistors_refuse_a_garbled_cell(line):
    with pytest.raises(ValueError):
        transistors(INVERTER.replace("X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u", line))


def test_capacitance_refuses_an_unknown_cell():
    with pytest.raises(ValueError):
        capacitance({"sky130_fd_sc_hd__nand2_1": 1}, {}, UNITS)
