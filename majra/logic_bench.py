import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

RTL = ["rtl/majra_ctrl.sv", "rtl/majra_sum.sv", "rtl/majra_logic.sv", "rtl/majra_aon.sv", "rtl/majra_digital.sv"]
MODEL = "model/majra_model.sv"
KIT_MODELS = ["sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v", "sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v"]
# the kit's functional models, with the unit delay defined empty, compile without a warning
KIT_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY="]
RESET_TEST = "tests/logic/tb_reset.sv"
MODEL_BENCH = "tests/logic/tb_model.sv"
MODEL_CASE = "tests/cases/logic_model.txt"
VERDICT = re.compile(r"PASS|FAIL: (\d+) failed checks")


def compile_command(root, bench, image):
    """Icarus's command for one testbench with the RTL, the model and the kit's models of the always-on cells."""
    if not os.environ.get("PDK_ROOT"):
        raise RuntimeError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    pdk = Path(os.environ["PDK_ROOT"])
    return ["iverilog", "-g2012", *KIT_DEFINES, "-I", str(root / "tests/logic"), "-s", Path(bench).stem, "-o", str(image),
            str(bench), str(root / MODEL), *(str(root / name) for name in RTL), *(str(pdk / name) for name in KIT_MODELS)]


def run_command(root, image):
    """vvp's command; the model and the bench around it read their values from the project's case."""
    return ["vvp", "-n", str(image), f"+model={root / MODEL_CASE}"]


def run_bench(root, bench):
    with tempfile.TemporaryDirectory() as folder:
        image = Path(folder) / f"{Path(bench).stem}.vvp"
        compiled = subprocess.run(compile_command(root, root / bench, image), capture_output=True, text=True)
        messages = (compiled.stdout + compiled.stderr).strip()
        if compiled.returncode or messages:
            raise RuntimeError(f"{bench} did not compile cleanly: {messages[:300]}")
        done = subprocess.run(run_command(root, image), capture_output=True, text=True, cwd=folder)
    if done.returncode:
        raise RuntimeError(f"vvp exited with {done.returncode} on {bench}: {(done.stdout + done.stderr).strip()[-300:]}")
    return done.stdout + done.stderr


def verdict_lines(output):
    lines = [line.strip() for line in output.strip().split("\n")]
    verdicts = [index for index, line in enumerate(lines) if VERDICT.fullmatch(line)]
    if len(verdicts) != 1:
        raise RuntimeError(f"the bench gave {len(verdicts)} verdicts, not one")
    if any(line.startswith(("FATAL", "ERROR")) for line in lines):
        raise RuntimeError("the bench stopped on an error")
    if any(line.startswith("FAIL at") and line.endswith(": timeout") for line in lines):
        raise RuntimeError("the bench timed out before its verdict")
    return lines, verdicts[0]


def failed_checks(output):
    """Failed checks of a self-checking bench, which must agree with its reports and must not time out."""
    lines, verdict = verdict_lines(output)
    reports = [line for line in lines[:verdict] if line.startswith(("FAIL at", "UNKNOWN output"))]
    if any(line.startswith(("FAIL at", "UNKNOWN output")) for line in lines[verdict:]):
        raise RuntimeError("a failed check was reported after the verdict")
    found = VERDICT.fullmatch(lines[verdict])[1]
    count = int(found) if found else 0
    if count != len(reports):
        raise RuntimeError(f"the verdict counts {count} failed checks and the bench reported {len(reports)}")
    return count


def main():
    root = Path.cwd()
    # the reset row counts every failed check of the reset test: unknown outputs, reset values and wake timing
    reset_failures = failed_checks(run_bench(root, RESET_TEST))
    failures = failed_checks(run_bench(root, MODEL_BENCH))
    print(f"unknown_outputs = {reset_failures}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    try:
        main()
    except RuntimeError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
