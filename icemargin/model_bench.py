"""Model bench: the model's access time against the extracted transistors."""
import os
import re
import sys
from pathlib import Path

import numpy as np

from icemargin import icarus
from icemargin import macro_bench as macro
from icemargin import macro_deck as deck_writer
from icemargin import macro_score as scoring
from icemargin import macro_stimulus as stimuli
from icemargin import model_fit as fit
from icemargin import solver
from icemargin import waveform
from icemargin.control_netlist import read_cell_library

HEADER_NAME = "icemargin_model_params.svh"
KIT_BENCH_CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__inv_1")
STEP_FS = 1e-15
X_LEVEL = 0.5


class ModelBenchError(RuntimeError):
    pass


def checkerboard(r, c):
    return (r + c) % 2


def log(text):
    print(text, flush=True)


# block runs

def bench_cells(run_dir):
    """Kit buffers and inverters that the fit decks use, less those the control netlist defines."""
    defined = set(re.findall(r"^\.subckt\s+(\S+)", deck_writer.CONTROL_NETLIST.read_text(), re.M | re.I))
    library = read_cell_library(deck_writer.KIT_CELLS)
    text = ["* fit deck cells from the kit"]
    for name in KIT_BENCH_CELLS:
        if name in defined:
            raise ModelBenchError(f"{name} is defined in the control netlist too; the fit decks would clash")
        if name not in library:
            raise ModelBenchError(f"{name} is missing from {deck_writer.KIT_CELLS}")
        text.append(library[name][1])
    path = run_dir / "fit_cells.spice"
    path.write_text("\n".join(text) + "\n")
    return path


def run_deck(run_dir, deck, names):
    before = solver.cpu_seconds()
    text = deck_writer.run_ngspice(run_dir, deck)
    log(f"{deck.name} took {solver.cpu_seconds() - before:.1f} CPU-s")
    return fit.read_measures(text, [name.lower() for name in names])


def fit_blocks(run_dir, vdd):
    """Run the block decks and return the model's parameters."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    cells = bench_cells(run_dir)
    separator = deck_writer.array_separator()
    state = stimuli.ArrayState(checkerboard)
    initial = [line.replace("xdut.", "") for line in deck_writer.initial_conditions(state, vdd)]
    netlist_text = Path(netlist).read_text(errors="replace")
    replica_cells = fit.count_replica_cells(netlist_text)
    word_data = stimuli.checkerboard_word(fit.CORE_WORD)

    # cell read current, at the read column of bit 0
    row, column = fit.CORE_WORD >> 1, fit.CORE_WORD & 1
    deck = run_dir / "model_cell.sp"
    names = fit.cell_deck(deck, header, netlist_text, vdd, row, column)
    cell_current = abs(run_deck(run_dir, deck, names)["cell_current"]) * 1e6
    log(f"cell read current {cell_current:.2f} uA (row {row}, column {column})")

    # core as the control drives it
    deck = run_dir / "model_core.sp"
    names = fit.core_deck(deck, header, netlist, cells, vdd, initial, separator, word_data)
    values = fit.core_values(run_deck(run_dir, deck, names), vdd, cell_current, replica_cells)
    log(f"core fit: wordline {values['WORDLINE_NEAR_NS']:.4f} ns, bitline {values['BITLINE_CAP_FF']:.2f} fF, "
        f"RBL {values['RBL_CAP_FF']:.2f} fF with {replica_cells} replica cells")

    # control logic with its loads
    stimulus = control_stimulus(vdd)
    deck = run_dir / "model_control.sp"
    names = fit.control_deck(deck, header, netlist, deck_writer.CONTROL_NETLIST, cells, vdd, stimulus)
    values.update(fit.control_values(run_deck(run_dir, deck, names)))
    log(f"control fit: CLK to WLEN {values['CLOCK_TO_WLEN_NS']:.4f} ns, TAP to SAE {values['TAP_TO_SAE_NS']:.4f} ns")

    # sense amplifiers over the splits
    splits = [split for split in fit.SENSE_SPLITS_V if split < values["SPLIT_MAX_V"]] + [values["SPLIT_MAX_V"]]
    deck = run_dir / "model_sense.sp"
    names, amplifiers = fit.sense_deck(deck, header, netlist, cells, vdd, splits, values["BITLINE_CAP_FF"])
    sense, curves = fit.sense_values(run_deck(run_dir, deck, names), amplifiers)
    values.update(sense)
    for value, (tau, points) in curves.items():
        listing = ", ".join(f"{split * 1e3:.0f} mV {delay:.4f} ns" for split, delay in points)
        log(f"amplifier to Q {'rise' if value else 'fall'}: {listing}; tau {tau * 1e3:.2f} ps")

    values["VDD_V"] = vdd
    return values


def control_stimulus(vdd):
    """PWL text of the control's input pins: reset, three edges, a read of word 31 and a write of its complement."""
    stimulus = stimuli.Stimulus(vdd, 0)
    edges = [fit.READ_EDGE_NS * fit.NS, fit.WRITE_EDGE_NS * fit.NS]
    stimulus.clock(list(stimuli.INIT_EDGES) + edges, fit.CONTROL_STOP_NS * fit.NS)
    stimulus.set_level("RST_N", stimuli.RESET_RELEASE, 1)
    word = fit.CORE_WORD
    cycles = [stimuli.Cycle("read", word), stimuli.Cycle("write", word, stimuli.checkerboard_word(word) ^ 0xFF)]
    previous = stimuli.INIT_EDGES[-1]
    for edge, cycle in zip(edges, cycles):
        stimuli.drive_inputs(stimulus, max(edge - stimuli.PERIOD / 2, previous + stimuli.LATE_INPUT), cycle)
        previous = edge
    return {pin.lower(): stimulus.pwl(pin) for pin in stimuli.INPUTS}


# model in Icarus

def stimulus_events(stimulus):
    """Input changes in time order, as (seconds, pin, level)."""
    events = []
    for pin in stimuli.INPUTS:
        for when, level in stimulus.points[pin]:
            events.append((when, pin, level))
    events.sort(key=lambda event: event[0])
    return events


def pin_reference(pin):
    match = re.fullmatch(r"([A-Z]+)(\d)", pin)
    if match and match.group(1) in ("A", "D", "TRIM"):
        return f"{match.group(1)}[{match.group(2)}]"
    return pin


def model_testbench(path, stimulus, state, stop):
    lines = [
        "// icemargin model bench",
        "`timescale 1ns / 1fs",
        "",
        "module model_bench;",
        "    logic CLK, RST_N, EN, WE, SLEEP;",
        "    logic [4:0] A;",
        "    logic [7:0] D;",
        "    logic [2:0] TRIM;",
        "    wire [7:0] Q;",
        "",
        "    icemargin_model dut (.CLK(CLK), .RST_N(RST_N), .EN(EN), .WE(WE), .SLEEP(SLEEP), .A(A), .D(D),",
        "                         .TRIM(TRIM), .Q(Q));",
        "",
        "    // record the clock and Q",
        "    always @(CLK, Q) $strobe(\"wave %.6f %b %b\", $realtime, CLK, Q);",
        "",
        "    // stored pattern",
        "    initial begin",
    ]
    for row in range(stimuli.ROWS):
        bits = "".join(str(state.bits[(row, column)]) for column in reversed(range(stimuli.COLUMNS)))
        lines.append(f"        dut.core.cells[{row}] = 16'b{bits};")
    lines += ["    end", "", "    // inputs", "    initial begin",
              "        $display(\"parameter CELL_CURRENT_UA %.6g\", dut.core.CELL_CURRENT_UA);",
              "        $display(\"parameter CLOCK_TO_WLEN_NS %.6g\", dut.CLOCK_TO_WLEN_NS);"]
    now = 0.0
    for when, pin, level in stimulus_events(stimulus):
        if when > now:
            lines.append(f"        #({(when - now) * 1e9:.6f});")
            now = when
        lines.append(f"        {pin_reference(pin)} = 1'b{level};")
    lines += [f"        #({(stop - now) * 1e9:.6f});", "        $display(\"wave %.6f %b %b\", $realtime, CLK, Q);",
              "        $finish;", "    end", "", "endmodule", ""]
    Path(path).write_text("\n".join(lines))


def model_table(text, vdd):
    """Waveform table of CLK and Q from the model's record, with each change as a 1 fs step."""
    samples = []
    for line in text.splitlines():
        if not line.startswith("wave "):
            continue
        fields = line.split()
        if len(fields) != 4 or len(fields[2]) != 1 or len(fields[3]) != 8:
            raise ModelBenchError(f"unparsed model record: {line}")
        try:
            when = float(fields[1]) * 1e-9
        except ValueError:
            raise ModelBenchError(f"unparsed model time: {line}") from None
        levels = [fields[2]] + list(reversed(fields[3]))
        if any(level not in "01xz" for level in levels):
            raise ModelBenchError(f"unparsed model levels: {line}")
        values = [vdd * (X_LEVEL if level in "xz" else int(level)) for level in levels]
        if samples and abs(samples[-1][0] - when) < STEP_FS / 2:
            samples[-1] = (when, values)
        else:
            samples.append((when, values))
    if len(samples) < 3:
        raise ModelBenchError("the model recorded no waveform")
    times, rows = [], []
    for index, (when, values) in enumerate(samples):
        if index > 0:
            if when - times[-1] <= STEP_FS:
                raise ModelBenchError(f"model events at {when:.6g} s are closer than {STEP_FS} s")
            times.append(when - STEP_FS)
            rows.append(rows[-1])
        times.append(when)
        rows.append(values)
    data = np.array(rows)
    table = {"time": np.array(times), "clk": data[:, 0]}
    for bit in range(8):
        table[f"q{bit}"] = data[:, bit + 1]
    return table


def run_model(run_dir, stimulus, state, stop, values, vdd):
    bench = run_dir / "model_bench.sv"
    model_testbench(bench, stimulus, state, stop)
    compiled = run_dir / "model_bench.vvp"
    icarus.compile_sources(icarus.model_sources() + [bench], compiled, include_dirs=[run_dir], top="model_bench",
                           log=run_dir / "model_compile.log")
    text = icarus.run(compiled, cwd=run_dir, log=run_dir / "model_run.log")

    # the model must have read this run's header
    for name in ("CELL_CURRENT_UA", "CLOCK_TO_WLEN_NS"):
        match = re.search(rf"^parameter {name} (\S+)", text, re.M)
        if match is None or not np.isclose(float(match.group(1)), values[name], rtol=1e-5):
            raise ModelBenchError(f"the model did not take {name} from this run's header")
    return model_table(text, vdd)


# the bench

def read_cycles():
    return [stimuli.Cycle("read", word) for word in range(32)]


def read_list(cycles, edges, state):
    return [(edge, state.read(cycle.word), edge + stimuli.PERIOD) for edge, cycle in zip(edges, cycles)]


def transistor_reads(run_dir, vdd, corner, code):
    state = stimuli.ArrayState(checkerboard)
    cycles = read_cycles()
    table, text, edges = macro.simulate("model_reads", cycles, state, code, False, run_dir, vdd, corner)
    problems = scoring.check_cells(deck_writer.read_measures(text, "start"), "start", vdd)
    if problems:
        raise ModelBenchError(f"{problems[0]} ({len(problems)} in all)")
    errors, reads, _ = scoring.score(table, deck_writer.read_measures(text, "end"), cycles, edges,
                                    stimuli.ArrayState(checkerboard), vdd)
    if errors:
        raise ModelBenchError(f"the transistors read {len(errors)} wrong bits, first {errors[0]}")
    return waveform.access_times_ns(table, reads, vdd)


def model_reads(run_dir, vdd, code, values):
    state = stimuli.ArrayState(checkerboard)
    cycles = read_cycles()
    edges = [stimuli.FIRST_ACCESS + stimuli.PERIOD * index for index in range(len(cycles))]
    stop = edges[-1] + stimuli.PERIOD + 0.5e-9

    # same stimulus as the transistor run
    stimulus = stimuli.Stimulus(vdd, code)
    stimulus.clock(list(stimuli.INIT_EDGES) + edges, stop)
    stimulus.set_level("RST_N", stimuli.RESET_RELEASE, 1)
    previous = stimuli.INIT_EDGES[-1]
    for edge, cycle in zip(edges, cycles):
        stimuli.drive_inputs(stimulus, max(edge - stimuli.PERIOD / 2, previous + stimuli.LATE_INPUT), cycle)
        previous = edge

    table = run_model(run_dir, stimulus, state, stop, values, vdd)
    reads = read_list(cycles, edges, state)
    checks = [(edge + scoring.ACCESS_CHECK, word, f"read {index}") for index, (edge, word, _) in enumerate(reads)]
    checks += [(end - scoring.BEFORE_EDGE, word, f"read {index} before the next edge")
               for index, (_, word, end) in enumerate(reads)]
    errors = waveform.q_errors(table, checks, vdd)
    if errors:
        raise ModelBenchError(f"the model read {len(errors)} wrong bits, first {errors[0]}")
    return waveform.access_times_ns(table, reads, vdd)


def main(argv):
    try:
        run_dir, vdd, corner = deck_writer.environment()
        log(f"model at {corner}, VDD {vdd} V")

        # fit
        values = fit_blocks(run_dir, vdd)
        header = run_dir / HEADER_NAME
        fit.write_header(values, header, "python3 -m icemargin.model_bench (make model)",
                         f"the model bench at {corner}, on the extracted array and the schematic periphery")
        log(f"fit done, {solver.cpu_seconds():.1f} CPU-s so far; parameters in {header}")

        # trim
        code, split, _ = macro.trim_search(run_dir, vdd, corner)
        log(f"trim search picked code {code} ({split:.1f} mV)")

        # model, then transistors
        model = model_reads(run_dir, vdd, code, values)
        log(f"model: {len(model)} access times, worst {max(model):.4f} ns")
        before = solver.cpu_seconds()
        transistors = transistor_reads(run_dir, vdd, corner, code)
        log(f"transistor reads took {solver.cpu_seconds() - before:.1f} CPU-s")
        log(f"transistors: {len(transistors)} access times, worst {max(transistors):.4f} ns")

        error, worst = fit.worst_error_pct(model, transistors)
        for index, (value, reference) in enumerate(zip(model, transistors)):
            log(f"access {index}: model {value:.4f} ns, transistors {reference:.4f} ns, "
                f"{(value - reference) / reference * 100:+.2f}%")
        log(f"worst difference at access {worst}: model {model[worst]:.4f} ns, transistors {transistors[worst]:.4f} ns")
    except (stimuli.BenchError, waveform.WaveformError, waveform.NoCodeMeets, fit.FitError, icarus.IcarusError,
            ModelBenchError, solver.SolverError, OSError) as error:
        print(f"model failed: {error}", file=sys.stderr, flush=True)
        return 1

    for name in fit.NAMES:
        log(f"parameter {name} {values[name]:.6g}")
    print(f"code = {code}", flush=True)
    print(f"model_access_ns = {max(model):.4f}", flush=True)
    print(f"transistor_access_ns = {max(transistors):.4f}", flush=True)
    print(f"cpu_s = {solver.cpu_seconds():.1f}", flush=True)
    print(f"access_error_pct = {error:.3f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
