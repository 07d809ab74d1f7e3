"""Control logic SPICE netlist writer."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

CONTROL_PORTS = (
    ["CLK", "RST_N", "EN", "WE", "SLEEP"]
    + [f"A{i}" for i in range(5)]
    + [f"D{i}" for i in range(8)]
    + ["TAP", "LAST", "RWL"]
    + [f"RA{i}" for i in range(1, 5)]
    + ["SEL", "SEL_N"]
    + [f"WD{i}" for i in range(8)]
    + ["WLEN", "PCH_N", "WREN", "READ", "SLEEP_N"]
)

SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CELL_PREFIX = "sky130_fd_sc_hd__"
TIE_CELL = "sky130_fd_sc_hd__conb_1"

# Output pins of the kit's cells, which may be left open: the unused side of a
# tie cell, or a dummy clock-tree load. An open input still fails.
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO", "COUT", "SUM", "GCLK"}

# units of a SPEF *C_UNIT line, in farads
SPEF_CAP_UNITS = {"PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "UF": 1e-6, "F": 1.0}


class NetlistError(Exception):
    pass


def kit_cell_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set, so the kit's cell netlist cannot be found")
    return Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def join_continuations(lines):
    """SPICE lines with every '+' continuation joined onto the line before it."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def read_cell_library(path):
    """Return {cell name: (port list, .subckt text)} from a SPICE cell library."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read cell library {path}: {error}") from error

    joined = join_continuations(lines)
    cells = {}
    current = None
    for line in joined:
        words = line.split()
        if not words:
            if current:
                current[2].append(line)
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current:
                raise NetlistError(f"{path}: .subckt {words[1]} opens inside {current[0]}")
            current = (words[1], words[2:], [line])
        elif current:
            current[2].append(line)
            if keyword == ".ends":
                cells[current[0]] = (current[1], "\n".join(current[2]))
                current = None
    if current:
        raise NetlistError(f"{path}: .subckt {current[0]} has no .ends")
    return cells


def load_module(json_path, top):
    try:
        design = json.loads(Path(json_path).read_text())
    except (OSError, ValueError) as error:
        raise NetlistError(f"cannot read Yosys JSON {json_path}: {error}") from error
    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict):
        raise NetlistError(f"{json_path} holds no 'modules' table")
    if top not in modules:
        raise NetlistError(f"{json_path} has no module {top}")
    module = modules[top]
    for key in ("ports", "cells"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"module {top} in {json_path} has no '{key}' table")
    return module


def read_spef(path):
    """Return {net name: total capacitance in farads} from a SPEF file's *D_NET lines.

    Each net's *CAP entries must add up to its total, so that a garbled or cut file fails.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read parasitics {path}: {error}") from error
    if not lines or not lines[0].startswith("*SPEF"):
        raise NetlistError(f"{path} does not start with a *SPEF line")

    # header and name map
    unit = None
    names = {}
    in_map = False
    index = 0
    while index < len(lines) and not lines[index].startswith("*D_NET"):
        words = lines[index].split()
        if words and re.fullmatch(r"\*[A-Z_]+", words[0]):
            in_map = words[0] == "*NAME_MAP"
        if words and words[0] == "*C_UNIT":
            if len(words) != 3 or words[2].upper() not in SPEF_CAP_UNITS:
                raise NetlistError(f"{path}:{index + 1}: cannot read '{lines[index]}'")
            try:
                unit = float(words[1]) * SPEF_CAP_UNITS[words[2].upper()]
            except ValueError:
                raise NetlistError(f"{path}:{index + 1}: cannot read '{lines[index]}'") from None
        elif in_map and len(words) == 2 and re.fullmatch(r"\*\d+", words[0]):
            names[words[0]] = words[1].replace("\\", "")
        index += 1
    if unit is None:
        raise NetlistError(f"{path} has no *C_UNIT line")

    # nets
    caps = {}
    net = None
    for number in range(index, len(lines)):
        words = lines[number].split()
        where = f"{path}:{number + 1}"
        if not words:
            continue
        if words[0] == "*D_NET":
            if net is not None:
                raise NetlistError(f"{where}: *D_NET opens before net {net[0]} has its *END")
            if len(words) != 3:
                raise NetlistError(f"{where}: cannot read '{lines[number]}'")
            name = names.get(words[1], words[1]).replace("\\", "")
            try:
                total = float(words[2])
            except ValueError:
                raise NetlistError(f"{where}: cannot read '{lines[number]}'") from None
            if name in caps:
                raise NetlistError(f"{where}: net {name} appears twice")
            net = [name, total, 0.0, False]
        elif net is None:
            raise NetlistError(f"{where}: '{lines[number]}' lies outside any *D_NET")
        elif words[0] == "*CAP":
            net[3] = True
        elif words[0].startswith("*") and words[0] != "*END":
            net[3] = False
        elif words[0] == "*END":
            name, total, summed, _ = net
            if total < 0 or abs(summed - total) > 1e-3 * total + 1e-9:
                raise NetlistError(f"{where}: net {name} totals {total} but its *CAP entries add up to {summed}")
            caps[name] = total * unit
            net = None
        elif net[3]:
            if len(words) not in (3, 4):
                raise NetlistError(f"{where}: cannot read capacitor '{lines[number]}'")
            try:
                net[2] += float(words[-1])
            except ValueError:
                raise NetlistError(f"{where}: cannot read capacitor '{lines[number]}'") from None
    if net is not None:
        raise NetlistError(f"{path} ends inside net {net[0]}, which has no *END")
    if not caps:
        raise NetlistError(f"{path} holds no *D_NET")
    return caps


def bit_keys(module):
    """Map every net name that the module uses, as in A[0] or access_q, to its bit."""
    keys = {}
    named = dict(module.get("ports", {}))
    named.update(module.get("netnames", {}))
    for name, net in named.items():
        bits = net.get("bits", [])
        offset = net.get("offset", 0)
        for index, bit in enumerate(bits):
            if not isinstance(bit, int):
                continue
            if len(bits) == 1 and offset == 0:
                key = name
            elif net.get("upto"):
                key = f"{name}[{offset + len(bits) - 1 - index}]"
            else:
                key = f"{name}[{offset + index}]"
            keys[key.lstrip("\\")] = bit
    return keys


def port_bit_names(name, port):
    """Name each bit of a port as in A0, RA4 (LSB first, as Yosys lists them)."""
    bits = port.get("bits")
    if not isinstance(bits, list) or not bits:
        raise NetlistError(f"port {name} has no bits")
    if len(bits) == 1 and port.get("offset", 0) == 0:
        return [name]
    offset = port.get("offset", 0)
    width = len(bits)
    if port.get("upto"):
        return [f"{name}{offset + width - 1 - i}" for i in range(width)]
    return [f"{name}{offset + i}" for i in range(width)]


def node_name(text):
    cleaned = re.sub(r"[^A-Za-z0-9_]", "_", text.lstrip("\\$"))
    return cleaned.strip("_") or "net"


def instance_name(cell_name, cell, kind, nodes, subckt_ports, directions, used):
    """Keep a named instance's own name, and name the others after their output net."""
    if not cell.get("hide_name", 1):
        base = "x" + node_name(cell_name)
    else:
        outputs = [node for pin, node in zip(subckt_ports, nodes) if directions.get(pin) == "output"]
        base = "x" + (outputs[0] if outputs else "cell") + "_" + kind[len(CELL_PREFIX):]
    candidate = base
    suffix = 1
    while candidate.lower() in used:
        candidate = f"{base}_{suffix}"
        suffix += 1
    used.add(candidate.lower())
    return candidate


def port_bits(module, top, port_order):
    """Name every port bit, as in A0, and check the ports against the fixed order.

    Returns the pins on each bit and the direction of each pin.
    """
    bit_owner = {}
    port_direction = {}
    for name, port in module["ports"].items():
        direction = port.get("direction")
        if direction not in ("input", "output"):
            raise NetlistError(f"port {name} has direction {direction!r}, only input and output are mapped")
        for pin, bit in zip(port_bit_names(name, port), port["bits"]):
            port_direction[pin] = direction
            bit_owner.setdefault(bit, []).append(pin)

    # check the port list
    declared = set(port_direction)
    wanted = set(port_order)
    if declared != wanted or len(wanted) != len(port_order):
        missing = sorted(wanted - declared)
        extra = sorted(declared - wanted)
        raise NetlistError(f"ports of {top} differ from the fixed order: missing {missing}, extra {extra}")
    for pin in ("VDD", "VSS"):
        if pin in declared:
            raise NetlistError(f"logic port {pin} collides with a supply")
    return bit_owner, port_direction


class NetNames:
    """SPICE node names of a module's nets: a port's pin, a named net's own name, or n and the bit."""

    def __init__(self, module, bit_owner, port_order):
        self.used = set(port_order) | {"VDD", "VSS"}
        self.names = {bit: pins[0] for bit, pins in bit_owner.items() if isinstance(bit, int)}

        # name internal nets
        for name, net in sorted(module.get("netnames", {}).items()):
            if net.get("hide_name", 1):
                continue
            bits = net.get("bits", [])
            for index, bit in enumerate(bits):
                if not isinstance(bit, int) or bit in self.names:
                    continue
                base = node_name(name) + (f"_{index}" if len(bits) > 1 else "")
                # Keep a net from reading as a number, such as 00 from _00_.
                if base[0].isdigit():
                    base = "n" + base
                candidate = base
                suffix = 1
                while candidate in self.used:
                    candidate = f"{base}_{suffix}"
                    suffix += 1
                self.used.add(candidate)
                self.names[bit] = candidate

    def fresh(self, candidate):
        while candidate in self.used:
            candidate += "_"
        self.used.add(candidate)
        return candidate

    def of(self, bit):
        if bit not in self.names:
            self.names[bit] = self.fresh(f"n{bit}")
        return self.names[bit]


class Connectivity:
    """Instance lines of the mapped cells, with the cell kinds used and the nets they drive and load."""

    def __init__(self):
        self.instance_lines = []
        self.used_instances = set()
        self.used_cells = []
        self.driven = {}
        self.loads = set()


def pin_nodes(cell_name, cell, kind, subckt_ports, names, inputs, connectivity):
    """The node on every pin of one cell, in the kit cell's port order."""
    connections = cell.get("connections", {})
    directions = cell.get("port_directions", {})
    nodes = []
    for pin in subckt_ports:
        if pin in SUPPLY_PINS:
            nodes.append(SUPPLY_PINS[pin])
            continue
        bits = connections.get(pin)
        if bits is None and pin in OUTPUT_PINS:
            nodes.append(names.fresh(node_name(f"{cell_name}_{pin}_open")))
            continue
        if bits is None:
            raise NetlistError(f"cell {cell_name} ({kind}) leaves pin {pin} unconnected")
        if len(bits) != 1:
            raise NetlistError(f"cell {cell_name} ({kind}) pin {pin} has {len(bits)} bits")
        bit = bits[0]
        direction = directions.get(pin)
        if direction not in ("input", "output"):
            raise NetlistError(f"cell {cell_name} ({kind}) pin {pin} has no known direction")
        if bit in ("0", "1"):
            if direction == "output":
                raise NetlistError(f"cell {cell_name} ({kind}) drives constant {bit} from {pin}")
            nodes.append("VDD" if bit == "1" else "VSS")
        elif isinstance(bit, int):
            if direction == "output":
                if bit in inputs:
                    raise NetlistError(f"cell {cell_name} ({kind}) drives input port {names.of(bit)}")
                driver = connectivity.driven.get(bit)
                if driver is not None:
                    raise NetlistError(f"net {names.of(bit)} has two drivers, {driver} and {cell_name}")
                connectivity.driven[bit] = cell_name
            else:
                connectivity.loads.add(bit)
            nodes.append(names.of(bit))
        else:
            raise NetlistError(f"cell {cell_name} ({kind}) pin {pin} is tied to {bit!r}")
    return nodes


def map_cells(module, library, library_path, names, inputs):
    """Map every cell of the module onto its kit cell, and check that every load has a driver."""
    connectivity = Connectivity()
    for cell_name, cell in module["cells"].items():
        kind = cell.get("type", "")
        if not kind.startswith(CELL_PREFIX) or kind not in library:
            raise NetlistError(f"cell {cell_name} has type {kind!r}, which is not in {library_path}")
        subckt_ports, _ = library[kind]
        unknown = sorted(set(cell.get("connections", {})) - set(subckt_ports))
        if unknown:
            raise NetlistError(f"cell {cell_name} ({kind}) connects {unknown}, which the kit cell does not have")
        nodes = pin_nodes(cell_name, cell, kind, subckt_ports, names, inputs, connectivity)
        instance = instance_name(cell_name, cell, kind, nodes, subckt_ports, cell.get("port_directions", {}),
                                 connectivity.used_instances)
        connectivity.instance_lines.append(f"{instance} {' '.join(nodes)} {kind}")
        if kind not in connectivity.used_cells:
            connectivity.used_cells.append(kind)

    # check that every load has a driver
    for bit in sorted(connectivity.loads, key=str):
        if bit not in connectivity.driven and bit not in inputs:
            raise NetlistError(f"net {names.of(bit)} feeds a cell but nothing drives it")
    return connectivity


def tie_outputs(module, library, library_path, connectivity, inputs):
    """Tie cells for constant outputs; every other output must be driven."""
    tie_lines = []
    for name, port in module["ports"].items():
        if port["direction"] != "output":
            continue
        for pin, bit in zip(port_bit_names(name, port), port["bits"]):
            if bit in ("0", "1"):
                if TIE_CELL not in library:
                    raise NetlistError(f"output {pin} is constant but {TIE_CELL} is not in {library_path}")
                spare = f"{pin}_tie_spare"
                nodes = []
                for tie_pin in library[TIE_CELL][0]:
                    if tie_pin in SUPPLY_PINS:
                        nodes.append(SUPPLY_PINS[tie_pin])
                    elif tie_pin == ("HI" if bit == "1" else "LO"):
                        nodes.append(pin)
                    else:
                        nodes.append(spare)
                tie_lines.append(f"xtie_{len(tie_lines)} {' '.join(nodes)} {TIE_CELL}")
                if TIE_CELL not in connectivity.used_cells:
                    connectivity.used_cells.append(TIE_CELL)
                continue
            if not isinstance(bit, int):
                raise NetlistError(f"output {pin} is tied to {bit!r}")
            if bit not in connectivity.driven and bit not in inputs:
                raise NetlistError(f"output {pin} is undriven")
    return tie_lines


def port_links(bit_owner):
    """1 ohm links from the first pin of a net to every other port pin on it."""
    lines = []
    for bit, pins in bit_owner.items():
        if isinstance(bit, int):
            lines += [f"rlink_{pin} {pins[0]} {pin} 1" for pin in pins[1:]]
    return lines


def wire_loads(spef_path, module, top, used_bits, names):
    """A capacitor to VSS on every used net, of the net's total extracted capacitance."""
    caps = read_spef(spef_path)
    keys = bit_keys(module)
    unknown = sorted(name for name in caps if name not in keys)
    if unknown:
        raise NetlistError(f"{spef_path} names nets that {top} lacks: {', '.join(unknown[:5])}")
    loaded = {keys[name]: value for name, value in caps.items()}
    missing = [names.of(bit) for bit in used_bits if bit not in loaded]
    if missing:
        raise NetlistError(f"{spef_path} has no extracted load for net {', '.join(missing[:5])}"
                           + (f" and {len(missing) - 5} more" if len(missing) > 5 else ""))
    lines = []
    for bit in used_bits:
        node = names.of(bit)
        lines.append(f"cwire_{node} {node} VSS {loaded[bit] * 1e15:.4f}f")
    return lines


def netlist_text(top, port_order, sources, sections, library, used_cells):
    """The subcircuit with its header, sections in order, and the kit cells it uses."""
    json_path, library_path, spef_path = sources
    instance_lines, wire_lines, tie_lines, link_lines = sections
    lines = [
        f"* {top} transistor netlist",
        f"* Generated by icemargin/control_netlist.py from {Path(json_path).as_posix()}",
        f"* and the cells of {Path(library_path).name}. Do not edit; rebuild it instead.",
    ]
    if spef_path is not None:
        lines += [
            "* The cells are the block as placed and routed by the stock OpenROAD flow (icemargin/logic_flow.py),",
            f"* and each net carries its total capacitance from OpenROAD's extraction ({Path(spef_path).as_posix()}),",
            "* coupling included, lumped to VSS.",
        ]
    lines += [
        "",
        f".subckt {top} {' '.join(port_order)} VDD VSS",
        "",
        "* standard cells",
    ]
    lines += instance_lines
    if wire_lines:
        lines += ["", "* extracted wire loads"] + wire_lines
    if tie_lines:
        lines += ["", "* constant outputs"] + tie_lines
    if link_lines:
        lines += [
            "",
            "* ports joined inside the block",
            "* A 1 ohm wire joins two ports that carry one net, because a subcircuit cannot name one node twice.",
        ]
        lines += link_lines
    lines += [".ends", "", "* kit cells used above"]
    for kind in used_cells:
        lines += ["", library[kind][1]]
    return "\n".join(lines) + "\n"


def build_netlist(json_path, top=None, port_order=None, cell_library=None, spef_path=None):
    """Return the SPICE text of module top, with the kit cells it uses appended.

    With spef_path, every net also gets its extracted capacitance, lumped to VSS.
    """
    top = top or "icemargin_control"
    port_order = list(port_order or CONTROL_PORTS)
    library_path = cell_library or kit_cell_library()
    library = read_cell_library(library_path)
    module = load_module(json_path, top)

    # name ports and nets
    bit_owner, port_direction = port_bits(module, top, port_order)
    names = NetNames(module, bit_owner, port_order)
    inputs = {bit for bit, pins in bit_owner.items() if any(port_direction[pin] == "input" for pin in pins)}

    # map cells, constant outputs and joined ports
    connectivity = map_cells(module, library, library_path, names, inputs)
    tie_lines = tie_outputs(module, library, library_path, connectivity, inputs)
    link_lines = port_links(bit_owner)

    # extracted wire loads
    wire_lines = []
    if spef_path is not None:
        used_bits = sorted(set(connectivity.driven) | connectivity.loads | inputs, key=str)
        wire_lines = wire_loads(spef_path, module, top, used_bits, names)

    return netlist_text(top, port_order, (json_path, library_path, spef_path),
                        (connectivity.instance_lines, wire_lines, tie_lines, link_lines), library,
                        connectivity.used_cells)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the control logic as an ngspice subcircuit.")
    parser.add_argument("json", nargs="?", default="build/control/icemargin_control.json",
                        help="Yosys JSON of the synthesised control logic (default: %(default)s)")
    parser.add_argument("spice", nargs="?", default="build/control/icemargin_control.spice",
                        help="SPICE file to write (default: %(default)s)")
    parser.add_argument("--cell-library", help="SPICE cell library (default: the kit's sky130_fd_sc_hd.spice)")
    parser.add_argument("--spef", help="extracted parasitics of the routed block, whose net capacitances are added")
    args = parser.parse_args(argv)

    print(f"reading {args.json}" + (f" and {args.spef}" if args.spef else ""))
    try:
        text = build_netlist(args.json, cell_library=args.cell_library, spef_path=args.spef)
    except NetlistError as error:
        print(f"control_netlist: {error}", file=sys.stderr)
        return 1
    Path(args.spice).parent.mkdir(parents=True, exist_ok=True)
    Path(args.spice).write_text(text)
    instances = sum(1 for line in text.split(".ends")[0].splitlines() if line.startswith("x"))
    print(f"wrote {args.spice} with {instances} cell instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
