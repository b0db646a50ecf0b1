import os
import re
import resource
import subprocess
from pathlib import Path

KIT_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FATAL = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|"
                   r"undefined parameter|unable to open|can't find|unknown subckt", re.I | re.M)
VALUE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)", re.I | re.M)


POLL_SECONDS = 5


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


def run(deck, folder, name, watch=None):
    """Run one deck in batch mode and return its output and the CPU seconds it took.

    watch, when given, is called every POLL_SECONDS while ngspice runs, and once after it, with
    the CPU seconds that ngspice has used so far.
    """
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=subprocess.PIPE,
                               stderr=subprocess.PIPE, text=True)
    while True:
        try:
            stdout, stderr = process.communicate(timeout=POLL_SECONDS)
            break
        except subprocess.TimeoutExpired:
            if watch:
                watch(process_seconds(process.pid))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = stdout + stderr
    (folder / f"{name}.log").write_text(output)
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    if watch:
        watch(seconds)
    line = FATAL.search(output)
    if process.returncode or line:
        raise SimulationFailed(f"{name}.sp failed in {folder}: {line[0].strip() if line else f'exit {process.returncode}'}")
    return output, seconds


def process_seconds(pid):
    """CPU seconds that a running process has used, or nan where /proc cannot tell."""
    try:
        fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
    except (OSError, IndexError, ValueError):
        return float("nan")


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
