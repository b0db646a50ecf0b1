import pytest

from majra.crossings import Unreadable, main, pending_rows, read_run, table

BIAS_COLD = """bias ss_n40c_1v89: loop_gain_db=-5.1406, startup_ns=76.861, rail_excursion_mv=62.424
row startup, met on the schematic: 76.8608 ns (at most 600) at ss_n40c_1v89
row stability, met on the schematic: -5.14063 dB (at most -2) at ss_n40c_1v89
Not a sign-off. Schematic of bias, preamp; runs in build/signoff/crossings.sim.bias/spec
"""

BIAS_HOT = """bias ff_105c_1v71: loop_gain_db=-1.5, startup_ns=950.2
row startup, missed on the schematic: 950.2 ns (at most 600) at ff_105c_1v71
row stability, met on the schematic: -2.5 dB (at most -2) at ff_105c_1v71
Not a sign-off. Schematic of bias, preamp; runs in build/signoff/crossings.sim.bias/spec
"""

COMPARATOR = """comparator ss_n40c_1v89: wrong_decisions=0
row comparator_decisions, met on the schematic: 0 (at most 0) at ss_n40c_1v89
"""

CRASHED = """noise ss_105c_1v71: ngspice: Error: unknown subckt, see run.log
row noise, not measured: 1 of 1 runs gave no value: at ss_105c_1v71, ngspice: Error: unknown subckt
"""


def test_rows_keep_value_sign_limit_and_verdict():
    startup, stability = read_run(BIAS_COLD)
    assert (startup.name, startup.corner, startup.met) == ("startup", "ss_n40c_1v89", True)
    assert float(startup.value) == pytest.approx(76.8608)
    assert startup.limit == "at most 600 ns"
    assert float(stability.value) == pytest.approx(-5.14063)
    assert stability.limit == "at most -2 dB"


def test_missed_row_is_flagged_in_its_own_column():
    text = table(read_run(BIAS_COLD) + read_run(BIAS_HOT))
    lines = text.splitlines()
    header = lines.index("     - ff_105c_1v71")
    assert lines.index("     - ss_n40c_1v89") < header
    startup = lines.index("   * - startup (bias)")
    assert lines[startup + 1:startup + 4] == ["     - at most 600 ns", "     - 76.9", "     - 950 (missed)"]


def test_columns_follow_the_order_of_the_logs():
    first = table(read_run(BIAS_HOT) + read_run(BIAS_COLD)).splitlines()
    startup = first.index("   * - startup (bias)")
    assert first[startup + 2:startup + 4] == ["     - 950 (missed)", "     - 76.9"]


def test_row_without_unit_and_missing_run():
    text = table(read_run(BIAS_HOT) + read_run(COMPARATOR)).splitlines()
    decisions = text.index("   * - comparator_decisions (comparator)")
    assert text[decisions + 1:decisions + 4] == ["     - at most 0", "     - not run", "     - 0"]


def test_crashed_run_is_not_met(tmp_path, capsys):
    log = tmp_path / "noise.log"
    log.write_text(CRASHED)
    assert main([str(log)]) == 1
    assert "not measured" in capsys.readouterr().err


def test_all_met_passes_and_one_miss_fails(tmp_path):
    cold, hot = tmp_path / "cold.log", tmp_path / "hot.log"
    cold.write_text(BIAS_COLD)
    hot.write_text(BIAS_HOT)
    assert main([str(cold)]) == 0
    assert main([str(cold), str(hot)]) == 1


@pytest.mark.parametrize("text", ["", "SIGNOFF ERROR: there is no corner nokit\n",
                                  "bias tt: startup_ns=80\nNot a sign-off.\n",
                                  "bias tt: startup_ns=80\nrow startup, met on the schematic: 80 ns at tt\n",
                                  "bias tt: startup_ns=80\nrow startup, met on the schematic: 80 ns (at most 600) at slow\n",
                                  "bias tt: startup_ns=80\nrow startup, met on the schematic: 80 ns (at most 600) at tt\nstartup ok\n",
                                  "bias tt: startup_ns=80\nWARNING: ngspice\nrow startup, met on the schematic: 80 ns (at most 600) at tt\n"])
def test_garbled_logs_are_refused(text):
    with pytest.raises(Unreadable):
        read_run(text)


def test_missing_log_fails(tmp_path):
    assert main([str(tmp_path / "absent.log")]) == 1


CONVERT = """convert ss_105c_1v71: inl_weights_lsb=0.5
row linearity, not measured: 1 of 1 runs gave no value: at ss_105c_1v71, no line 'inl_lsb = number' was printed
row function, met on the schematic: 0.5 LSB (at most 1.5) at ss_105c_1v71
"""


def test_a_row_not_built_yet_is_shown_pending_and_does_not_fail(tmp_path, capsys):
    path = tmp_path / "convert.log"
    path.write_text(CONVERT)
    assert main([path], pending={"linearity"}) == 0
    assert "pending" in capsys.readouterr().out
    assert main([path]) == 1


def test_pending_rows_are_read_from_the_converter_keys_only():
    text = "majra:spec:linearity   the model is not built\ncdac_array:spec:units  x\nmodel  not built\n"
    assert pending_rows(text) == {"linearity"}


SPLIT = """wake ff_105c_vdda1v89_vddd1v71: pd_current_ua=0.9
wake ff_105c_vdda1v89_vddd1v71 vddd=1.71: pd_current_ua=0.9
row wake, met on the schematic: 0.1 LSB (at most 1) at ff_105c_vdda1v89_vddd1v71
row powerdown_split, met on the schematic: 0.9 uA (at most 2) at ff_105c_vdda1v89_vddd1v71 vddd=1.71
Not a sign-off. Schematic of bias; runs in build/crossings/x
"""


def test_a_row_at_changed_conditions_is_read():
    wake, split = read_run(SPLIT)
    assert (split.name, split.corner, split.met, split.limit) == ("powerdown_split", "ff_105c_vdda1v89_vddd1v71", True, "at most 2 uA")


def test_a_row_missing_from_one_corner_fails(tmp_path, capsys):
    cold, hot = tmp_path / "cold.log", tmp_path / "hot.log"
    cold.write_text(BIAS_COLD)
    hot.write_text("\n".join(line for line in BIAS_HOT.splitlines() if not line.startswith("row stability")) + "\n")
    assert main([str(cold), str(hot)]) == 1
    assert "stability (bias) at ff_105c_1v71: missing from its log" in capsys.readouterr().err
    hot.write_text(BIAS_HOT.replace("950.2 ns (at most 600)", "95.2 ns (at most 600)").replace("missed", "met"))
    assert main([str(cold), str(hot)]) == 0


def test_a_missed_row_open_in_pending_keeps_its_figure_and_does_not_fail(tmp_path, capsys):
    path = tmp_path / "hot.log"
    path.write_text(BIAS_HOT)
    assert main([path], pending={"startup"}) == 0
    assert "950 (missed), pending" in capsys.readouterr().out
    assert main([path]) == 1
