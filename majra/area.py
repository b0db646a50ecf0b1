import os
import re
import sys
from pathlib import Path

from .logic_load import number

LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
CORE = "cells/majra_core.spice"
MACRO = ["majra_core", "output_isolation"]
DRAWN = {"cdac_array"}
# each transistor and resistor grown by its contacts and spacing on every side, then doubled for
# wells, guard rings and wiring, a first estimate until the blocks are drawn
GROWTH = 0.5
LAYOUT_FACTOR = 2.0
# a MIM capacitor takes its plate and spacing alone, and one on metal 4 is stacked over one on
# metal 3, so it adds no area
MIM_SPACING = 1.2
STACKED = "sky130_fd_pr__cap_mim_m3_2"
# a parasitic junction is the well of a device drawn beside it
PARASITIC = "sky130_fd_pr__model__parasitic__"


def subcircuits(text):
    """Each subcircuit's name and its instance lines, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = {}
    for match in re.finditer(r"(?ms)^\.subckt\s+(\S+).*?^\.ends\b", joined):
        found[match[1]] = [line.split("$")[0].split() for line in match[0].splitlines()[1:]
                           if line.strip().lower().startswith("x")]
    return found


def device_footprint(fields):
    """Drawn area in um2 of one kit device instance, grown by its spacing, or None for a subcircuit call."""
    sizes = dict(field.lower().split("=", 1) for field in fields if "=" in field)
    model = next((field for field in fields if field.startswith("sky130_fd_pr__")), None)
    if model is None:
        return None
    if model == STACKED or model.startswith(PARASITIC):
        return 0.0
    # the fixed-width poly resistors carry their width in the model's name
    fixed = re.search(r"_(\d+)p(\d+)$", model)
    if fixed and "w" not in sizes:
        sizes["w"] = f"{fixed[1]}.{fixed[2]}"
    if "w" not in sizes or "l" not in sizes:
        raise ValueError(f"no width or length on {' '.join(fields)}")
    width, length = number(sizes["w"]), number(sizes["l"])
    copies = number(sizes.get("m", "1")) * number(sizes.get("nf", "1"))
    if "cap_mim" in model:
        return copies * (width + 2 * MIM_SPACING) * (length + 2 * MIM_SPACING)
    return LAYOUT_FACTOR * copies * (width + 2 * GROWTH) * (length + 2 * GROWTH)


def block_area(name, circuits, kit):
    """Estimated area of one instance of a subcircuit in um2, kit standard cells at their Liberty area."""
    if name in kit:
        return kit[name]
    if name not in circuits:
        raise ValueError(f"no subcircuit or kit cell named {name}")
    total = 0.0
    for fields in circuits[name]:
        footprint = device_footprint(fields)
        if footprint is not None:
            total += footprint
        else:
            callee = next(field for field in reversed(fields) if "=" not in field)
            total += block_area(callee, circuits, kit)
    return total


def liberty_areas(text):
    found = {}
    for part in re.split(r'\bcell \(', text)[1:]:
        name = re.match(r'"?(sky130_fd_sc_hd__\w+)"?\)', part)
        area = re.search(r"^\s*area\s*:\s*([\d.]+)", part, re.M)
        if name and area:
            found[name[1]] = float(area[1])
    if not found:
        raise ValueError("no cell areas in the Liberty file")
    return found


def macro_blocks(root):
    """Instances of each block in the macro: name to (count, area of one in um2)."""
    circuits = {}
    for path in sorted((root / "cells").glob("*.spice")):
        circuits |= subcircuits(path.read_text())
    kit = liberty_areas((Path(os.environ["PDK_ROOT"]) / LIBERTY).read_text())
    counts = {}
    for top in MACRO:
        for fields in circuits[top]:
            callee = next(field for field in reversed(fields) if "=" not in field)
            counts[callee] = counts.get(callee, 0) + 1
    return {name: (count, None if name in DRAWN else block_area(name, circuits, kit)) for name, count in counts.items()}


def main():
    blocks = macro_blocks(Path.cwd())
    kit_total = sum(count * area for name, (count, area) in blocks.items() if name.startswith("sky130_fd_sc_hd__"))
    for name, (count, area) in sorted(blocks.items()):
        if not name.startswith("sky130_fd_sc_hd__") and area is not None:
            print(f"{name}_um2 = {count * area:.0f}")
    print(f"kit_cells_um2 = {kit_total:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"area failed: {error}", file=sys.stderr)
        sys.exit(1)
