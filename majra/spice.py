import os
import re
import resource
import subprocess
from pathlib import Path

KIT_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FATAL = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|"
                   r"undefined parameter|unable to open|can't find|unknown subckt", re.I | re.M)
VALUE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)", re.I | re.M)


class SimulationFailed(RuntimeError):
    pass


def kit_cells(names, pdk_root=None):
    """The kit's netlists of the named standard cells, taken from its library file."""
    path = Path(pdk_root or os.environ["PDK_ROOT"]) / KIT_LIBRARY
    text = path.read_text()
    found = []
    for name in names:
        match = re.search(rf"(?ms)^\.subckt {re.escape(name)} .*?^\.ends\b", text)
        if not match:
            raise SimulationFailed(f"{name} is not in {path}")
        found.append(match[0])
    return "\n\n".join(found) + "\n"


def run(deck, folder, name):
    """Run one deck in batch mode and return its output and the CPU seconds it took."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    line = FATAL.search(output)
    if done.returncode or line:
        raise SimulationFailed(f"{name}.sp failed in {folder}: {line[0].strip() if line else f'exit {done.returncode}'}")
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return output, seconds


def values(output, names):
    """The named numbers that ngspice printed, each exactly once."""
    found = {}
    for name, number in VALUE.findall(output):
        found.setdefault(name.lower(), []).append(float(number))
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SimulationFailed(f"ngspice printed no value for {', '.join(missing[:5])}")
    repeated = [name for name in names if len(found[name.lower()]) > 1]
    if repeated:
        raise SimulationFailed(f"ngspice printed {', '.join(repeated[:5])} more than once")
    return {name: found[name.lower()][0] for name in names}
