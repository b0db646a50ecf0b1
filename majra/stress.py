import os
import re
import sys
from pathlib import Path

import numpy as np

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$", re.I)
THIN_OXIDE = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$", re.I)
KIT_DEVICE = re.compile(r"sky130_fd_pr__\w+$", re.I)
TERMINALS = ("drain", "gate", "source", "bulk")
PAIRS = (("gate", "source"), ("gate", "drain"), ("drain", "source"), ("bulk", "source"), ("bulk", "drain"))
GROUND = {"0", "gnd"}


class StressFailed(RuntimeError):
    pass


def statements(text):
    """Lines of a netlist with comments dropped and continuation lines joined, lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip().lower()
        if line.startswith("+"):
            if not lines:
                raise StressFailed("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def read_netlist(deck):
    """The deck's top-level element lines and every subcircuit of the deck and of its relative includes.

    Includes by absolute or variable path are the kit's models and cells and are not read.
    """
    top, subcircuits = [], {}
    pending = [Path(deck)]
    while pending:
        path = pending.pop(0)
        if not path.is_file():
            raise StressFailed(f"cannot read {path}")
        text = path.read_text()
        if path == Path(deck):
            text = text.partition("\n")[2]
        body, control = None, False
        for line in statements(text):
            words = line.split()
            keyword = words[0]
            if keyword == ".control":
                control = True
            elif keyword == ".endc":
                control = False
            elif control:
                continue
            elif keyword == ".include" and len(words) > 1:
                name = words[1].strip("'\"")
                if not name.startswith(("/", "$", "~")):
                    pending.append(path.parent / name)
            elif keyword == ".subckt":
                name = words[1]
                if name in subcircuits:
                    raise StressFailed(f"subcircuit {name} is defined twice")
                body = []
                subcircuits[name] = ([word for word in words[2:] if "=" not in word], body)
            elif keyword == ".ends":
                body = None
            elif keyword[0] in "xm":
                (body if body is not None else top).append(words)
    return top, subcircuits


def devices(deck, cells):
    """(instance path, model, {terminal: node}) of every MOS device inside the deck's instances of the cells."""
    top, subcircuits = read_netlist(deck)
    found = []

    def expand(words, prefix, nodes_of):
        names = [word for word in words[1:] if "=" not in word]
        path = f"{prefix}{words[0]}"
        if words[0][0] == "m":
            nodes, model = names[:4], names[4] if len(names) > 4 else ""
        else:
            nodes, model = names[:-1], names[-1] if names else ""
        nodes = [nodes_of(node) for node in nodes]
        if model in subcircuits:
            ports, body = subcircuits[model]
            if len(ports) != len(nodes):
                raise StressFailed(f"{path} gives {model} {len(nodes)} nodes for {len(ports)} ports")
            outer = dict(zip(ports, nodes))
            for inner in body:
                expand(inner, f"{path}.", lambda node: node if node in GROUND else outer.get(node, f"{path}.{node}"))
        elif MOS.match(model):
            if len(nodes) != 4:
                raise StressFailed(f"{path} has {len(nodes)} terminals")
            found.append((path, model, dict(zip(TERMINALS, nodes))))
        elif not KIT_DEVICE.match(model):
            raise StressFailed(f"{path} is an instance of {model}, which is neither a kit device nor a known subcircuit")

    for cell in cells:
        instances = [words for words in top if words[0][0] == "x" and [w for w in words if "=" not in w][-1] == cell]
        if not instances:
            raise StressFailed(f"the deck has no instance of {cell}")
        for words in instances:
            expand(words, "", lambda node: node)
    return found


def read_raw(path):
    """Node voltages of an ngspice binary raw file of a transient, by lower-case node name, and the time."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise StressFailed(f"{path} is not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()

    fields, names, in_variables = {}, [], False
    for line in header:
        if in_variables and line.startswith(("\t", " ")):
            words = line.split()
            if len(words) >= 3:
                names.append((words[1].lower(), words[2].lower()))
            continue
        in_variables = False
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        else:
            fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise StressFailed(f"{path} has no variable or point count") from None
    if "complex" in fields.get("Flags", "") or len(names) != count or not names or names[0][0] != "time":
        raise StressFailed(f"{path} is not the real raw file of a transient")
    body = data[marker + len(b"Binary:\n"):]
    if points < 2 or len(body) != 8 * count * points:
        raise StressFailed(f"{path} holds {len(body)} bytes for {points} points of {count} variables")

    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)) or not np.all(np.diff(table[:, 0]) > 0):
        raise StressFailed(f"{path} holds values that are not finite or times out of order")
    voltages = {}
    for column, (name, kind) in enumerate(names[1:], 1):
        if kind == "voltage":
            match = re.fullmatch(r"v\((.+)\)", name)
            voltages[match[1] if match else name] = table[:, column]
    return table[:, 0], voltages


def stress(found, time, voltages):
    """Largest voltage over the judged pairs of the 1.8 V devices, and over their gate and bulk.

    Each result is (volts, device, pair, time); devices of thicker oxide are left out.
    """
    thin = [(path, nodes) for path, model, nodes in found if THIN_OXIDE.match(model)]
    if not thin:
        raise StressFailed("no 1.8 V device to judge")
    missing = sorted({node for _, nodes in thin for node in nodes.values()
                      if node not in GROUND and node not in voltages})
    if missing:
        raise StressFailed(f"the raw file lacks {len(missing)} nodes: {', '.join(missing[:6])}")
    zero = np.zeros_like(time)

    def largest(path, nodes, first, second):
        a, b = (zero if nodes[t] in GROUND else voltages[nodes[t]] for t in (first, second))
        difference = np.abs(a - b)
        index = int(np.argmax(difference))
        return float(difference[index]), path, f"{first}-{second}", float(time[index])

    judged = [largest(path, nodes, *pair) for path, nodes in thin for pair in PAIRS]
    gate_bulk = [largest(path, nodes, "gate", "bulk") for path, nodes in thin]
    return judged, max(gate_bulk)


def main():
    if len(sys.argv) < 4:
        raise StressFailed("usage: python3 -m majra.stress DECK RAW CELL...")
    deck, raw, cells = sys.argv[1], sys.argv[2], sys.argv[3:]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise StressFailed("SIGNOFF_DIR is not set")

    found = devices(deck, cells)
    time, voltages = read_raw(Path(folder) / raw)
    judged, gate_bulk = stress(found, time, voltages)
    worst = max(judged)
    thin = sum(1 for _, model, _ in found if THIN_OXIDE.match(model))

    print(f"device_stress_v = {worst[0]:.4f}")
    print(f"device_gate_bulk_v = {gate_bulk[0]:.4f}")
    print(f"stress: worst {worst[1]} {worst[2]} {worst[0]:.4f} V at {worst[3] * 1e9:.3f} ns, "
          f"gate-bulk {gate_bulk[1]} {gate_bulk[0]:.4f} V (not judged), "
          f"{thin} devices of 1.8 V, {len(found) - thin} of thicker oxide left out")
    seen = set()
    for volts, path, pair, moment in sorted(judged, reverse=True):
        if path not in seen and len(seen) < 6:
            seen.add(path)
            print(f"stress: {path} {pair} {volts:.4f} V at {moment * 1e9:.3f} ns")


if __name__ == "__main__":
    try:
        main()
    except (StressFailed, OSError) as error:
        print(f"stress failed: {error}", file=sys.stderr)
        sys.exit(1)
