"""The kit's standard cells as ngspice subcircuits, read from the kit at run time.

A bench loads an analog block's outputs with the cell that the logic's flow puts on its input
ports. The kit's extracted cell netlists carry the cell's wiring as resistors and capacitors, so
the input capacitance is the one that the flow's Liberty gives (0.53 fF on BUFx2's pin A at tt).
Nothing here is copied into the repository: each bench writes the subcircuit into its own run
folder.
"""

import os
import re
import tempfile
from pathlib import Path

# regular-threshold cells, the ones that the ASAP7 platform of the flow places
KIT_NETLIST = "asap7/netlist/asap7sc7p5t_28_R.sp"


class CellError(ValueError):
    """A cell that the kit's netlist lacks, or a netlist that cannot be read."""


def kit_netlist(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise CellError("PDK_ROOT is not set")
    path = Path(root) / KIT_NETLIST
    if not path.is_file():
        raise CellError(f"{path} does not exist")
    return path


def _subcircuits(text):
    """{name: lines from .subckt to .ends}, names as written."""
    cells, current, lines = {}, None, []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise CellError(f".subckt {words[1]} inside {current}")
            current, lines = words[1], [line]
        elif keyword == ".ends":
            if current is None:
                raise CellError(".ends without .subckt")
            lines.append(line)
            cells[current] = lines
            current = None
        elif current is not None:
            lines.append(line)
    if current is not None:
        raise CellError(f".subckt {current} has no .ends")
    return cells


def _clean(lines):
    """ngspice lines: comments and layout annotations dropped, continuations joined, M devices
    renamed N with their width dropped (ASAP7's BSIM-CMG takes fins), and '%' out of names."""
    joined = []
    for line in lines:
        line = re.split(r"\s\$", line, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            rest = line[1:].strip()
            if rest and joined:
                joined[-1] += " " + rest
            continue
        joined.append(line.strip())
    out = []
    for line in joined:
        line = line.replace("%", "_")
        if line[0] in "Mm":
            line = "N" + line[1:]
            line = re.sub(r"\s[Ww]=\S+", "", line)
        out.append(line)
    return out


def _flat(cells, name, prefix, mapping, out):
    """Lines of `name` with its subcircuits expanded, internal nodes prefixed and ports mapped."""
    cleaned = _clean(cells[name])
    ports = cleaned[0].lower().split()[2:]
    for line in cleaned[1:-1]:
        line = line.lower()
        words = line.split()
        kind = words[0][0].upper()
        if kind == "X":
            callee = words[-1]
            original = next((key for key in cells if key.replace("%", "_").lower() == callee), None)
            if original is None:
                raise CellError(f"{name} calls {callee}, which the netlist lacks")
            inner = _clean(cells[original])[0].lower().split()[2:]
            nodes = [mapping.get(node, prefix + node) if node != "0" else "0" for node in words[1:-1]]
            if len(nodes) != len(inner):
                raise CellError(f"{words[0]} gives {len(nodes)} nodes to {callee}, which has {len(inner)} ports")
            _flat(cells, original, f"{prefix}{words[0]}_", dict(zip(inner, nodes)), out)
            continue
        count = {"N": 4, "R": 2, "C": 2}.get(kind)
        if count is None:
            raise CellError(f"{name}: no rule for the element {words[0]}")
        nodes = [mapping.get(node, prefix + node) if node != "0" else "0" for node in words[1:1 + count]]
        out.append((kind, f"{kind}_{prefix}{words[0]}", nodes, words[1 + count:]))
    return ports


def cell(name, text):
    """The subcircuit `name` from a netlist's text, flat, with its extraction's resistors merged.

    The extraction's resistors are tens of ohms in series with fractions of a femtofarad, time
    constants of femtoseconds that stalled ngspice's time step. Each is replaced by a short, which
    keeps every capacitor and device where it was."""
    cells = _subcircuits(text)
    if name not in cells:
        raise CellError(f"the kit's netlist has no cell {name}")
    ports = _clean(cells[name])[0].lower().split()[2:]
    elements = []
    _flat(cells, name, "", {port: port for port in ports}, elements)
    parent = {}

    def find(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    for kind, _, nodes, _ in elements:
        if kind == "R":
            a, b = find(nodes[0]), find(nodes[1])
            if a == b:
                continue
            if a in ports and b in ports:
                raise CellError(f"{name}: ports {a} and {b} are joined by a resistor")
            if b in ports:
                a, b = b, a
            parent[b] = a
    lines = [f".subckt {name} {' '.join(ports)}"]
    for kind, label, nodes, rest in elements:
        if kind == "R":
            continue
        nodes = [find(node) for node in nodes]
        if kind == "C" and nodes[0] == nodes[1]:
            continue
        lines.append(" ".join([label, *nodes, *rest]))
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def write_cell(name, folder, pdk_root=None):
    """Write the cell's subcircuit to folder/NAME.spice and return that path.

    Benches run several decks at once in one folder, and each writes the cell before its run. A
    file rewritten in place was read half-written by another run's ngspice ("unknown subckt"), so
    the text goes to a file of its own first and replaces the old one in one step, and a file that
    already holds the same text is left alone."""
    path = Path(folder) / f"{name}.spice"
    text = (f"* {name} from the kit's extracted netlist {KIT_NETLIST}, written at run time\n"
            + cell(name, kit_netlist(pdk_root).read_text()))
    if path.is_file() and path.read_text() == text:
        return path
    with tempfile.NamedTemporaryFile("w", dir=folder, prefix=f".{name}-", suffix=".spice", delete=False) as handle:
        handle.write(text)
    os.replace(handle.name, path)
    return path


# The next stage of an analog block's outputs into the logic
LOAD_CELL = "BUFx2_ASAP7_75t_R"


# The load that the datasheet gives for a TDC output: the port buffer's 0.53 fF pin and 1.5 fF of
# wire, 2 fF in all; the flow's constraints put the same 1.5 fF of wire on those ports
PORT_WIRE = 1.5e-15


def logic_input_lines(nets, cell_path, supply="vlogic", wire=PORT_WIRE):
    """Deck lines that put the logic's input port on each net: the kit's BUFx2, which the flow puts
    on every input port, with `wire` farads of wire to it and one {wire_cap} on its own output.
    The cells run from `supply`, the logic's own rail, which the caller's deck defines."""
    lines = [f".include {cell_path}"]
    for net in nets:
        lines += [
            f"Xport_{net} 0 {supply} {net} port_{net} {LOAD_CELL}",
            f"Cport_{net} {net} 0 {wire:.4g}",
            f"Cport_out_{net} port_{net} 0 {{wire_cap}}",
        ]
    return lines
