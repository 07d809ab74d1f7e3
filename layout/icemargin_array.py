#!/usr/bin/env python3
"""icemargin array layout"""
import argparse
import importlib.util
import sys
from pathlib import Path

import klayout.db as db


def schematic_generator():
    """Load spice/icemargin_array.py, which sets the array's size and the replica bits on RWL."""
    path = Path(__file__).resolve().parent.parent / "spice" / "icemargin_array.py"
    spec = importlib.util.spec_from_file_location("icemargin_array_schematic", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


SCHEMATIC = schematic_generator()
ROWS = SCHEMATIC.ROWS
COLUMNS = SCHEMATIC.COLUMNS
REPLICA_ON_RWL = SCHEMATIC.REPLICA_ON_RWL

# sky130A drawing and label layers (sky130A.lyp)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5)}

# contact columns across the cell: BL, q, VSSA or VDD, qb, BLB
WIDTH = 2.84
C0, C1, C2, C3, C4 = 0.28, 0.83, 1.42, 2.01, 2.56

# gates between them; the pull-up pitch sets C1 to C3
G1, G2, G3, G4 = 0.555, 1.125, 1.715, 2.285

# bitline vias, moved in from the contacts to leave room for a shield on the column edge
V0, V4 = C0 + 0.06, C4 - 0.06

STRIP_W = 0.42
NFET_L = 0.15
PFET_L = 0.30
CUT = 0.17
VIA = 0.15

# half heights of the tap rails and of the bitline landing pads in metal 1
TAP_RAIL = 0.17
PAD_HALF = 0.14

# metal 2 between the via pads: bitlines flush with the pads' inner edges, and the VSS shields on the column edges
BITLINE_W = 0.14
SHIELD_W = 0.14
B0, B4 = V0 + 0.13 - BITLINE_W / 2, V4 - 0.13 + BITLINE_W / 2


class Frame:
    """Vertical positions of one cell, for one or two pull-down fingers a side."""

    def __init__(self, fingers):
        if fingers not in (1, 2):
            raise ValueError(f"fingers must be 1 or 2, not {fingers}")
        self.fingers = fingers

        # poly contact of q over the substrate tap, at least 0.235 from p diffusion (licon.9 with psdm.5a)
        self.q_cut = 0.39
        bottom = self.q_cut + CUT + 0.2
        self.nmos = [bottom + 0.7 * k for k in range(fingers)]
        self.access = self.nmos[-1]

        # wordline contact, then the pull-ups at least 0.235 above it
        self.wl_cut = self.access + STRIP_W + 0.2
        self.pmos = self.wl_cut + CUT + 0.245
        self.qb_cut = self.pmos + STRIP_W + 0.245
        self.height = round(self.qb_cut + CUT + 0.2 + 0.145, 3)

        # implant boundaries between the diffusions they dope
        self.n_to_p = self.access + STRIP_W + 0.31
        self.p_to_n = self.pmos + STRIP_W + 0.305

        # VSSA rail in metal 1 between the tap rail and the bitline pads
        self.rail_low = TAP_RAIL + 0.14
        self.rail_high = self.centre(self.access) - PAD_HALF - 0.14

    def centre(self, strip):
        return strip + STRIP_W / 2


def um(value):
    return int(round(value * 1000))


def box(cell, layout, layer, x0, y0, x1, y1):
    index = layout.layer(*LAYERS[layer])
    cell.shapes(index).insert(db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))


def square(cell, layout, layer, x, y, side):
    box(cell, layout, layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def via_block(cell, layout, x0, y0, x1, y1):
    """Fill the overlap of a metal 1 and a metal 2 rectangle with vias, 0.085 inside both."""
    pitch = VIA + 0.17
    columns = int((x1 - x0 - 2 * 0.085 - VIA) / pitch + 1e-9) + 1
    rows = int((y1 - y0 - 2 * 0.085 - VIA) / pitch + 1e-9) + 1
    left = (x0 + x1) / 2 - (columns - 1) * pitch / 2
    low = (y0 + y1) / 2 - (rows - 1) * pitch / 2
    for i in range(columns):
        for j in range(rows):
            square(cell, layout, "via", left + i * pitch, low + j * pitch, VIA)


def label(cell, layout, layer, text, x, y):
    index = layout.layer(*LABELS[layer])
    cell.shapes(index).insert(db.Text(text, db.Trans(um(x), um(y))))


def draw_cell(layout, name, fingers=2, kind="core"):
    """Draw one bit cell: core, dummy, replica_rwl (on RWL) or replica_off (WL at VSS)."""
    frame = Frame(fingers)
    cell = layout.create_cell(name)
    h = frame.height

    def add(layer, x0, y0, x1, y1):
        box(cell, layout, layer, x0, y0, x1, y1)

    def cut(layer, x, y, side=CUT):
        square(cell, layout, layer, x, y, side)

    # wells and implants, reaching past the edges so that neighbours merge
    add("nwell", -0.2, frame.pmos - 0.18, WIDTH + 0.2, h + 0.33)
    add("psdm", -0.13, -0.27, WIDTH + 0.13, 0.27)
    add("nsdm", -0.13, 0.27, WIDTH + 0.13, frame.n_to_p)
    add("psdm", -0.13, frame.n_to_p, WIDTH + 0.13, frame.p_to_n)
    add("nsdm", -0.13, frame.p_to_n, WIDTH + 0.13, h + 0.27)

    # substrate tap on VSS, well tap on VDD, both shared with the mirrored row
    for y in (0, h):
        add("tap", 0, y - 0.145, WIDTH, y + 0.145)
        add("li", 0, y - 0.085, WIDTH, y + 0.085)
        add("met1", 0, y - TAP_RAIL, WIDTH, y + TAP_RAIL)
        for x in (C1, C3):
            cut("licon", x, y)
        for x in (C0, C2, C4):
            cut("mcon", x, y)

    # pull-down strips, the one nearest the pull-ups also holding the access devices
    for strip in frame.nmos:
        y = frame.centre(strip)
        if strip == frame.access:
            add("diff", C0 - 0.135, strip, C4 + 0.135, strip + STRIP_W)
            columns = (C0, C1, C2, C3, C4)
        else:
            add("diff", C1 - 0.135, strip, C3 + 0.135, strip + STRIP_W)
            columns = (C1, C2, C3)
        for x in columns:
            cut("licon", x, y)
    add("diff", C1 - 0.135, frame.pmos, C3 + 0.135, frame.pmos + STRIP_W)
    for x in (C1, C2, C3):
        cut("licon", x, frame.centre(frame.pmos))

    # wordline gates, contacted beside the bitline contacts
    wl_y = frame.wl_cut + CUT / 2
    for gate, contact in ((G1, C0), (G4, C4)):
        add("poly", gate - NFET_L / 2, frame.access - 0.13, gate + NFET_L / 2, wl_y + 0.165)
        add("poly", min(contact - 0.135, gate - NFET_L / 2), wl_y - 0.165, max(contact + 0.135, gate + NFET_L / 2), wl_y + 0.165)
        cut("licon", contact, wl_y)
        add("li", contact - 0.165, wl_y - 0.095, contact + 0.165, wl_y + 0.095)
        cut("mcon", contact, wl_y)
    add("npc", 0, wl_y - 0.185, C0 + 0.185, wl_y + 0.185)
    add("npc", C4 - 0.185, wl_y - 0.185, WIDTH, wl_y + 0.185)

    # gate qb: pull-downs left, pull-up left, contacted above the pull-ups
    split = frame.pmos - 0.13
    qb_y = frame.qb_cut + CUT / 2
    add("poly", G2 - NFET_L / 2, frame.nmos[0] - 0.13, G2 + NFET_L / 2, split)
    add("poly", G2 - PFET_L / 2, split, G2 + PFET_L / 2, qb_y + 0.165)
    cut("licon", G2, qb_y)
    add("npc", G2 - 0.185, qb_y - 0.185, G2 + 0.185, qb_y + 0.185)

    # gate q: pull-downs right, pull-up right, contacted below the pull-downs
    q_y = frame.q_cut + CUT / 2
    add("poly", G3 - 0.135, q_y - 0.165, G3 + 0.135, q_y + 0.165)
    add("poly", G3 - NFET_L / 2, q_y, G3 + NFET_L / 2, split)
    add("poly", G3 - PFET_L / 2, split, G3 + PFET_L / 2, frame.pmos + STRIP_W + 0.13)
    cut("licon", G3, q_y)
    add("npc", G3 - 0.185, q_y - 0.185, G3 + 0.185, q_y + 0.185)

    # node q: a column through every strip, then under the pull-downs to gate q
    top_pad = frame.centre(frame.pmos) + 0.175
    add("li", C1 - 0.085, q_y - 0.085, C1 + 0.085, top_pad)
    add("li", C1 - 0.085, q_y - 0.085, G3 + 0.165, q_y + 0.085)

    # node qb: a column through every strip, then over the pull-ups to gate qb
    low_pad = frame.centre(frame.nmos[0]) - 0.175
    add("li", C3 - 0.085, low_pad, C3 + 0.085, qb_y + 0.085)
    add("li", G2 - 0.165, qb_y - 0.085, C3 + 0.085, qb_y + 0.085)

    # VSSA between the pull-down fingers, onto its own rail in metal 1
    # The sources never reach the tap rail: VSSA and VSS both on the substrate would extract as one net.
    add("li", C2 - 0.085, low_pad, C2 + 0.085, frame.centre(frame.access) + 0.175)
    vssa_y = frame.centre(frame.nmos[0])
    cut("mcon", C2, vssa_y)
    add("met1", 0, frame.rail_low, WIDTH, frame.rail_high)
    add("met1", C2 - 0.115, frame.rail_low, C2 + 0.115, vssa_y + 0.145)

    # VDD between the pull-ups, up to the rail in metal 1
    vdd_y = frame.centre(frame.pmos)
    add("li", C2 - 0.085, vdd_y - 0.175, C2 + 0.085, vdd_y + 0.175)
    cut("mcon", C2, vdd_y)
    add("met1", C2 - 0.115, vdd_y - 0.145, C2 + 0.115, h)

    # bitline contacts up to metal 2, the via inward of the contact
    bl_y = frame.centre(frame.access)
    for x, via in ((C0, V0), (C4, V4)):
        add("li", x - 0.085, bl_y - 0.175, x + 0.085, bl_y + 0.175)
        cut("mcon", x, bl_y)
        add("met1", min(x, via) - 0.16, bl_y - PAD_HALF, max(x, via) + 0.16, bl_y + PAD_HALF)
        cut("via", via, bl_y, VIA)

    # wordline in metal 1; a replica bit's is cut off from the row's
    start = 0.165 if kind.startswith("replica") else 0
    add("met1", start, wl_y - 0.145, WIDTH, wl_y + 0.145)

    if kind == "core":
        for x in (V0, V4):
            add("met2", x - 0.13, bl_y - 0.16, x + 0.13, bl_y + 0.16)

    # dummy: BL pin to VDD above, BLB pin to VSS below, off the column's bitlines
    if kind == "dummy":
        add("met2", V0 - 0.13, bl_y - 0.16, V0 + 0.13, h + 0.16)
        cut("via", V0, h, VIA)
        add("met2", V4 - 0.13, -0.16, V4 + 0.13, bl_y + 0.16)
        cut("via", V4, 0, VIA)

    # replica: qb and BLB tied to VDD, RBL on the left bitline
    if kind.startswith("replica"):
        cut("mcon", C3, qb_y)
        add("met1", C3 - 0.115, qb_y - 0.145, C3 + 0.115, h)
        add("met2", V0 - 0.13, bl_y - 0.16, V0 + 0.13, bl_y + 0.16)
        add("met2", V4 - 0.13, 0, V4 + 0.13, h)
        cut("via", V4, h, VIA)
    if kind == "replica_rwl":
        cut("via", C2, wl_y, VIA)
        add("met2", C2 - 0.13, wl_y - 0.16, C2 + 0.13, wl_y + 0.16)
    if kind == "replica_off":
        cut("via", C3, wl_y, VIA)
        cut("via", C3, 0, VIA)
        add("met2", C3 - 0.13, -0.16, C3 + 0.13, wl_y + 0.16)

    return cell, frame


def placement(column, row, height):
    """Mirror odd columns and odd rows so that neighbours share rails, wells and taps."""
    x = (column + (column % 2)) * WIDTH
    y = (row + (row % 2)) * height
    flip = {(0, 0): db.Trans.R0, (1, 0): db.Trans.M90, (0, 1): db.Trans.M0, (1, 1): db.Trans.R180}
    return db.Trans(um(x), um(y)) * flip[(column % 2, row % 2)]


def bitline_x(column, local_x):
    return (column + 1) * WIDTH - local_x if column % 2 else column * WIDTH + local_x


def row_y(row, local_y, height):
    return (row + 1) * height - local_y if row % 2 else row * height + local_y


def draw_array(layout, fingers):
    core, frame = draw_cell(layout, "icemargin_bitcell", fingers, "core")
    dummy, _ = draw_cell(layout, "icemargin_bitcell_dummy", fingers, "dummy")
    replica_rwl, _ = draw_cell(layout, "icemargin_bitcell_replica_rwl", fingers, "replica_rwl")
    replica_off, _ = draw_cell(layout, "icemargin_bitcell_replica_off", fingers, "replica_off")
    top = layout.create_cell("icemargin_array")
    h = frame.height
    wl_y = frame.wl_cut + CUT / 2

    def add(layer, x0, y0, x1, y1):
        box(top, layout, layer, x0, y0, x1, y1)

    # place storage cells, the replica column (column 16) and the dummy row (row 16)
    for row in range(ROWS + 1):
        for column in range(COLUMNS + 1):
            if row == ROWS and column == COLUMNS:
                continue
            if row == ROWS:
                cell = dummy
            elif column == COLUMNS:
                cell = replica_rwl if row < REPLICA_ON_RWL else replica_off
            else:
                cell = core
            top.insert(db.CellInstArray(cell.cell_index(), placement(column, row, h)))

    # name the storage nodes of cells that the netlist cannot tell apart
    q_point = db.DPoint(C1, frame.q_cut + CUT / 2)
    qb_point = db.DPoint(C3, frame.qb_cut + CUT / 2)
    for column in range(COLUMNS):
        trans = placement(column, ROWS, h).to_dtype(layout.dbu)
        for node, point in (("q", q_point), ("qb", qb_point)):
            where = trans * point
            label(top, layout, "li", f"xdummy_c{column}/{node}", where.x, where.y)
    for row in range(ROWS):
        where = placement(COLUMNS, row, h).to_dtype(layout.dbu) * q_point
        label(top, layout, "li", f"xreplica_r{row}/q", where.x, where.y)

    # draw bitlines over the storage rows only, clear of the dummy row's pins
    # Between the via pads they are narrower, so that a shield's via fits beside them on each substrate tap rail.
    bottom, end = -0.5, ROWS * h - 0.35
    for column in range(COLUMNS):
        for name, local in ((f"BL{column}", B0), (f"BLB{column}", B4)):
            x = bitline_x(column, local)
            add("met2", x - BITLINE_W / 2, bottom, x + BITLINE_W / 2, end)
            label(top, layout, "met2", name, x, bottom + 0.1)
    x = bitline_x(COLUMNS, B0)
    add("met2", x - BITLINE_W / 2, bottom, x + BITLINE_W / 2, end)
    label(top, layout, "met2", "RBL", x, bottom + 0.1)

    # VSS shields on every column edge from BL0 to RBL, tied to each substrate tap rail
    for column in range(COLUMNS + 1):
        x = column * WIDTH
        add("met2", x - SHIELD_W / 2, bottom, x + SHIELD_W / 2, end)
        for boundary in range(0, ROWS, 2):
            y = boundary * h
            square(top, layout, "via", x, y, VIA)
            add("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    # RWL: dummy row's wordline into the corner, down the replica column
    x = bitline_x(COLUMNS, C2)
    y = row_y(ROWS, wl_y, h)
    add("met1", COLUMNS * WIDTH, y - 0.145, x + 0.2, y + 0.145)
    square(top, layout, "via", x, y, VIA)
    add("met2", x - 0.13, row_y(0, wl_y, h) - 0.16, x + 0.13, y + 0.16)

    # supply straps on the left, VSSA outermost so that the footer can abut it
    straps = {"VDD": (-0.73, -0.33), "VSS": (-1.33, -0.93), "VSSA": (-2.73, -1.53)}
    edge = straps["VSSA"][0]
    top_y = (ROWS + 1) * h
    for net, (x0, x1) in straps.items():
        add("met2", x0, bottom, x1, top_y + 0.17)
        label(top, layout, "met2", net, (x0 + x1) / 2, -0.1)

    # wordlines out to the left edge
    for row in range(ROWS + 1):
        y = row_y(row, wl_y, h)
        add("met1", edge, y - 0.145, 0, y + 0.145)
        label(top, layout, "met1", "RWL" if row == ROWS else f"WL{row}", edge + 0.1, y)

    # tap rails onto VSS and VDD
    for boundary in range(ROWS + 2):
        y = boundary * h
        net = "VSS" if boundary % 2 == 0 else "VDD"
        x0, x1 = straps[net]
        add("met1", x0, y - TAP_RAIL, 0, y + TAP_RAIL)
        square(top, layout, "via", (x0 + x1) / 2, y, VIA)

    # each row's VSSA rail onto the VSSA strap through a block of vias
    x0, x1 = straps["VSSA"]
    for row in range(ROWS + 1):
        low, high = sorted((row_y(row, frame.rail_low, h), row_y(row, frame.rail_high, h)))
        add("met1", x0, low, 0, high)
        via_block(top, layout, x0, low, x1, high)

    return top, frame


def bounds(cell):
    area = cell.dbbox()
    return area.width(), area.height()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the icemargin array or its bit cell with klayout.db.")
    parser.add_argument("output", help="GDS file to write")
    parser.add_argument("--fingers", type=int, choices=(1, 2), default=2, help="pull-down fingers a side")
    parser.add_argument("--cell-only", action="store_true", help="draw the bit cell alone")
    args = parser.parse_args(argv)

    layout = db.Layout()
    layout.dbu = 0.001
    if args.cell_only:
        cell, frame = draw_cell(layout, f"icemargin_bitcell_{args.fingers}f", args.fingers)
    else:
        cell, frame = draw_array(layout, args.fingers)

    # report the drawn pitch and the outline
    print(f"cell pitch {WIDTH:.3f} x {frame.height:.3f} um = {WIDTH * frame.height:.2f} um2, "
          f"{args.fingers} pull-down finger(s) a side")
    width, height = bounds(cell)
    print(f"{cell.name}: outline {width:.3f} x {height:.3f} um = {width * height:.1f} um2")

    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
