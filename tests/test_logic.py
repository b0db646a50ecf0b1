import pathlib
import re
import shutil
import subprocess

import pytest

from majra import sar
from majra.conversion_run import coefficient_hex
from majra.logic_bench import MODEL_CASE, RESET_TEST, compile_command, failed_checks, run_bench, run_command
from majra.weights import MID, WEIGHTS, design_coefficients

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH_DIR = ROOT / "tests" / "logic"
BENCHES = sorted(BENCH_DIR.glob("tb_*.sv"))
SMOKE_DECK = BENCH_DIR / "cosim_smoke.sp"
SMOKE_RECORD = ROOT / "build" / "cosim_smoke_record.txt"
PERIOD_NS = 125.0


def sar_decisions(level, weights=WEIGHTS):
    """Trial-and-reset decisions, MSB first, for a balance point in DAC units."""
    kept, decisions = 0, []
    for weight in weights:
        decisions.append(int(kept + weight <= level))
        kept += weight * decisions[-1]
    return decisions


def output_code(decisions, coefficients):
    return int(sar.code(sar.raw_code([decisions], coefficients))[0])


def figures(log):
    return {name: float(value)
            for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)", log, re.MULTILINE)}


def test_benches_found():
    assert len(BENCHES) >= 7
    assert BENCH_DIR / "tb_model.sv" in BENCHES


@pytest.mark.parametrize("bench", BENCHES, ids=lambda path: path.stem)
def test_bench(bench, tmp_path):
    image = tmp_path / f"{bench.stem}.vvp"
    compiled = subprocess.run(compile_command(ROOT, bench, image), capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    assert not (compiled.stdout + compiled.stderr).strip(), compiled.stdout + compiled.stderr

    run = subprocess.run(run_command(ROOT, image), capture_output=True, text=True, cwd=tmp_path, timeout=300)
    lines = (run.stdout + run.stderr).splitlines()
    assert run.returncode == 0, "\n".join(lines)
    failures = [line for line in lines
                if line.startswith(("FAIL", "UNKNOWN", "ERROR", "FATAL", "WARNING"))]
    assert not failures, "\n".join(failures)
    assert lines.count("PASS") == 1, "\n".join(lines)


def test_constants_follow_the_weights():
    mid = "".join(map(str, MID))
    for name in ("majra_ctrl.sv", "majra_sum.sv", "majra_aon.sv"):
        text = (ROOT / "rtl" / name).read_text()
        assert f"MID = 12'b{mid[:4]}_{mid[4:8]}_{mid[8:]}" in text, name

    design = coefficient_hex(design_coefficients(WEIGHTS))
    assert f"144'h{design}" in (BENCH_DIR / "harness.svh").read_text()
    assert f"+coef+{design}" in SMOKE_DECK.read_text()


def test_sar_reference():
    assert sar_decisions(648) == MID[:11] + [0]
    assert output_code(sar_decisions(648), design_coefficients(WEIGHTS)) == 512
    assert output_code([0] * 12, design_coefficients(WEIGHTS)) == 1023
    assert output_code([1] * 12, design_coefficients(WEIGHTS)) == 0


def test_cosim_smoke():
    subprocess.run(["make", "-s", "cosim"], cwd=ROOT, check=True)
    SMOKE_RECORD.unlink(missing_ok=True)
    run = subprocess.run(["ngspice", "-b", str(SMOKE_DECK.relative_to(ROOT))], cwd=ROOT,
                         capture_output=True, text=True, timeout=300)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert not re.search(r"error|fatal|failed", log, re.IGNORECASE), log

    level = float(re.search(r"^\.param level = (\S+)", SMOKE_DECK.read_text(), re.MULTILINE)[1])
    decisions = sar_decisions(level)
    code = output_code(decisions, design_coefficients(WEIGHTS))
    found = {name: value * 1e9 if name not in ("first_trial_units", "code_value", "cal_sample_peak")
             else value for name, value in figures(log).items()}

    # wake, tracking and sampling
    assert found["first_edge"] - found["reset_release"] == pytest.approx(PERIOD_NS - 1, abs=1)
    assert found["track_start"] - found["first_edge"] == pytest.approx(3 * PERIOD_NS, abs=1)
    assert found["sampled"] - found["track_start"] == pytest.approx(3 * PERIOD_NS, abs=0.2)
    assert found["cal_sample_peak"] < 0.1

    # trials and decisions
    assert found["first_trial"] - found["sampled"] == pytest.approx(PERIOD_NS / 2, abs=0.5)
    assert found["first_trial_units"] == pytest.approx(WEIGHTS[0], abs=0.5)
    assert found["first_latch"] - found["sampled"] == pytest.approx(PERIOD_NS, abs=0.5)
    assert found["last_latch"] - found["first_latch"] == pytest.approx(11 * PERIOD_NS, abs=0.5)

    # code
    assert found["valid_rise"] - found["track_start"] == pytest.approx(16 * PERIOD_NS, abs=0.5)
    assert found["valid_fall"] - found["valid_rise"] == pytest.approx(PERIOD_NS, abs=0.5)
    assert found["busy_fall"] == pytest.approx(found["valid_rise"], abs=0.5)
    assert found["code_value"] == pytest.approx(code, abs=0.01)

    records = SMOKE_RECORD.read_text().split("\n")
    assert records[-1] == "" and len(records) == 2, records
    time, recorded_code, recorded_decisions = records[0].split()
    assert float(time) == pytest.approx(found["valid_rise"], abs=1)
    assert int(recorded_code) == code
    assert recorded_decisions == "".join(map(str, decisions))


def test_reset_bench_counts_every_failed_check():
    assert failed_checks("PASS\n") == 0
    report = ("FAIL at 6.0 ns: reset without a clock: an output is unknown\n"
              "UNKNOWN output at 7.0 ns: dac x\n"
              "FAIL at 1006.0 ns: reset with the clock running: outputs not at their reset values\n"
              "FAIL at 1700.0 ns: first release: tracking began 750.0 ns after the first edge past release\n"
              "FAIL: 4 failed checks\n")
    assert failed_checks(report) == 4


def test_reset_bench_counts_a_late_wake(tmp_path):
    for folder in ("rtl", "model", "tests/logic", "tests/cases"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    control = tmp_path / "rtl" / "majra_ctrl.sv"
    text = control.read_text()
    wake = "localparam logic [3:0] WAKE_LAST = 4'd3;"
    assert text.count(wake) == 1
    control.write_text(text.replace(wake, "localparam logic [3:0] WAKE_LAST = 4'd4;"))
    output = run_bench(tmp_path, RESET_TEST)
    assert "UNKNOWN output" not in output
    assert failed_checks(output) >= 2


@pytest.mark.parametrize("output", ["", "UNKNOWN output at 1.0 ns\n", "PASS\nUNKNOWN output at 3.0 ns\n"])
def test_reset_bench_refuses_a_cut_report(output):
    with pytest.raises(RuntimeError):
        failed_checks(output)


def test_model_bench_counts_failed_checks():
    assert failed_checks("PASS\n$finish called at 5 (1ps)\n") == 0
    report = ("FAIL at 10.0 ns: code 319, expected 320\nUNKNOWN output at 20.0 ns: dac x\n"
              "FAIL at 30.0 ns: decisions 0, expected 1\nFAIL: 3 failed checks\n")
    assert failed_checks(report) == 3


@pytest.mark.parametrize("output", [
    "",
    "FAIL at 1.0 ns: code 1, expected 2\n",
    "PASS\nPASS\n",
    "FAIL at 1.0 ns: code 1, expected 2\nFAIL: 2 failed checks\n",
    "FAIL: 1 failed checks\n",
    "PASS\nFAIL at 3.0 ns: code 1, expected 2\n",
    "FAIL at 80000.0 ns: timeout\nFAIL: 1 failed checks\n",
    "FATAL: majra_model: cannot open x\nPASS\n",
])
def test_model_bench_refuses_a_cut_or_timed_out_report(output):
    with pytest.raises(RuntimeError):
        failed_checks(output)


def test_reset_test_refuses_a_timeout():
    with pytest.raises(RuntimeError):
        failed_checks("FAIL at 20000.0 ns: timeout\nFAIL: 1 failed checks\n")


def test_model_case_is_the_five_percent_pattern():
    values = dict(line.split() for line in (ROOT / MODEL_CASE).read_text().splitlines())
    unit = 8e-15
    scales = [1 - 0.9 * 0.05, 1 + 0.8 * 0.05, 1 - 0.6 * 0.05, 1 + 0.7 * 0.05] + [1] * 8
    weights = [unit * weight * scale for weight, scale in zip(WEIGHTS, scales)]
    assert [float(values[f"weight_{k + 1}"]) for k in range(12)] == pytest.approx(weights, rel=1e-6)
    assert float(values["c_total"]) == pytest.approx(sum(weights) + 150e-15, rel=1e-6)
    assert float(values["noise"]) == 0 and float(values["temperature"]) == 0
    assert float(values["offset"]) == pytest.approx(0.4e-3)


def test_compile_command_needs_the_kit(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError):
        compile_command(ROOT, BENCH_DIR / "tb_reset.sv", tmp_path / "tb_reset.vvp")


def test_compile_command_names_the_kit_models(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    command = compile_command(ROOT, BENCH_DIR / "tb_reset.sv", tmp_path / "tb_reset.vvp")
    assert command[command.index("-s") + 1] == "tb_reset"
    assert "-DFUNCTIONAL" in command and "-DUNIT_DELAY=" in command
    assert command[-2:] == ["/kit/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v",
                            "/kit/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v"]
    assert str(ROOT / "rtl" / "majra_aon.sv") in command and str(ROOT / "rtl" / "majra_digital.sv") in command
    assert str(ROOT / "model" / "majra_model.sv") in command


def test_run_command_names_the_model_case(tmp_path):
    command = run_command(ROOT, tmp_path / "tb_model.vvp")
    assert command[:2] == ["vvp", "-n"] and command[-1] == f"+model={ROOT / MODEL_CASE}"
