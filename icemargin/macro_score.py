"""Macro bench scoring: stored cells, Q, and the access sequence."""
from icemargin import waveform
from icemargin.macro_stimulus import COLUMNS, PERIOD, ROWS, BenchError

ACCESS_CHECK = 5e-9
BEFORE_EDGE = 0.2e-9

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


def check_cells(values, label, vdd, state=None, floor=0.0):
    """Mid-rail cells, and cells that differ from the expected state.

    floor is the cells' source rail, VSSA, which sits at its retention bias in sleep; the levels
    are taken between it and VDD.
    """
    if not 0.0 <= floor < vdd / 2:
        raise BenchError(f"the cells' source rail at {floor:.3f} V leaves no room to tell their levels")
    problems = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            q = waveform.logic_level(values[f"{label}_r{row}_c{column}_q"] - floor, vdd - floor)
            qb = waveform.logic_level(values[f"{label}_r{row}_c{column}_qb"] - floor, vdd - floor)
            if q is None or qb is None or q == qb:
                problems.append(f"{label}: cell r{row} c{column} sits mid-rail or unresolved")
                continue
            if state is not None and (row, column) not in state.unknown and q != state.bits[(row, column)]:
                problems.append(f"{label}: cell r{row} c{column} holds {q}, expected {state.bits[(row, column)]}")
    return problems


def score(table, cell_values, cycles, edges, state, vdd):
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
    errors += check_cells(cell_values, "end", vdd, state)
    return errors, reads, windows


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


def read_timing(table, windows, vdd):
    """Wordline to SAE in every read, the slowest printed with the read it came from."""
    reads = [(start, stop, cycle) for start, stop, cycle in windows if cycle.kind == "read"]
    if not reads:
        return {}
    values = waveform.wordline_to_sae_ns(table, [f"wl{cycle.word >> 1}" for _, _, cycle in reads], "sae",
                                         [(start, stop) for start, stop, _ in reads], vdd)
    worst = max(range(len(values)), key=values.__getitem__)
    start, _, cycle = reads[worst]
    print(f"wordline to SAE {values[worst]:.4f} ns at most, in {access_label(cycle, start)}; "
          f"at least {min(values):.4f} ns", flush=True)
    return {"wl_to_sae_ns": values[worst]}


def footer_drop(table, windows):
    """Highest VSSA over the accesses, in mV, with the access it came from."""
    if not windows:
        raise BenchError("no access to measure the footer drop in")
    peaks = [waveform.peak(table, "vssa", start, stop) for start, stop, _ in windows]
    worst = max(range(len(peaks)), key=peaks.__getitem__)
    start, _, cycle = windows[worst]
    print(f"footer drop {peaks[worst] * 1e3:.2f} mV at most, in {access_label(cycle, start)}", flush=True)
    return {"footer_drop_mv": peaks[worst] * 1e3}
