"""Macro bench decks: the netlists a bench includes, its initial states, and ngspice."""
import functools
import os
import re
import tomllib
from pathlib import Path

from icemargin import solver
from icemargin.control_netlist import read_cell_library
from icemargin.macro_stimulus import COLUMNS, INPUTS, OUTPUTS, ROWS, BenchError

ROOT = Path(__file__).resolve().parent.parent
CONTROL_NETLIST = ROOT / "build" / "control" / "icemargin_control.spice"
MACRO_NETLIST = ROOT / "spice" / "icemargin_macro.spice"
LIMITS = ROOT / "signoff" / "icemargin.limits.toml"
KIT_CELLS = ROOT / "build" / "control" / "kit_cells.spice"

# Wire capacitance at the kit's high and low interconnect corners against nominal: a met2 line
# at minimum spacing over substrate in the kit's OpenRCX rules (max, nom and min), 1.088 and
# 0.893 times nominal, the widest spread of the dense met1 and met2 wires that the array uses.
WIRE_SCALE = {"high": 1.09, "low": 0.89, "typical": 1.0}

SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
               "f": 1e-15, "a": 1e-18}

# kit flip-flops whose state a bench may set, by the slave latch's two nodes
# In dfrtp_1 the output inverter reads a_1283_21#, which the slave latch holds opposite a_1108_47#.
FLOP_STATE_NODES = {"sky130_fd_sc_hd__dfrtp_1": ("a_1108_47#", "a_1283_21#")}


def environment():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
               if not os.environ.get(name)]
    if missing:
        raise BenchError(f"run this bench through signoff: {', '.join(missing)} not set")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise BenchError(f"{name} names a missing file {os.environ[name]}")
    for path in (CONTROL_NETLIST, KIT_CELLS):
        if not path.is_file():
            raise BenchError(f"no {path}: run make control first")
    return Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"]


def bench_cells(run_dir):
    """Write the extracted kit cells that the bench itself uses and the control netlist lacks."""
    defined = set(re.findall(r"^\.subckt\s+(\S+)", CONTROL_NETLIST.read_text(), re.M | re.I))
    library = read_cell_library(KIT_CELLS)
    text = ["* bench cells, extracted from the kit's layouts"]
    for name in ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1"):
        if name in defined:
            continue
        if name not in library:
            raise BenchError(f"{name} is missing from {KIT_CELLS}")
        text.append(library[name][1])
    path = run_dir / "bench_cells.spice"
    path.write_text("\n".join(text) + "\n")
    return path


# wire capacitance by corner

def passives(corner, limits=LIMITS):
    """The corner's passives setting in the locked limits: high, low or typical."""
    path = Path(limits)
    if not path.is_file():
        raise BenchError(f"no limits file {path} to take the corner's passives from")
    corners = {entry["name"]: entry for entry in tomllib.loads(path.read_text()).get("corner", [])}
    if corner not in corners:
        raise BenchError(f"corner {corner} is not in {path}")
    entry = corners[corner]
    setting = entry.get("cap", "typical")
    if setting != entry.get("res", setting):
        raise BenchError(f"corner {corner} sets res and cap apart, which one wire factor cannot follow")
    if setting not in WIRE_SCALE:
        raise BenchError(f"corner {corner} sets cap = {setting!r}, which has no wire factor")
    return setting


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise BenchError(f"cannot read the capacitance {text!r}")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2) or "", 1.0)


def scale_capacitors(text, factor):
    """Every capacitor element of a netlist with its value times factor; returns the text and the count."""
    lines = []
    count = 0
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "cC" and not line.startswith(("*", "+", ".")):
            if len(fields) < 4:
                raise BenchError(f"capacitor line with no value: {line}")
            value = spice_number(fields[3])
            fields[3] = f"{value * factor:.6e}"
            line = " ".join(fields)
            count += 1
        lines.append(line)
    return "\n".join(lines) + "\n", count


def wire_scaled(run_dir, corner, paths):
    """Copies of the netlists with their wire capacitance at the corner's passives; the originals at typical."""
    setting = passives(corner)
    factor = WIRE_SCALE[setting]
    if factor == 1.0:
        return [Path(path) for path in paths], setting, factor
    copies = []
    for path in paths:
        path = Path(path)
        text, count = scale_capacitors(path.read_text(errors="replace"), factor)
        copy = run_dir / f"{path.stem}_wires_{setting}.spice"
        copy.write_text(text)
        print(f"{path.name}: {count} wire capacitors scaled by {factor}", flush=True)
        copies.append(copy)
    return copies, setting, factor


# inner node names

@functools.lru_cache(maxsize=None)
def array_separator():
    """Return the separator of the array's inner node names in the netlist that signoff supplies.

    The extracted array is flat, with x1/n written as x1_n; its schematic keeps the cells as subcircuits.
    """
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text(errors="replace")
    body = re.search(r"^\.subckt\s+icemargin_array\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if body is None:
        raise BenchError(f"no icemargin_array in {os.environ['SIGNOFF_NETLIST']}: list it in the bench's cells")
    if re.search(r"\bxcell_r0_c0_q\b", body.group(1)):
        return "_"
    if re.search(r"^xcell_r0_c0\s", body.group(1), re.M | re.I):
        return "."
    raise BenchError("the array netlist names neither xcell_r0_c0_q nor xcell_r0_c0")


def cell_nodes(row, column):
    base = f"xdut.xarray.xcell_r{row}_c{column}"
    return f"{base}{array_separator()}q", f"{base}{array_separator()}qb"


def flop_of(net, netlist=CONTROL_NETLIST, library_path=KIT_CELLS):
    """The instance and kit cell of the control flip-flop whose Q drives net."""
    library = read_cell_library(library_path)
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x") or fields[-1] not in FLOP_STATE_NODES:
            continue
        ports = library[fields[-1]][0]
        nodes = dict(zip(ports, fields[1:-1]))
        if nodes.get("Q") == net:
            return fields[0], fields[-1]
    raise BenchError(f"no flip-flop of a known kind drives {net} in {netlist}")


def flop_conditions(states, vdd, netlist=CONTROL_NETLIST):
    """.ic lines that set control flip-flops, given as {Q net: 0 or 1}."""
    lines = []
    for net, value in states.items():
        instance, kind = flop_of(net, netlist)
        held, inverse = FLOP_STATE_NODES[kind]
        base = f"xdut.xcontrol.{instance}"
        lines.append(f".ic v({base}.{held})={vdd * value:.3f} v({base}.{inverse})={vdd * (1 - value):.3f} "
                     f"v(xdut.xcontrol.{net.lower()})={vdd * value:.3f}")
    return lines


def idle_conditions(vdd):
    """.ic lines that start the supplies and the decoder at their idle levels.

    Without an operating point every other node starts at 0 V. The supplies then step at the first
    time point, and the wordline drivers, whose inputs start low, lift every wordline until their
    pre-inverters have risen, and the data lines start low and pull the selected bitlines with them.
    Awake this settles before the first edge, but in sleep the charge it couples into the floating
    VSSA stays there.
    """
    lines = [f".ic v(vdd_macro)={vdd:.3f} v(vdd_drive)={vdd:.3f}"]

    # data lines and amplifier nodes, precharged before the sleep and joined to the bitlines
    for bit in range(8):
        lines.append(f".ic v(xdut.dl{bit})={vdd:.3f} v(xdut.dlb{bit})={vdd:.3f} "
                     f"v(xdut.xsense_b{bit}.sense_dl)={vdd:.3f} v(xdut.xsense_b{bit}.sense_dlb)={vdd:.3f}")
    rows = [f"row{row}" for row in range(ROWS)] + ["rowr"]
    lines += [f".ic v(xdut.xdecoder.{row}_sel)=0 v(xdut.xdecoder.{row}_sel_n)={vdd:.3f}" for row in rows]
    lines.append(".ic " + " ".join(f"v(xdut.xdecoder.pre_{group}{code}_n)={vdd:.3f}"
                                   for group in ("low", "high") for code in range(4))
                 + f" v(xdut.xdecoder.pre_replica_n)={vdd:.3f}")
    return lines


def initial_conditions(state, vdd, solved=None):
    """Cells, dummy row, replica bits, bitlines and output latches.

    Awake, a cell's nodes sit at the rails and the bitlines at VDD. With solved, the sleep solve's
    node voltages by their names in the array netlist, every one of those nodes starts where the
    sleeping array holds it, because a 0 node starts at VSSA's bias, not at VSS.
    """
    solved = solved or {}
    separator = array_separator()

    def start(local, default):
        return solved.get(local, default)

    lines = []
    for (row, column), bit in sorted(state.bits.items()):
        q, qb = cell_nodes(row, column)
        base = f"xcell_r{row}_c{column}{separator}"
        lines.append(f".ic v({q})={start(base + 'q', vdd * bit):.4f} v({qb})={start(base + 'qb', vdd * (1 - bit)):.4f}")
    for column in range(COLUMNS):
        base = f"xdummy_c{column}{separator}"
        lines.append(f".ic v(xdut.xarray.{base}q)={start(base + 'q', vdd):.4f} "
                     f"v(xdut.xarray.{base}qb)={start(base + 'qb', 0.0):.4f}")
        lines.append(f".ic v(xdut.bl{column})={start(f'bl{column}', vdd):.4f} "
                     f"v(xdut.blb{column})={start(f'blb{column}', vdd):.4f}")

    # replica bits hold 0 against their qb tied to VDD
    for row in range(ROWS):
        base = f"xreplica_r{row}{separator}q"
        lines.append(f".ic v(xdut.xarray.{base})={start(base, 0.0):.4f}")
    lines.append(f".ic v(xdut.rbl)={start('rbl', vdd):.4f}")
    for bit in range(8):
        base = f"xdut.xsense_b{bit}"
        lines.append(f".ic v({base}.hold)=0 v({base}.hold_b)={vdd:.3f}")
    return lines


# deck

SAVED = (["clk", "pch_n", "wlen", "wren", "sae", "rwl", "sel", "sel_n", "tap", "last", "vssa"]
         + [f"ra{i}" for i in range(1, 5)] + [f"wl{r}" for r in range(ROWS)]
         + [f"wd{i}" for i in range(8)] + [f"dl{i}" for i in range(8)] + [f"dlb{i}" for i in range(8)])


def vector_expression(name):
    if name == "clk":
        return "v(clk)"
    return f"v(xdut.{name})"


def write_deck(run_dir, name, stimulus, state, measure_times, vdd, corner, extra_conditions=(), solved=None):
    header = os.environ["SIGNOFF_HEADER"]
    settings = solver.settings()
    netlists, setting, factor = wire_scaled(
        run_dir, corner, [os.environ["SIGNOFF_NETLIST"], CONTROL_NETLIST, MACRO_NETLIST])
    cells = bench_cells(run_dir)
    lines = [
        f"* icemargin macro bench {name}",
        f".include {header}",
        *[f".include {path}" for path in netlists[:2]],
        f".include {cells}",
        f".include {netlists[2]}",
        "",
        f"* wire capacitance at {setting} passives, {factor} times nominal",
        "",
        "* supplies, the macro apart from the drivers",
        f"vmacro vdd_macro 0 {vdd}",
        f"vdrive vdd_drive 0 {vdd}",
        "",
        "* inputs through kit buffers",
    ]
    for pin in INPUTS:
        lines.append(f"vsource_{pin.lower()} source_{pin.lower()} 0 {stimulus.pwl(pin)}")
        lines.append(f"xbuffer_{pin.lower()} source_{pin.lower()} 0 0 vdd_drive vdd_drive {pin.lower()} "
                     "sky130_fd_sc_hd__buf_2")
    lines += ["", "* output loads, an inverter and 25 um of wire each"]
    for pin in OUTPUTS:
        lines.append(f"xload_{pin.lower()} {pin.lower()} 0 0 vdd_drive vdd_drive {pin.lower()}_load sky130_fd_sc_hd__inv_1")
        lines.append(f"cwire_{pin.lower()} {pin.lower()} 0 {5 * factor:.4g}f")
    ports = " ".join(p.lower() for p in ["CLK", "RST_N", "EN", "WE", "SLEEP"] + [f"A{i}" for i in range(5)]
                     + [f"D{i}" for i in range(8)] + OUTPUTS + [f"TRIM{i}" for i in range(3)])
    lines += ["", "* macro", f"xdut {ports} vdd_macro 0 icemargin_macro", "", "* stored pattern"]
    lines += initial_conditions(state, vdd, solved)
    lines += list(extra_conditions)

    saves = " ".join(vector_expression(v) for v in SAVED) + " " + " ".join(f"v({q.lower()})" for q in OUTPUTS)
    lets = [f"let {v} = {vector_expression(v)}" for v in SAVED] + [f"let {q.lower()} = v({q.lower()})" for q in OUTPUTS]
    lets.append("let idd = -i(vmacro)")
    names = " ".join(SAVED + [q.lower() for q in OUTPUTS] + ["idd"])
    cell_saves = []
    for row in range(ROWS):
        cell_saves.append("save " + " ".join(f"v({node})" for column in range(COLUMNS)
                                             for node in cell_nodes(row, column)))
    measures = []
    for label, when in measure_times:
        for row in range(ROWS):
            for column in range(COLUMNS):
                for node in cell_nodes(row, column):
                    tag = f"{label}_r{row}_c{column}_{re.split(r'[._]', node)[-1]}"
                    measures.append(f"meas tran {tag} find v({node}) at={when:.5e}")
    lines += [
        "",
        f"* solver settings: {settings['name']} (icemargin.solver)",
        settings["options"],
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "* Print time to 12 digits, because steps near edges are as short as 30 fs at 1 us",
        "option numdgt=12",
        f"save {saves} i(vmacro)",
        *cell_saves,
        "* Start from the .ic states without an operating point. At the cold corners the operating point",
        "* took over 2 minutes of gmin stepping, and RST_N holds the logic for 7 ns while the rest settles.",
        "* An operating point with the sleeping array's nodes held ran gmin stepping for over 10 minutes",
        "* at ff_1v98_m40, so a bench that starts asleep sets the supplies and the decoder as well.",
        f"tran 0.1n {stimulus.stop:.5e} 0 {settings['max_step']} uic",
        "",
        "* cell states",
        *measures,
        "",
        "* waveforms",
        *lets,
        f"wrdata waves.txt {names}",
        "rusage all",
        "quit 0",
        ".endc",
        ".end",
        "",
    ]
    deck = run_dir / f"{name}.sp"
    deck.write_text("\n".join(lines))
    return deck


def run_ngspice(run_dir, deck):
    # A failed operating point goes on as a transient one, which leaves latches where it lands.
    return solver.run(run_dir, deck, BenchError, ("IC on non-existent node", "Transient op started"))


def read_measures(text, label):
    values = {}
    for match in re.finditer(rf"^({label}_r\d+_c\d+_qb?)\s*=\s*(\S+)", text, re.M):
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise BenchError(f"cell measure {match.group(1)} reads '{match.group(2)}'") from None
    missing = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            for node in ("q", "qb"):
                if f"{label}_r{row}_c{column}_{node}" not in values:
                    missing.append(f"r{row} c{column} {node}")
    if missing:
        raise BenchError(f"{len(missing)} cell measures missing at {label}, first {missing[0]}")
    return values
