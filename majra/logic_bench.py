"""The logic bench for signoff: the Icarus reset test, counting outputs unknown after reset."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

RTL = ["rtl/majra_ctrl.sv", "rtl/majra_sum.sv", "rtl/majra_logic.sv", "rtl/majra_aon.sv", "rtl/majra_digital.sv"]
KIT_MODELS = ["sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v", "sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v"]
# the kit's functional models, with the unit delay defined empty, compile without a warning
KIT_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY="]
RESET_TEST = "tests/logic/tb_reset.sv"


def compile_command(root, bench, image):
    """Icarus's command for one testbench with the RTL and the kit's models of the always-on cells."""
    if not os.environ.get("PDK_ROOT"):
        raise RuntimeError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    pdk = Path(os.environ["PDK_ROOT"])
    return ["iverilog", "-g2012", *KIT_DEFINES, "-I", str(root / "tests/logic"), "-s", Path(bench).stem, "-o", str(image),
            str(bench), *(str(root / name) for name in RTL), *(str(pdk / name) for name in KIT_MODELS)]


def run_reset_test(root):
    with tempfile.TemporaryDirectory() as folder:
        image = Path(folder) / "tb_reset.vvp"
        compiled = subprocess.run(compile_command(root, root / RESET_TEST, image), capture_output=True, text=True)
        if compiled.returncode or (compiled.stdout + compiled.stderr).strip():
            raise RuntimeError("the reset test did not compile cleanly: " + (compiled.stdout + compiled.stderr).strip()[:300])
        done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    return done.returncode, done.stdout


def unknown_outputs(output):
    """Unknown-output reports of the test, which must give exactly one verdict after them."""
    lines = [line.strip() for line in output.strip().split("\n")]
    verdicts = [index for index, line in enumerate(lines) if re.fullmatch(r"PASS|FAIL: \d+ failed checks", line)]
    if len(verdicts) != 1 or any(line.startswith("UNKNOWN output") for line in lines[verdicts[0]:]):
        raise RuntimeError("the reset test did not end with one verdict after its reports")
    return sum(line.startswith("UNKNOWN output") for line in lines)


def main():
    code, output = run_reset_test(Path.cwd())
    if code:
        raise RuntimeError(f"vvp exited with {code}")
    print(f"unknown_outputs = {unknown_outputs(output)}")


if __name__ == "__main__":
    try:
        main()
    except RuntimeError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
