"""Macro benches on transistors."""
import functools
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from icemargin import waveform
from icemargin.control_netlist import read_cell_library

ROOT = Path(__file__).resolve().parent.parent
CONTROL_NETLIST = ROOT / "build" / "control" / "icemargin_control.spice"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

ROWS = 16
COLUMNS = 16
PERIOD = 20e-9
EDGE = 100e-12
RESET_RELEASE = 2e-9
INIT_EDGES = (1e-9, 3e-9, 5e-9)
FIRST_ACCESS = 7e-9
ACCESS_CHECK = 5e-9
BEFORE_EDGE = 0.2e-9
LATE_INPUT = 0.5e-9
SPLIT_MINIMUM_MV = 90.0

INPUTS = (["CLK", "RST_N", "EN", "WE"] + [f"A{i}" for i in range(5)] + [f"D{i}" for i in range(8)]
          + [f"TRIM{i}" for i in range(3)])
OUTPUTS = [f"Q{i}" for i in range(8)]

READWRITE_WORDS = [(0, 0x55), (1, 0xAA), (2, 0x33), (4, 0xCC), (8, 0x0F), (16, 0xF0), (31, 0x96)]


class BenchError(RuntimeError):
    pass


# word and cell mapping

def cell_of(word, bit):
    return word >> 1, 2 * bit + (word & 1)


def checkerboard_word(word, inverse=False):
    row, a0 = word >> 1, word & 1
    ones = (row + a0) % 2 == 1
    return 0xFF if ones != inverse else 0x00


class ArrayState:
    """Expected contents of every cell, as the stored value of node q."""

    def __init__(self, pattern):
        self.bits = {(r, c): pattern(r, c) for r in range(ROWS) for c in range(COLUMNS)}
        self.unknown = set()

    def write(self, word, data):
        for bit in range(8):
            self.bits[cell_of(word, bit)] = (data >> bit) & 1
        self.unknown.difference_update(cell_of(word, bit) for bit in range(8))

    def read(self, word):
        if any(cell_of(word, bit) in self.unknown for bit in range(8)):
            return None
        return sum(self.bits[cell_of(word, bit)] << bit for bit in range(8))

    def forget(self, word):
        self.unknown.update(cell_of(word, bit) for bit in range(8))


# stimulus

class Cycle:
    def __init__(self, kind, word=0, data=0, reset_at=None, label=""):
        self.kind = kind  # "write", "read", "idle"
        self.word = word
        self.data = data
        self.reset_at = reset_at
        self.label = label


class Stimulus:
    """Piecewise-linear levels for every input pin, built cycle by cycle."""

    def __init__(self, vdd, trim_code):
        self.vdd = vdd
        self.points = {name: [(0.0, 0)] for name in INPUTS}
        self.set_level("RST_N", 0.0, 0)
        for bit in range(3):
            self.set_level(f"TRIM{bit}", 0.0, (trim_code >> bit) & 1)

    def set_level(self, name, when, level):
        points = self.points[name]
        if points[-1][0] > when:
            raise BenchError(f"{name} stimulus goes back in time at {when * 1e9:.2f} ns")
        if when == 0.0:
            points[0] = (0.0, level)
            return
        if points[-1][1] != level:
            points.append((when, level))

    def clock(self, edges, stop):
        level_points = [(0.0, 0)]
        for index, edge in enumerate(edges):
            spacing = edges[index + 1] - edge if index + 1 < len(edges) else PERIOD
            level_points += [(edge, 1), (edge + spacing / 2, 0)]
        self.points["CLK"] = level_points
        self.stop = stop

    def pwl(self, name):
        pieces = []
        previous_level = self.points[name][0][1]
        pieces.append((0.0, previous_level))
        for when, level in self.points[name][1:]:
            pieces.append((when, previous_level))
            pieces.append((when + EDGE, level))
            previous_level = level
        text = " ".join(f"{t * 1e9:.4f}n {level * self.vdd:.4f}" for t, level in pieces)
        return f"pwl({text})"


def drive_inputs(stimulus, when, cycle):
    stimulus.set_level("EN", when, 0 if cycle.kind == "idle" else 1)
    stimulus.set_level("WE", when, 1 if cycle.kind == "write" else 0)
    for bit in range(5):
        stimulus.set_level(f"A{bit}", when, (cycle.word >> bit) & 1)
    if cycle.kind == "write":
        for bit in range(8):
            stimulus.set_level(f"D{bit}", when, (cycle.data >> bit) & 1)


# deck

def environment():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
               if not os.environ.get(name)]
    if missing:
        raise BenchError(f"run this bench through signoff: {', '.join(missing)} not set")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise BenchError(f"{name} names a missing file {os.environ[name]}")
    if not CONTROL_NETLIST.is_file():
        raise BenchError(f"no control netlist {CONTROL_NETLIST}: run make control first")
    return Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"]


def bench_cells(run_dir):
    """Write the kit cells the bench itself uses and the control netlist lacks."""
    defined = set(re.findall(r"^\.subckt\s+(\S+)", CONTROL_NETLIST.read_text(), re.M | re.I))
    library = read_cell_library(KIT_CELLS)
    text = ["* bench cells from the kit"]
    for name in ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1"):
        if name in defined:
            continue
        if name not in library:
            raise BenchError(f"{name} is missing from {KIT_CELLS}")
        text.append(library[name][1])
    path = run_dir / "bench_cells.spice"
    path.write_text("\n".join(text) + "\n")
    return path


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


def initial_conditions(state, vdd):
    lines = []
    for (row, column), bit in sorted(state.bits.items()):
        q, qb = cell_nodes(row, column)
        lines.append(f".ic v({q})={vdd * bit:.3f} v({qb})={vdd * (1 - bit):.3f}")
    separator = array_separator()
    for column in range(COLUMNS):
        base = f"xdut.xarray.xdummy_c{column}"
        lines.append(f".ic v({base}{separator}q)={vdd:.3f} v({base}{separator}qb)=0")
        lines.append(f".ic v(xdut.bl{column})={vdd:.3f} v(xdut.blb{column})={vdd:.3f}")

    # replica bits hold 0 against their qb tied to VDD
    for row in range(ROWS):
        lines.append(f".ic v(xdut.xarray.xreplica_r{row}{separator}q)=0")
    lines.append(f".ic v(xdut.rbl)={vdd:.3f}")
    for bit in range(8):
        base = f"xdut.xsense_b{bit}"
        lines.append(f".ic v({base}.hold)=0 v({base}.hold_b)={vdd:.3f}")
    return lines


SAVED = (["clk", "pch_n", "wlen", "wren", "sae", "rwl", "sel", "sel_n", "tap", "last"]
         + [f"ra{i}" for i in range(1, 5)] + [f"wl{r}" for r in range(ROWS)]
         + [f"wd{i}" for i in range(8)] + [f"dl{i}" for i in range(8)] + [f"dlb{i}" for i in range(8)])


def vector_expression(name):
    if name == "clk":
        return "v(clk)"
    if name.startswith("dl"):
        return f"v(xdut.{name})"
    return f"v(xdut.{name})"


def write_deck(run_dir, name, stimulus, state, measure_times, vdd):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    cells = bench_cells(run_dir)
    lines = [
        f"* icemargin macro bench {name}",
        f".include {header}",
        f".include {netlist}",
        f".include {CONTROL_NETLIST}",
        f".include {cells}",
        f".include {ROOT / 'spice' / 'icemargin_macro.spice'}",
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
        lines.append(f"cwire_{pin.lower()} {pin.lower()} 0 5f")
    ports = " ".join(p.lower() for p in ["CLK", "RST_N", "EN", "WE"] + [f"A{i}" for i in range(5)]
                     + [f"D{i}" for i in range(8)] + OUTPUTS + [f"TRIM{i}" for i in range(3)])
    lines += ["", "* macro", f"xdut {ports} vdd_macro 0 icemargin_macro", "", "* stored pattern"]
    lines += initial_conditions(state, vdd)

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
        "* KLU solves this netlist about 1.7 times faster than the sparse default, and gear",
        "* integration damps the ringing that slowed trapezoidal steps at ff_1v98_m40 by about 1.4 times.",
        "* Bypass skips the model of a device whose voltages have not moved, mostly cells that hold their state.",
        "* It cut the device load time of readwrite at tt_1v80_25 by 35%, with every figure within 1 ps and 0.1 mV.",
        "* A truncation tolerance of 10, a 0.1 mV voltage floor and a 10 pA current floor cut readwrite at",
        "* tt_1v80_25 on the routed control netlist by 18%, with every figure within 8 ps and 0.1 mV.",
        ".options klu method=gear bypass=1 trtol=10 vntol=1e-4 abstol=1e-11",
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
        "* Cap the step at 2 ns, a tenth of the clock period, because a 0.2 ns cap forced 100 steps a cycle",
        "* while nothing moved. Edges set their own steps, and readwrite took 3,276 points against 4,865.",
        f"tran 0.1n {stimulus.stop:.5e} 0 2n uic",
        "",
        "* cell states",
        *measures,
        "",
        "* waveforms",
        *lets,
        f"wrdata waves.txt {names}",
        "quit 0",
        ".endc",
        ".end",
        "",
    ]
    deck = run_dir / f"{name}.sp"
    deck.write_text("\n".join(lines))
    return deck


def run_ngspice(run_dir, deck):
    log = deck.with_suffix(".log")
    print(f"running ngspice on {deck.name}", flush=True)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck.name} (exit {result.returncode}); see {log}")
    for fatal in ("Error:", "error on line", "Timestep too small", "singular matrix"):
        if fatal.lower() in text.lower():
            raise BenchError(f"ngspice reported '{fatal}' on {deck.name}; see {log}")
    return text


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


def check_cells(values, label, vdd, state=None):
    """Mid-rail cells, and cells that differ from the expected state."""
    problems = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            q = waveform.logic_level(values[f"{label}_r{row}_c{column}_q"], vdd)
            qb = waveform.logic_level(values[f"{label}_r{row}_c{column}_qb"], vdd)
            if q is None or qb is None or q == qb:
                problems.append(f"{label}: cell r{row} c{column} sits mid-rail or unresolved")
                continue
            if state is not None and (row, column) not in state.unknown and q != state.bits[(row, column)]:
                problems.append(f"{label}: cell r{row} c{column} holds {q}, expected {state.bits[(row, column)]}")
    return problems


# one run of a cycle list

def simulate(name, cycles, state, trim_code, late_inputs, run_dir, vdd, stop_after=None):
    """Run the cycles and return the waveform table, the ngspice log, and the edges of every cycle."""
    stimulus = Stimulus(vdd, trim_code)
    edges = [FIRST_ACCESS + PERIOD * index for index in range(len(cycles))]
    stop = edges[-1] + (stop_after if stop_after is not None else PERIOD + 0.5e-9)
    stimulus.clock(list(INIT_EDGES) + edges, stop)
    stimulus.set_level("RST_N", RESET_RELEASE, 1)

    # schedule inputs, late after the previous edge or half a cycle ahead
    previous_edge = INIT_EDGES[-1]
    for edge, cycle in zip(edges, cycles):
        when = previous_edge + LATE_INPUT if late_inputs else max(edge - PERIOD / 2, previous_edge + LATE_INPUT)
        drive_inputs(stimulus, when, cycle)
        if cycle.reset_at is not None:
            stimulus.set_level("RST_N", edge + cycle.reset_at[0], 0)
            stimulus.set_level("RST_N", edge + cycle.reset_at[1], 1)
        previous_edge = edge

    measure_times = [("start", FIRST_ACCESS), ("end", stop - 0.1e-9)]
    deck = write_deck(run_dir, name, stimulus, state, measure_times, vdd)
    log = run_ngspice(run_dir, deck)
    table = waveform.read_table(run_dir / "waves.txt")
    return table, log, edges


def trim_read(code, run_dir, vdd):
    """One read of word 31 from .ic states at the given code; returns its split in mV."""
    data = 0x96
    state = ArrayState(lambda r, c: (r + c) % 2)
    state.write(31, data)
    cycles = [Cycle("read", 31)]
    table, log, edges = simulate(f"trim_code{code}", cycles, state, code, True, run_dir, vdd, stop_after=8e-9)
    problems = check_cells(read_measures(log, "start"), "start", vdd)
    if problems:
        raise BenchError(f"code {code}: {problems[0]} ({len(problems)} in all)")
    bits = [(data >> bit) & 1 for bit in range(8)]
    split, sense = waveform.split_mv(table, bits, vdd, edges[0], edges[0] + 8e-9)
    print(f"trim code {code}: split {split:.1f} mV at {sense * 1e9:.3f} ns", flush=True)
    return split


def trim_search(run_dir, vdd):
    return waveform.trim_search(lambda code: trim_read(code, run_dir, vdd), SPLIT_MINIMUM_MV)


# scoring

def score(table, log, cycles, edges, state, vdd):
    """Return Q errors, cell errors, the reads for access time, and the access windows."""
    errors = []
    checks = []
    reads = []
    windows = []
    last_read = None
    for index, (edge, cycle) in enumerate(zip(edges, cycles)):
        next_edge = edge + PERIOD
        if cycle.reset_at is not None:
            if cycle.kind == "write":
                state.forget(cycle.word)
            last_read = None
            continue
        if cycle.kind == "write":
            state.write(cycle.word, cycle.data)
            windows.append((edge, next_edge, cycle))
        elif cycle.kind == "read":
            expected = state.read(cycle.word)
            if expected is None:
                raise BenchError(f"cycle {index} reads word {cycle.word}, whose contents the bench does not know")
            checks.append((edge + ACCESS_CHECK, expected, f"cycle {index} read {cycle.word}"))
            reads.append((edge, expected, next_edge))
            windows.append((edge, next_edge, cycle))
            last_read = expected
        if last_read is not None and cycle.kind != "read":
            checks.append((edge + ACCESS_CHECK, last_read, f"cycle {index} {cycle.kind}, Q holds"))
        if last_read is not None:
            checks.append((next_edge - BEFORE_EDGE, last_read, f"cycle {index} before the next edge"))
    errors += waveform.q_errors(table, checks, vdd)
    errors += check_cells(read_measures(log, "end"), "end", vdd, state)
    return errors, reads, windows


# Gate levels at which the devices start to conduct. Each lies below the threshold of a 0.42/0.15
# device at 100 nA a square and |Vds| at the supply, at every process from 1.62 V to 1.98 V and
# -40 C to 85 C: nfet_01v8 is lowest at 0.44 V (sf, 1.98 V, 85 C) and pfet_01v8 at 0.32 V (fs,
# 1.98 V, 85 C), from DC sweeps of the kit's models.
NFET_THRESHOLD_V = 0.40
PFET_THRESHOLD_V = 0.30

# separation floors
SEPARATION_FLOORS_NS = {
    # RA, SEL and WD settled before the decoder is enabled, with room for the routed control netlist's wires
    "settle_to_wlen_ns": 0.05,
    # SEL and WD settled before the write drivers pull, with the same room
    "settle_to_wren_ns": 0.05,
    # precharge fully off before any wordline conducts, with room for the extracted array's wire loads
    "pch_off_to_wl_ns": 0.05,
    # every wordline and RWL off before the precharge conducts, with the same room
    "wl_off_to_pch_ns": 0.05,
}

LAUNCHED = [f"ra{i}" for i in range(1, 5)] + ["sel", "sel_n"] + [f"wd{i}" for i in range(8)]
WORDLINES = [f"wl{row}" for row in range(ROWS)] + ["rwl"]


def access_label(cycle, start):
    return f"the {cycle.kind} of word {cycle.word} at {start * 1e9:.2f} ns"


def sequence_figures(table, windows, vdd):
    """Separations of the access sequence, smallest over the accesses, held to their floors."""
    spans = [(start, stop) for start, stop, _ in windows]
    labels = [access_label(cycle, start) for start, _, cycle in windows]
    writes = [index for index, (_, _, cycle) in enumerate(windows) if cycle.kind == "write"]
    thresholds = (NFET_THRESHOLD_V, PFET_THRESHOLD_V)

    # measure every access
    separations = {}
    pairs = waveform.precharge_separations_ns(table, WORDLINES, "pch_n", spans, vdd, *thresholds)
    separations["pch_off_to_wl_ns"] = ([pair[0] for pair in pairs], labels)
    separations["wl_off_to_pch_ns"] = ([pair[1] for pair in pairs], labels)
    separations["settle_to_wlen_ns"] = (
        waveform.settle_to_enable_ns(table, LAUNCHED, "wlen", spans, vdd, *thresholds), labels)
    if writes:
        separations["settle_to_wren_ns"] = (
            waveform.settle_to_enable_ns(table, LAUNCHED, "wren", [spans[i] for i in writes], vdd, *thresholds),
            [labels[i] for i in writes])

    # take the smallest and hold it to its floor
    figures = {}
    below = []
    for name in ("settle_to_wlen_ns", "settle_to_wren_ns", "pch_off_to_wl_ns", "wl_off_to_pch_ns"):
        if name not in separations:
            continue
        values, where = separations[name]
        worst = min(range(len(values)), key=values.__getitem__)
        floor = SEPARATION_FLOORS_NS[name]
        figures[name] = values[worst]
        print(f"{name} {values[worst]:.4f} ns, floor {floor:.3f} ns, in {where[worst]}", flush=True)
        if values[worst] < floor:
            below.append(f"{name} is {values[worst]:.4f} ns in {where[worst]}, below its floor of {floor:.3f} ns")
    if below:
        raise BenchError("; ".join(below))
    return figures


# benches

def readwrite_cycles():
    cycles = [Cycle("write", word, data, label=f"write {word}") for word, data in READWRITE_WORDS]
    cycles += [Cycle("read", 0), Cycle("read", 1)]

    # read then write the complement, Q must hold through it
    cycles += [Cycle("write", 1, 0x55)]
    cycles += [Cycle("read", word) for word in (2, 4, 8, 16)]

    # reset in the middle of a read, then two ignored edges offering a write
    cycles += [Cycle("read", 31, reset_at=(1.0e-9, 3.0e-9))]
    cycles += [Cycle("write", 4, 0x00, reset_at=None, label="ignored"), Cycle("write", 4, 0x00, label="ignored")]
    cycles += [Cycle("read", 31)]

    # reset in the middle of a write
    cycles += [Cycle("write", 2, 0xCC, reset_at=(1.0e-9, 3.0e-9))]
    cycles += [Cycle("idle"), Cycle("idle")]
    cycles += [Cycle("write", 2, 0x33), Cycle("read", 1), Cycle("read", 4), Cycle("read", 2)]
    return cycles


def readwrite_pattern():
    """Words that are written start at the complement of their first write, the rest checkerboard."""
    first = {}
    for cycle in readwrite_cycles():
        if cycle.kind == "write" and cycle.label != "ignored" and cycle.word not in first:
            first[cycle.word] = cycle.data
    bits = {}
    for word, data in first.items():
        for bit in range(8):
            bits[cell_of(word, bit)] = 1 - ((data >> bit) & 1)
    return lambda r, c: bits.get((r, c), (r + c) % 2)


def run_macro(name, run_dir, vdd):
    code, split, tried = trim_search(run_dir, vdd)
    print(f"trim search picked code {code} ({split:.1f} mV)", flush=True)

    if name == "readwrite":
        cycles = readwrite_cycles()
        state = ArrayState(readwrite_pattern())
        late = True
    elif name in ("checkerboard", "checkerboard_inverse"):
        inverse = name == "checkerboard_inverse"
        cycles = [Cycle("write", w, checkerboard_word(w, inverse)) for w in range(32)]
        cycles += [Cycle("read", w) for w in range(32)]
        state = ArrayState(lambda r, c: 1 - (((r + c) % 2) != inverse))
        late = False
    elif name == "supply_current":
        cycles = []
        for index in range(4):
            word = (5 * index + 3) % 32
            cycles += [Cycle("write", word, 0x5A ^ (0xFF * (index % 2))), Cycle("read", word)]
        state = ArrayState(lambda r, c: (r + c) % 2)
        late = True
    else:
        raise BenchError(f"unknown bench {name}")

    start_state = ArrayState(lambda r, c: 0)
    start_state.bits = dict(state.bits)
    table, log, edges = simulate(name, cycles, start_state, code, late, run_dir, vdd)
    problems = check_cells(read_measures(log, "start"), "start", vdd)
    if problems:
        raise BenchError(f"{problems[0]} ({len(problems)} in all)")

    errors, reads, windows = score(table, log, [_as_expected(c) for c in cycles], edges, state, vdd)
    for line in errors[:20]:
        print(f"miss: {line}", flush=True)
    figures = {"code": code, "split_mv": round(split, 2), "bit_errors": len(errors)}
    if name.startswith("checkerboard"):
        times = waveform.access_times_ns(table, reads, vdd)
        if not times:
            raise BenchError("no read changed a bit, so no access time was taken")
        figures["access_ns"] = round(max(times), 4)
    if name == "supply_current":
        figures["idd_ua"] = round(waveform.average_current_ua(table, "idd", edges[0], edges[-1] + PERIOD), 3)
    for key, value in sequence_figures(table, windows, vdd).items():
        figures[key] = round(value, 4)
    return figures


def _as_expected(cycle):
    if cycle.label == "ignored":
        return Cycle("idle", cycle.word, cycle.data, cycle.reset_at, cycle.label)
    return cycle


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m icemargin.macro_bench BENCH", file=sys.stderr)
        return 2
    name = argv[1]
    try:
        run_dir, vdd, corner = environment()
        print(f"{name} at {corner}, VDD {vdd} V", flush=True)
        if name == "trim":
            try:
                code, split, tried = trim_search(run_dir, vdd)
            except waveform.NoCodeMeets as error:
                print(f"trim: {error}", flush=True)
                return 1
            figures = {"code": code, "split_mv": round(split, 2)}
        else:
            figures = run_macro(name, run_dir, vdd)
    except (BenchError, waveform.WaveformError, waveform.NoCodeMeets) as error:
        print(f"{name} failed: {error}", file=sys.stderr, flush=True)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
