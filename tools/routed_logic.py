#!/usr/bin/env python3
# ============================================================================
# routed_logic.py     routed calibration logic typed onto SPICE
# ============================================================================
"""Types the flow's routed netlist onto the kit's cells as one SPICE subcircuit.

Each net gets its total SPEF capacitance as one capacitor to VSS.
"""

import argparse
import re
import sys
from pathlib import Path


class NetlistError(RuntimeError):
    """A routed netlist or SPEF that cannot be typed faithfully."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def plain(name):
    """A Verilog or SPEF name without its escapes."""
    name = name.strip()
    if name.startswith("\\"):
        name = name[1:]
    return name.replace("\\", "")


def spice_name(name):
    """A node name that ngspice reads: bus bits as name plus index, the rest with word characters only."""
    bit = re.fullmatch(r"(\w+)\[(\d+)\]", name)
    if bit:
        return f"{bit.group(1)}{bit.group(2)}"
    return re.sub(r"\W", "_", name)


def read_verilog(text):
    """Module name, ordered ports with their directions, and the cell instances of a flat netlist."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    module = re.search(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;", text, re.S)
    if not module or "endmodule" not in text:
        raise NetlistError("no complete module")
    body = text[module.end():text.index("endmodule")]
    order = [plain(name) for name in module.group(2).split(",")]

    widths = {}
    for direction, msb, lsb, names in re.findall(r"\b(input|output)\s+(?:\[(\d+):(\d+)\]\s*)?([^;]+);", body):
        for name in names.split(","):
            widths[plain(name)] = (direction, None if msb == "" else (int(msb), int(lsb)))
    ports = []
    for name in order:
        if name not in widths:
            raise NetlistError(f"port {name} has no direction")
        direction, span = widths[name]
        if span is None:
            ports.append((name, direction))
        else:
            step = -1 if span[0] >= span[1] else 1
            ports += [(f"{name}[{index}]", direction) for index in range(span[0], span[1] + step, step)]

    instances = []
    statements = re.sub(r"\b(?:input|output|wire)\b[^;]*;", "", body)
    statements = re.sub(r"\bassign\b[^;]*;", lambda match: _assign_error(match.group(0)), statements)
    for statement in statements.split(";"):
        if not statement.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s+(\\\S+|\w+)\s*\((.*)\)\s*", statement, re.S)
        if not match:
            raise NetlistError(f"unreadable statement: {' '.join(statement.split())[:80]}")
        connection = r"\.(\w+)\s*\(\s*([^()]*?)\s*\)"
        if re.sub(connection, "", match.group(3)).strip(" \n\t,") or re.search(r",\s*,", match.group(3)):
            raise NetlistError(f"unreadable connections of {plain(match.group(2))}")
        pins = {}
        for pin, net in re.findall(connection, match.group(3)):
            if pin in pins:
                raise NetlistError(f"pin {pin} of {plain(match.group(2))} is connected twice")
            if net:
                pins[pin] = plain(net)
        instances.append((match.group(1), plain(match.group(2)), pins))
    if not instances:
        raise NetlistError("no cell instances")
    return module.group(1), ports, instances


def _assign_error(statement):
    raise NetlistError(f"an assign is not a cell: {' '.join(statement.split())[:80]}")


def read_spef(text):
    """Total capacitance of each net in farads, by its plain name."""
    if not text.startswith("*SPEF"):
        raise NetlistError("not a SPEF file")
    unit = re.search(r"^\*C_UNIT\s+([\d.eE+-]+)\s+(FF|PF|NF|UF|F)\s*$", text, re.M)
    if not unit:
        raise NetlistError("no *C_UNIT line")
    scale = float(unit.group(1)) * {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6, "F": 1.0}[unit.group(2)]
    names = {}
    section = re.search(r"^\*NAME_MAP\s*$(.*?)^\*(?:PORTS|D_NET)", text, re.M | re.S)
    if section:
        for line in section.group(1).splitlines():
            words = line.split()
            if not words:
                continue
            if len(words) != 2 or not words[0].startswith("*"):
                raise NetlistError(f"unreadable name map line: {line}")
            names[words[0]] = plain(words[1])
    nets = {}
    for key, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)\s*$", text, re.M):
        try:
            farads = float(value) * scale
        except ValueError:
            raise NetlistError(f"unreadable capacitance {value} of net {key}") from None
        name = names.get(key, plain(key))
        if key.startswith("*") and key not in names:
            raise NetlistError(f"net {key} is not in the name map")
        nets[name] = farads
    if not nets:
        raise NetlistError("no *D_NET sections")
    if len(re.findall(r"^\*D_NET\b", text, re.M)) != len(nets):
        raise NetlistError("a *D_NET line is unreadable or repeated")
    return nets


def read_cell_outputs(text):
    """Output pins of each module in a Verilog cell library."""
    outputs = {}
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    for name, body in re.findall(r"\bmodule\s+(\w+)\b(.*?)\bendmodule\b", text, re.S):
        outputs[name] = {pin.strip() for group in re.findall(r"\boutput\s+(?:reg\s+)?([^;]+);", body)
                         for pin in group.split(",")}
    return outputs


def read_cell_ports(text):
    """Port order of each subcircuit in a SPICE library."""
    ports = {}
    lines = re.sub(r"\n\+", " ", text).splitlines()
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    return ports


# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------

SUPPLIES = {"VDD": "vdd", "VSS": "vss"}


def subcircuit(verilog, spef, cell_library, cell_models, name=None, order=None):
    """SPICE text of the routed netlist, its count of cells and capacitors, and the kinds of cell used.

    order gives the subcircuit's signal ports, which must be the module's
    ports exactly; by default they follow the module. An output pin left
    open (a clock tree's dummy load) gets a node of its own.
    """
    module, ports, instances = read_verilog(verilog)
    capacitance = read_spef(spef)
    cell_ports = read_cell_ports(cell_library)
    cell_outputs = read_cell_outputs(cell_models)
    name = name or f"{module}_routed"
    pins = [spice_name(port) for port, _ in ports]
    if order is not None:
        if sorted(order) != sorted(pins):
            missing, extra = sorted(set(pins) - set(order)), sorted(set(order) - set(pins))
            raise NetlistError(f"ports differ from the module's: missing {missing or 'none'}, not in it {extra or 'none'}")
        pins = list(order)

    nodes = {}
    for net in [port for port, _ in ports] + [net for _, _, pins in instances for net in pins.values()]:
        node = spice_name(net)
        if node in SUPPLIES.values() or node.lower() in ("0", "gnd"):
            raise NetlistError(f"net {net} would take the supply name {node}")
        if nodes.setdefault(node, net) != net:
            raise NetlistError(f"nets {nodes[node]} and {net} both become {node}")

    lines = [f"* {name}: {module} as routed, {len(instances)} cells, wire capacitance from the SPEF",
             f"* Written by tools/routed_logic.py; do not edit.",
             f".subckt {name} {' '.join(pins)} vdd vss"]
    used = set()
    for cell, instance, pins in instances:
        if cell not in cell_ports:
            raise NetlistError(f"cell {cell} of {instance} is not in the cell library")
        order = cell_ports[cell]
        extra = set(pins) - set(order)
        if extra:
            raise NetlistError(f"{instance}: pins {', '.join(sorted(extra))} are not ports of {cell}")
        connections = []
        for pin in order:
            if pin in SUPPLIES:
                connections.append(SUPPLIES[pin])
            elif pin in pins:
                connections.append(spice_name(pins[pin]))
            elif pin in cell_outputs.get(cell, ()):
                connections.append(f"open_{spice_name(instance)}_{pin}")
            else:
                raise NetlistError(f"{instance}: pin {pin} of {cell} is unconnected")
        lines.append(f"x{spice_name(instance)} {' '.join(connections)} {cell}")
        used.add(cell)

    wired = set(nodes.values())
    missing = sorted(net for net in wired if net not in capacitance)
    if missing:
        raise NetlistError(f"nets without a SPEF capacitance: {', '.join(missing[:8])}")
    capacitors = 0
    for net in sorted(capacitance):
        if net not in wired:
            raise NetlistError(f"SPEF net {net} is not in the netlist")
        farads = capacitance[net]
        if farads > 0:
            lines.append(f"cw_{spice_name(net)} {spice_name(net)} vss {farads:.6g}")
            capacitors += 1
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n", len(instances), capacitors, sorted(used)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("verilog", help="the flow's routed netlist (6_final.v)")
    parser.add_argument("spef", help="the flow's parasitics of the same netlist (6_final.spef)")
    parser.add_argument("--cells", required=True, help="SPICE library whose subcircuits give the cells' port order")
    parser.add_argument("--models", required=True, help="Verilog library whose modules give the cells' outputs")
    parser.add_argument("--out", required=True)
    parser.add_argument("--name", default=None, help="subcircuit name (default: MODULE_routed)")
    parser.add_argument("--ports", default=None, help="the subcircuit's signal ports in order, bus bits as name and index")
    arguments = parser.parse_args(argv)
    try:
        text, cells, capacitors, used = subcircuit(Path(arguments.verilog).read_text(), Path(arguments.spef).read_text(),
                                                   Path(arguments.cells).read_text(), Path(arguments.models).read_text(),
                                                   arguments.name, arguments.ports.split() if arguments.ports else None)
    except (NetlistError, OSError) as error:
        print(f"routed_logic: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    print(f"routed_logic: {cells} cells, {capacitors} wire capacitors, {len(used)} kinds of cell", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
