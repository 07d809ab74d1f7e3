#!/usr/bin/env python3
"""Bitline coupling of the extracted array"""
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

DEFAULT_NETLIST = "build/extracted/icemargin_array.spice"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$", re.I)
BITLINE = re.compile(r"^(BLB?)(\d+)$")


class CouplingError(Exception):
    pass


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def read_capacitors(path, cell=None):
    """Return {(net, net): farads} for every capacitor, inside .subckt CELL where one is named."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CouplingError(f"cannot read netlist {path}: {error.strerror or error}") from error

    # keep the named subcircuit's body, or the whole file
    inside = cell is None
    found = cell is None
    pairs = defaultdict(float)
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if cell is not None and keyword == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == cell.lower()
            found = found or inside
            continue
        if cell is not None and keyword == ".ends":
            inside = False
            continue
        if not inside or keyword[0] != "c":
            continue

        # a capacitor is a name, two nets and a value, nothing more
        if len(fields) != 4:
            raise CouplingError(f"{path}:{number}: cannot read capacitor line: {line.strip()}")
        try:
            value = spice_number(fields[3])
        except ValueError:
            raise CouplingError(f"{path}:{number}: cannot read capacitor value: {line.strip()}") from None
        first, second = fields[1].upper(), fields[2].upper()
        if first != second:
            pairs[tuple(sorted((first, second)))] += value

    if not found:
        raise CouplingError(f"{path}: no subcircuit {cell}")
    return pairs


def column_of(net):
    match = BITLINE.match(net)
    return int(match.group(2)) if match else net


def bitline_nets(pairs):
    """Return BL0, BLB0, BL1, ... and RBL, checking that every column has both bitlines."""
    nets = {net for pair in pairs for net in pair}
    columns = sorted({column_of(net) for net in nets if BITLINE.match(net)})
    if not columns:
        raise CouplingError("no bitline nets (BL0, BLB0, ...) in the netlist")
    missing = [f"{side}{column}" for column in columns for side in ("BL", "BLB") if f"{side}{column}" not in nets]
    if "RBL" not in nets:
        missing.append("RBL")
    if missing:
        raise CouplingError(f"bitline nets missing from the netlist: {', '.join(missing)}")
    return [f"{side}{column}" for column in columns for side in ("BL", "BLB")] + ["RBL"]


def coupling(pairs):
    """Return rows of (net, wire farads, other net, coupling farads, share in percent)."""
    nets = bitline_nets(pairs)
    total = defaultdict(float)
    for (first, second), value in pairs.items():
        total[first] += value
        total[second] += value

    rows = []
    for net in nets:
        if total[net] <= 0:
            raise CouplingError(f"{net} has no wire capacitance")

        # largest coupling to a bitline of another column, or to RBL
        others = [other for other in nets if column_of(other) != column_of(net)]
        value, other = max((pairs.get(tuple(sorted((net, other))), 0.0), other) for other in others)
        rows.append((net, total[net], other, value, 100 * value / total[net]))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print each bitline's wire capacitance and its largest coupling "
                                                 "to another column's bitline or RBL, from an extracted netlist.")
    parser.add_argument("netlist", nargs="?", default=DEFAULT_NETLIST, help=f"extracted netlist (default {DEFAULT_NETLIST})")
    parser.add_argument("--cell", default="icemargin_array",
                        help="subcircuit to read, or 'none' for every capacitor in the file (default icemargin_array)")
    args = parser.parse_args(argv)
    cell = None if args.cell.lower() == "none" else args.cell

    try:
        print(f"reading capacitors of {cell or 'the whole file'} from {args.netlist}")
        pairs = read_capacitors(args.netlist, cell)
        rows = coupling(pairs)
    except CouplingError as error:
        print(f"bitline coupling: {error}", file=sys.stderr)
        return 1

    # one line a net, then the worst share
    print(f"{len(pairs)} net pairs, {len(rows)} bitline nets")
    print(f"{'net':<6} {'wire fF':>8}  {'largest to':<6} {'fF':>7} {'share %':>8}")
    for net, total, other, value, share in rows:
        print(f"{net:<6} {total * 1e15:8.3f}  {other:<6} {value * 1e15:7.3f} {share:8.2f}")
    worst = max(rows, key=lambda row: row[4])
    print(f"worst: {worst[0]} with {worst[2]}")
    print(f"bitline_coupling_max_pct = {worst[4]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
