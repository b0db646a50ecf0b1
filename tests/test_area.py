import pytest

from majra.area import block_area, device_footprint, liberty_areas, subcircuits

CELLS = """
.subckt inner A B
xn A B B B sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ comment w=9
xc A B sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=3 mult=3
.ends
.subckt outer A B C
xone A B inner
xtwo B C
+ inner
xstack A B sky130_fd_pr__cap_mim_m3_2 w=30 l=30 m=6 mult=6
xr A B sky130_fd_pr__res_high_po_0p35 l=10
xkit A B C C C C sky130_fd_sc_hd__inv_1
.ends
"""
TRANSISTOR = 2 * 2.0 * 1.15
CAPACITOR = 3 * 4.4 * 4.4
RESISTOR = 2 * 1.35 * 11.0


def test_footprints_of_each_device_kind():
    circuits = subcircuits(CELLS)
    assert device_footprint(circuits["inner"][0]) == pytest.approx(TRANSISTOR)
    assert device_footprint(circuits["inner"][1]) == pytest.approx(CAPACITOR)
    assert device_footprint(circuits["outer"][2]) == 0
    assert device_footprint(circuits["outer"][3]) == pytest.approx(RESISTOR)
    assert device_footprint(circuits["outer"][0]) is None


def test_nested_blocks_and_kit_cells_add_up():
    area = block_area("outer", subcircuits(CELLS), {"sky130_fd_sc_hd__inv_1": 3.75})
    assert area == pytest.approx(2 * (TRANSISTOR + CAPACITOR) + RESISTOR + 3.75)


def test_doubled_width_grows_the_transistor_term():
    doubled = subcircuits(CELLS.replace("w=1 l=0.15", "w=2 l=0.15"))
    assert device_footprint(doubled["inner"][0]) == pytest.approx(2 * 3.0 * 1.15)


@pytest.mark.parametrize("text", [CELLS.replace("w=1 l=0.15", "l=0.15"), CELLS.replace("+ inner", "+ nokit_cell")])
def test_a_missing_size_or_block_fails(text):
    with pytest.raises((ValueError, KeyError)):
        block_area("outer", subcircuits(text), {"sky130_fd_sc_hd__inv_1": 3.75})


def test_liberty_areas_read_each_cell_and_refuse_none():
    text = 'cell ("sky130_fd_sc_hd__inv_1") {\n leakage_power () {\n value : 1;\n }\n area : 3.7536;\n}\n' \
           'cell ("sky130_fd_sc_hd__buf_1") {\n area : 3.7536;\n}\n'
    assert liberty_areas(text) == {"sky130_fd_sc_hd__inv_1": 3.7536, "sky130_fd_sc_hd__buf_1": 3.7536}
    with pytest.raises(ValueError):
        liberty_areas("library (x) { }")


def test_a_well_junction_adds_no_area():
    fields = "xwell floor vdda sky130_fd_pr__model__parasitic__diode_pw2dn area=40 perim=28".split()
    assert device_footprint(fields) == 0
