import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from . import spice

RTL = ["rtl/majra_ctrl.sv", "rtl/majra_sum.sv", "rtl/majra_logic.sv"]
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
DEVICES = ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]
# the special nfet's models cover only its own small sizes, so it takes the plain nfet's figures
ALIASES = {"sky130_fd_pr__special_nfet_01v8": "sky130_fd_pr__nfet_01v8"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
# the hd cells' netlists carry no junction geometry, so each diffusion is taken 0.29 um long
DIFFUSION_LENGTH = 0.29
VDD = 1.8
FREQUENCY = 1e6


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def transistors(subcircuit):
    """(model, width, length) of each transistor of one kit cell, in microns as the kit writes them."""
    found = []
    for line in subcircuit.splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        model = ALIASES.get(fields[5], fields[5]) if len(fields) > 5 else ""
        if model not in DEVICES:
            raise ValueError(f"unknown device in {line.strip()!r}")
        sizes = dict(field.lower().split("=", 1) for field in fields[6:] if "=" in field)
        if "w" not in sizes or "l" not in sizes:
            raise ValueError(f"no width or length in {line.strip()!r}")
        found.append((model, number(sizes["w"]), number(sizes["l"])))
    if not found:
        raise ValueError("a cell with no transistors")
    return found


def cell_counts(stat):
    """Cell counts from the cell list that Yosys's stat prints."""
    counts = {name: int(count) for count, name in re.findall(r"^\s+(\d+)\s+(?:\S+\s+)?(sky130_fd_sc_hd__\w+)\s*$", stat, re.M)}
    if not counts:
        raise ValueError("Yosys printed no kit cells")
    return counts


def capacitance(counts, cells, units):
    """Total gate and diffusion capacitance in farads, every gate and diffusion counted as charged
    from the rail, which overstates what a rising rail has to charge.

    cells maps each cell to its transistors; units maps each device to its gate capacitance per
    square micron and per micron of width, and its diffusion capacitance per micron of width.
    """
    gate = diffusion = 0.0
    for name, count in counts.items():
        if count < 0:
            raise ValueError(f"negative count for {name}")
        if name not in cells:
            raise ValueError(f"no netlist for {name}")
        for model, width, length in cells[name]:
            per_area, per_width, per_diffusion = units[model]
            gate += count * width * (length * per_area + per_width)
            diffusion += count * 2 * width * per_diffusion
    return gate, diffusion


def synthesise(root):
    liberty = Path(os.environ["PDK_ROOT"]) / LIBERTY
    with tempfile.TemporaryDirectory() as folder:
        report = Path(folder) / "stat.txt"
        script = (f"read_slang {' '.join(str(root / name) for name in RTL)}; synth -top majra_logic; "
                  f"dfflibmap -liberty {liberty}; abc -liberty {liberty}; opt_clean; tee -q -o {report} stat")
        done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, env=os.environ | {"TMPDIR": "/tmp"})
        if done.returncode:
            raise RuntimeError(f"yosys failed: {(done.stdout + done.stderr).strip()[-300:]}")
        return cell_counts(report.read_text())


def unit_deck(corner):
    lines = ["unit capacitances of the kit's devices", f'.lib "{Path(os.environ["PDK_ROOT"]) / MODELS}" {corner}']
    for index, model in enumerate(DEVICES):
        sign = -1 if "pfet" in model else 1
        diffusion = f"ad={DIFFUSION_LENGTH} as={DIFFUSION_LENGTH} pd={2 + 2 * DIFFUSION_LENGTH} ps={2 + 2 * DIFFUSION_LENGTH}"
        # gate in inversion at two lengths, and a diffusion reverse biased by half the supply
        lines += [f"vshort{index} short{index} 0 dc {sign * VDD} ac 1", f"xshort{index} 0 short{index} 0 0 {model} w=1 l=0.15",
                  f"vlong{index} long{index} 0 dc {sign * VDD} ac 1", f"xlong{index} 0 long{index} 0 0 {model} w=1 l=1",
                  f"vdrain{index} drain{index} 0 dc {sign * VDD / 2} ac 1",
                  f"xdrain{index} drain{index} 0 0 0 {model} w=1 l=0.15 {diffusion}"]
    lines += [".control", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for index in range(len(DEVICES)):
        for name in ("short", "long", "drain"):
            lines += [f"let c_{name}{index} = abs(imag(v{name}{index}#branch)) / (2 * pi * {FREQUENCY:g})",
                      f"print c_{name}{index}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def unit_capacitances(corner):
    with tempfile.TemporaryDirectory() as folder:
        output, _ = spice.run(unit_deck(corner), folder, "units")
    found = spice.values(output, [f"c_{name}{index}" for index in range(len(DEVICES)) for name in ("short", "long", "drain")])
    units = {}
    for index, model in enumerate(DEVICES):
        short, long = found[f"c_short{index}"] * 1e15, found[f"c_long{index}"] * 1e15
        per_area = (long - short) / (1 - 0.15)
        units[model] = (per_area * 1e-15, (short - 0.15 * per_area) * 1e-15, found[f"c_drain{index}"])
    return units


def main():
    corners = sys.argv[1:] or ["tt"]
    counts = synthesise(Path.cwd())
    library = spice.kit_cells(sorted(counts))
    cells = {text.split()[1]: transistors(text) for text in re.findall(r"(?ms)^\.subckt .*?^\.ends\b", library)}
    print(f"cells = {sum(counts.values())}")
    print(f"transistors = {sum(count * len(cells[name]) for name, count in counts.items())}")
    for corner in corners:
        gate, diffusion = capacitance(counts, cells, unit_capacitances(corner))
        print(f"gate_pf_{corner} = {gate * 1e12:.3f}")
        print(f"diffusion_pf_{corner} = {diffusion * 1e12:.3f}")
        print(f"load_pf_{corner} = {(gate + diffusion) * 1e12:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"logic load failed: {error}", file=sys.stderr)
        sys.exit(1)
