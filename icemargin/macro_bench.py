"""Macro benches on transistors."""
import sys

from icemargin import sleep_solve, solver, waveform
from icemargin.macro_deck import environment, flop_conditions, idle_conditions, read_measures, run_ngspice, write_deck
from icemargin.macro_score import check_cells, footer_drop, read_timing, score, sequence_figures
from icemargin.macro_stimulus import (FIRST_ACCESS, INIT_EDGES, PERIOD, RESET_RELEASE, WAKE_EDGE, ArrayState,
                                      BenchError, Cycle, Stimulus, as_expected, checkerboard_cycles,
                                      readwrite_cycles, readwrite_pattern, schedule, supply_current_cycles,
                                      toggle_cycles)

SPLIT_MINIMUM_MV = 90.0

# VSSA's charging current, C dV/dt, when the sleep window opens, 100 ns after the bench's start
SLEEP_SETTLED_NA = 0.5
SLEEP_SLOPE_WINDOW = (100e-9, 300e-9)

# control registers of a bench that starts asleep: reset released, asleep, no access
ASLEEP_FLOPS = {"reset_sync_0": 1, "reset_sync_1": 1, "sleep_q": 1, "access_q": 0}


# one run of a cycle list

def simulate(name, cycles, state, trim_code, late_inputs, run_dir, vdd, corner, stop_after=None, asleep=None):
    """Run the cycles and return the waveform table, the ngspice log, and the edges of every cycle.

    With asleep, a dict of the solved sleep bias, the bench starts asleep with the clock stopped,
    wakes on the first edge, and runs the cycles from the next one.
    """
    stimulus = Stimulus(vdd, trim_code)
    measure_times = []
    conditions = []
    solved = None
    if asleep is None:
        edges = [FIRST_ACCESS + PERIOD * index for index in range(len(cycles))]
        first_edges = list(INIT_EDGES)
        stimulus.set_level("RST_N", RESET_RELEASE, 1)
        previous_edge = INIT_EDGES[-1]
        measure_times.append(("start", FIRST_ACCESS))
    else:
        edges = [WAKE_EDGE + PERIOD * (index + 1) for index in range(len(cycles))]
        first_edges = [WAKE_EDGE]
        stimulus.set_level("RST_N", 0.0, 1)
        stimulus.set_level("SLEEP", 0.0, 1)
        stimulus.set_level("SLEEP", WAKE_EDGE - PERIOD / 2, 0)
        previous_edge = WAKE_EDGE
        measure_times += [("start", SLEEP_SLOPE_WINDOW[0]), ("wake", WAKE_EDGE - 0.1e-9)]
        conditions = (flop_conditions(ASLEEP_FLOPS, vdd) + idle_conditions(vdd)
                      + [f".ic v(xdut.vssa)={asleep['vssa']:.5f}"])
        solved = asleep
    stop = edges[-1] + (stop_after if stop_after is not None else PERIOD + 0.5e-9)
    stimulus.clock(first_edges + edges, stop)
    schedule(stimulus, cycles, edges, late_inputs, previous_edge)

    measure_times.append(("end", stop - 0.1e-9))
    deck = write_deck(run_dir, name, stimulus, state, measure_times, vdd, corner, conditions, solved)
    log = run_ngspice(run_dir, deck)
    table = waveform.read_table(run_dir / "waves.txt")
    return table, log, edges


def trim_read(code, run_dir, vdd, corner):
    """One read of word 31 from .ic states at the given code; returns its split in mV."""
    data = 0x96
    state = ArrayState(lambda r, c: (r + c) % 2)
    state.write(31, data)
    cycles = [Cycle("read", 31)]
    table, log, edges = simulate(f"trim_code{code}", cycles, state, code, True, run_dir, vdd, corner,
                                 stop_after=8e-9)
    problems = check_cells(read_measures(log, "start"), "start", vdd)
    if problems:
        raise BenchError(f"code {code}: {problems[0]} ({len(problems)} in all)")
    bits = [(data >> bit) & 1 for bit in range(8)]
    split, sense = waveform.split_mv(table, bits, vdd, edges[0], edges[0] + 8e-9)
    print(f"trim code {code}: split {split:.1f} mV at {sense * 1e9:.3f} ns", flush=True)
    return split


def trim_search(run_dir, vdd, corner):
    return waveform.trim_search(lambda code: trim_read(code, run_dir, vdd, corner), SPLIT_MINIMUM_MV)


# sleep

def sleep_bias(run_dir, vdd, state):
    """VSSA, bitline and RBL voltages of the array asleep in the given state, from the sleep solve."""
    return sleep_solve.solve(run_dir, vdd, state.bits)


def sleep_figures(table, log, state, vdd, solved):
    """Cells held through the sleep, and VSSA settled when the sleep window opened."""
    problems = check_cells(read_measures(log, "wake"), "wake", vdd, state,
                           waveform.value_at(table["time"], waveform.signal(table, "vssa"), WAKE_EDGE - 0.1e-9))
    for line in problems[:20]:
        print(f"miss: {line}", flush=True)
    rate = waveform.slope(table, "vssa", *SLEEP_SLOPE_WINDOW)
    charging = abs(rate) * solved["vssa_cap_f"] * 1e9
    print(f"VSSA {solved['vssa'] * 1e3:.1f} mV, C dV/dt {charging:.4f} nA with C {solved['vssa_cap_f'] * 1e12:.3f} pF "
          f"when the sleep window opened", flush=True)
    if charging > SLEEP_SETTLED_NA:
        raise BenchError(f"VSSA was still charging at {charging:.3f} nA when the sleep window opened, "
                         f"above {SLEEP_SETTLED_NA} nA")
    return len(problems), {"vssa_bias_mv": solved["vssa"] * 1e3, "vssa_charging_na": charging}


# benches

def run_macro(name, run_dir, vdd, corner):
    code, split, tried = trim_search(run_dir, vdd, corner)
    print(f"trim search picked code {code} ({split:.1f} mV)", flush=True)

    asleep = None
    if name == "readwrite":
        cycles = readwrite_cycles()
        state = ArrayState(readwrite_pattern())
        late = True
        asleep = sleep_bias(run_dir, vdd, state)
    elif name in ("checkerboard", "checkerboard_inverse"):
        inverse = name == "checkerboard_inverse"
        cycles = checkerboard_cycles(inverse)
        state = ArrayState(lambda r, c: 1 - (((r + c) % 2) != inverse))
        late = False
    elif name == "supply_current":
        cycles = toggle_cycles() + supply_current_cycles()
        state = ArrayState(lambda r, c: (r + c) % 2)
        late = True
    else:
        raise BenchError(f"unknown bench {name}")

    start_state = ArrayState(lambda r, c: 0)
    start_state.bits = dict(state.bits)
    table, log, edges = simulate(name, cycles, start_state, code, late, run_dir, vdd, corner, asleep=asleep)
    floor = 0.0
    if asleep is not None:
        floor = waveform.value_at(table["time"], waveform.signal(table, "vssa"), SLEEP_SLOPE_WINDOW[0])
    problems = check_cells(read_measures(log, "start"), "start", vdd, floor=floor)
    if problems:
        raise BenchError(f"{problems[0]} ({len(problems)} in all)")

    figures = {"code": code, "split_mv": round(split, 2)}
    sleep_errors = 0
    if asleep is not None:
        sleep_errors, sleep = sleep_figures(table, log, state, vdd, asleep)
        figures.update({key: round(value, 4) for key, value in sleep.items()})

    errors, reads, windows = score(table, read_measures(log, "end"), [as_expected(c) for c in cycles], edges,
                                   state, vdd)
    for line in errors[:20]:
        print(f"miss: {line}", flush=True)
    figures["bit_errors"] = len(errors) + sleep_errors
    if asleep is not None:
        after_wake = [line for line in errors if line.startswith(("cycle 0 ", "cycle 1 "))]
        figures["sleep_errors"] = sleep_errors + len(after_wake)
    if name.startswith("checkerboard"):
        times = waveform.access_times_ns(table, reads, vdd)
        if not times:
            raise BenchError("no read changed a bit, so no access time was taken")
        figures["access_ns"] = round(max(times), 4)
    if name == "supply_current":
        toggled = len(toggle_cycles())
        figures["idd_toggle_ua"] = round(waveform.average_current_ua(table, "idd", edges[0], edges[toggled]), 3)
        figures["idd_ua"] = round(waveform.average_current_ua(table, "idd", edges[toggled], edges[-1] + PERIOD), 3)
    for key, value in sequence_figures(table, windows, vdd).items():
        figures[key] = round(value, 4)
    for key, value in read_timing(table, windows, vdd).items():
        figures[key] = round(value, 4)
    for key, value in footer_drop(table, windows).items():
        figures[key] = round(value, 3)
    return figures


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m icemargin.macro_bench BENCH", file=sys.stderr)
        return 2
    name = argv[1]

    def compute():
        run_dir, vdd, corner = environment()
        print(f"{name} at {corner}, VDD {vdd} V", flush=True)
        if name != "trim":
            return run_macro(name, run_dir, vdd, corner)
        code, split, tried = trim_search(run_dir, vdd, corner)
        return {"code": code, "split_mv": round(split, 2)}

    return solver.report(name, compute, (BenchError, waveform.WaveformError, waveform.NoCodeMeets))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
