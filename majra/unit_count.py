import os
import re
import sys
from pathlib import Path

from . import spice
from .weights import UNITS, WEIGHTS

CELL = "cdac_array"
MODEL = "sky130_fd_pr__cap_mim_m3_1"
UNIT_UM = 2.0
TOP = "TOP"
BOTTOMS = [f"BOT{k}" for k in range(1, len(WEIGHTS) + 1)]
FREQUENCY = 1e6
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$", re.I)
SCALE = {"": 1.0, "u": 1.0, "um": 1.0, "m": 1e-3}


def subcircuit(text, name=CELL):
    """Ports and element lines of one subcircuit, with continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())

    body = None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            body, ports = [], [word for word in words[2:] if "=" not in word]
        elif body is not None and words[0].lower() == ".ends":
            return ports, body
        elif body is not None:
            body.append(line)
    raise ValueError(f"no complete subcircuit {name} in the netlist")


def _number(word, scale):
    match = NUMBER.match(word)
    if not match or match[2].lower() not in scale:
        raise ValueError(f"cannot read {word!r} as a number")
    return float(match[1]) * scale[match[2].lower()]


def mim_devices(lines):
    """(top plate net, bottom plate net, instances, w, l) of every kit MIM among the lines."""
    found = []
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        names = [word for word in words[1:] if "=" not in word]
        if not names or names[-1].lower() != MODEL:
            continue
        if len(names) != 3:
            raise ValueError(f"the MIM {words[0]} has {len(names) - 1} terminals")
        values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        copies = _number(values.get("m", "1"), {"": 1.0})
        if copies != int(copies) or copies < 1:
            raise ValueError(f"the MIM {words[0]} has m={values['m']}")
        width, length = (_number(values[key], SCALE) for key in ("w", "l"))
        found.append((names[0], names[1], int(copies), width, length))
    return found


def count(text):
    """Units from TOP to each bottom-plate net, and every unit that is not where the design puts it.

    A unit is a 2 x 2 um MIM whose capm is on TOP and whose plate is on one of BOT1 to BOT12. A MIM of
    another size, one turned round, or one from TOP to any other net counts as stray; MIMs with no
    plate on TOP are the dummies and are not counted.
    """
    ports, lines = subcircuit(text)
    upper = [port.upper() for port in ports]
    missing = [name for name in [TOP] + BOTTOMS if name not in upper]
    if missing:
        raise ValueError(f"the subcircuit has no port {', '.join(missing)}")
    devices = mim_devices(lines)
    if not devices:
        raise ValueError(f"the subcircuit holds no {MODEL}")

    units = {name: 0 for name in BOTTOMS}
    stray = 0
    for top, bottom, copies, width, length in devices:
        top, bottom = top.upper(), bottom.upper()
        if TOP not in (top, bottom):
            continue
        unit = abs(width - UNIT_UM) < 1e-6 and abs(length - UNIT_UM) < 1e-6
        if top == TOP and bottom in units and unit:
            units[bottom] += copies
        else:
            stray += copies
    return [units[name] for name in BOTTOMS], stray


def units_off(units, stray, weights=WEIGHTS):
    if len(units) != len(weights):
        raise ValueError(f"{len(units)} counts for {len(weights)} weights")
    return sum(abs(found - weight) for found, weight in zip(units, weights)) + stray


def ratios(capacitances, weights=WEIGHTS):
    """Each weight's capacitance as a share of the whole, over its design share."""
    total, design = sum(capacitances), sum(weights)
    if len(capacitances) != len(weights) or not total > 0 or any(not value > 0 for value in capacitances):
        raise ValueError("the capacitances must be positive, one for each weight")
    return [value / total * design / weight for value, weight in zip(capacitances, weights)]


def deck(header, netlist):
    """AC deck: each bottom-plate net in turn driven by 1 V, TOP and the rest held at 0 V, and the
    current into TOP read as the capacitance between them."""
    nets = " ".join(f"bot{k}" for k in range(1, len(WEIGHTS) + 1))
    lines = [f"{CELL} capacitance of each weight", f'.include "{header}"', f'.include "{netlist}"', "",
             "vtop top 0 dc 0", "vvssa vssa 0 dc 0"]
    lines += [f"vbot{k} bot{k} 0 dc 0 ac 0" for k in range(1, len(WEIGHTS) + 1)]
    lines += [f"xarray top {nets} vssa {CELL}", "", ".control"]
    for k in range(1, len(WEIGHTS) + 1):
        lines += [f"alter @vbot{k}[acmag] = 1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                  f"let c_{k} = abs(imag(i(vtop))) / (2 * pi * {FREQUENCY:g})", f"print c_{k}",
                  f"alter @vbot{k}[acmag] = 0"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    units, stray = count(Path(netlist).read_text())
    for k, found in enumerate(units, 1):
        print(f"units_{k} = {found}")
    print(f"units_stray = {stray}")
    print(f"units_off = {units_off(units, stray)}")

    output, _ = spice.run(deck(header, netlist), folder, "capacitance")
    found = spice.values(output, [f"c_{k}" for k in range(1, len(WEIGHTS) + 1)])
    capacitances = [found[f"c_{k}"] for k in range(1, len(WEIGHTS) + 1)]
    for k, (value, ratio) in enumerate(zip(capacitances, ratios(capacitances)), 1):
        print(f"c_{k}_ff = {value * 1e15:.2f}")
        print(f"ratio_{k} = {ratio:.4f}")
    print(f"c_unit_ff = {sum(capacitances) / UNITS * 1e15:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationFailed, ValueError, OSError) as error:
        print(f"units failed: {error}", file=sys.stderr)
        sys.exit(1)
