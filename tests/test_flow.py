import pathlib

import pytest

from majra import flow, logic_rail

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "flow"
ROUTE_LOG = (CASES / "route.log").read_text()
ROUTE_DRC = (CASES / "route_drc.rpt").read_text()
REPORT = (CASES / "report.log").read_text()
DECAP = """.subckt sky130_fd_sc_hd__decap_3 VGND VNB VPB VPWR
X0 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=870000u l=590000u
.ends"""


def test_route_violations_known_answer():
    assert flow.route_violations(ROUTE_LOG, ROUTE_DRC) == 2


def test_route_violations_refuse_a_report_that_disagrees_with_the_log():
    with pytest.raises(ValueError):
        flow.route_violations(ROUTE_LOG, ROUTE_DRC.split("violation type: Metal")[0])


@pytest.mark.parametrize("log", ["", "[INFO DRT-0198] Complete detail routing.\n"])
def test_route_violations_refuse_a_log_without_a_count(log):
    with pytest.raises(ValueError):
        flow.route_violations(log, "")


def test_antenna_violations_known_answer():
    assert flow.antenna_violations(REPORT) == 3


@pytest.mark.parametrize("text", ["", "[INFO ANT-0002] Found 0 net violations.\n",
                                  REPORT + "[INFO ANT-0002] Found 0 net violations.\n",
                                  "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 2 pin violations.\n"])
def test_antenna_violations_refuse_a_missing_or_garbled_check(text):
    with pytest.raises(ValueError):
        flow.antenna_violations(text)


def test_slacks_known_answer():
    assert flow.slacks(REPORT) == (pytest.approx(9.4089), pytest.approx(-0.052))


@pytest.mark.parametrize("text", ["", "setup_slack_ns = 9.4\n", "setup_slack_ns = 9.4\nhold_slack_ns = abc\n",
                                  "setup_slack_ns = 9.4\nhold_slack_ns = 1e+30\n",
                                  "setup_slack_ns = 9.4\nhold_slack_ns = 0.1\nhold_slack_ns = 0.2\n"])
def test_slacks_refuse_a_missing_or_garbled_report(text):
    with pytest.raises(ValueError):
        flow.slacks(text)


@pytest.mark.parametrize("results", [{"cold": (3.0, 0.4), "hot": (2.0, 0.7)}, {"hot": (2.0, 0.7), "cold": (3.0, 0.4)}])
def test_worst_slack_takes_the_least_in_either_order(results):
    assert flow.worst_slack(results) == pytest.approx(0.4)


@pytest.mark.parametrize("results", [{"cold": (-1.0, 0.4), "hot": (2.0, 0.7)}, {"hot": (2.0, 0.7), "cold": (-1.0, 0.4)}])
def test_worst_slack_keeps_the_sign(results):
    assert flow.worst_slack(results) == pytest.approx(-1.0)


def test_worst_slack_refuses_no_results():
    with pytest.raises(ValueError):
        flow.worst_slack({})


def test_latch_en_alone_may_be_unconstrained():
    assert flow.sta_warnings(REPORT) == []
    other = REPORT.replace("  latch_en", "  dac[3]")
    assert flow.sta_warnings(other) == ["Warning: There is 1 unconstrained endpoint."]
    assert flow.sta_warnings("[WARNING STA-0366] port 'coeff[0]' not found.\n")
    assert not flow.sta_warnings("[WARNING DRT-0349] LEF58_ENCLOSURE with no CUTCLASS is not supported.\n")


def test_layout_figures():
    assert flow.core_area(REPORT) == pytest.approx(16000.3)
    assert logic_rail.placed_cells(REPORT) == {"sky130_fd_sc_hd__dfrtp_1": 45, "sky130_fd_sc_hd__decap_12": 24,
                                         "sky130_fd_sc_hd__tapvpwrvgnd_1": 216}
    with pytest.raises(ValueError):
        logic_rail.placed_cells("placed dfrtp_1 45\n")
    with pytest.raises(ValueError):
        flow.core_area("core_area_um2 = \n")


def test_seed_from_the_config():
    assert flow.seed((flow.ROOT / flow.CONFIG).read_text()) > 0
    with pytest.raises(ValueError):
        flow.seed("export OR_SEED ?= 1\n")


def test_rail_split():
    logic, physical = logic_rail.split(logic_rail.placed_cells(REPORT) | {"sky130_fd_sc_hd__diode_2": 3})
    assert logic == {"sky130_fd_sc_hd__dfrtp_1": 45}
    assert physical == {"sky130_fd_sc_hd__decap_12": 24, "sky130_fd_sc_hd__tapvpwrvgnd_1": 216}
    with pytest.raises(ValueError):
        logic_rail.split({"sky130_fd_sc_hd__decap_12": 24})


def test_rail_instance_maps_pins_by_name():
    assert logic_rail.instance("sky130_fd_sc_hd__decap_3", 7, DECAP) == "xdecap_3 0 0 vddl vddl sky130_fd_sc_hd__decap_3 m=7"
    tap = ".subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR\n.ends"
    assert logic_rail.instance("sky130_fd_sc_hd__tapvpwrvgnd_1", 2, tap) == "xtapvpwrvgnd_1 0 vddl sky130_fd_sc_hd__tapvpwrvgnd_1 m=2"
    with pytest.raises(ValueError):
        logic_rail.instance("sky130_fd_sc_hd__decap_3", 1, DECAP.replace("VPWR\n", "VPWR A\n", 1))
    with pytest.raises(ValueError):
        logic_rail.instance("sky130_fd_sc_hd__decap_4", 1, DECAP)


def test_rail_deck_takes_the_largest_load(monkeypatch):
    loads = {"tt": (10e-12, 12e-12), "ss": (11e-12, 12.5e-12), "ff": (9e-12, 11e-12)}
    monkeypatch.setattr(logic_rail, "loads", lambda logic: (loads, 100))
    monkeypatch.setattr(logic_rail.spice, "kit_cells", lambda names: DECAP.replace("decap_3", names[0].removeprefix("sky130_fd_sc_hd__")))
    text = logic_rail.deck({"sky130_fd_sc_hd__dfrtp_1": 45, "sky130_fd_sc_hd__decap_3": 5}, "a test")
    assert text.startswith("* generated by majra/logic_rail.py from a test")
    assert "\ncload vddl 0 23.50p\n" in text
    assert "\nxdecap_3 0 0 vddl vddl sky130_fd_sc_hd__decap_3 m=5\n" in text
