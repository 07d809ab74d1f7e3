"""Sleep and idle current benches."""
import os
import re
import sys
from pathlib import Path

from icemargin.macro_deck import CONTROL_NETLIST

from icemargin import sleep_solve, solver
from icemargin.sleep_solve import SolveError

SETTLE = 200e-9
SLOPE_SPAN = 200e-9
STOP = 1e-6
STEP_CAP = 50e-9
CHARGE_LIMIT_NA = 0.5


class BenchError(RuntimeError):
    pass


def environment():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
               if not os.environ.get(name)]
    if missing:
        raise BenchError(f"run this bench through signoff: {', '.join(missing)} not set")
    return Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"]


# reading

def read_tagged(text, tag):
    """Values printed as 'TAG name value', which must all parse."""
    values = {}
    for match in re.finditer(rf"^{tag}\s+(\S+)\s+(\S+)\s*$", text, re.M):
        values[match.group(1)] = sleep_solve.parse_value(match.group(2), f"{tag} {match.group(1)}")
    return values


def require(values, names, what):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{what}: no value for {', '.join(missing)}")


def vssa_charge_na(vssa_open, vssa_later, capacitance_pf, span=SLOPE_SPAN):
    """Current that charges VSSA as the window opens, C dV/dt, in nA (signed)."""
    if span <= 0:
        raise BenchError("the slope span must be positive")
    if not capacitance_pf > 0:
        raise BenchError(f"VSSA's capacitance reads {capacitance_pf} pF")
    return capacitance_pf * 1e-12 * (vssa_later - vssa_open) / span * 1e9


def check_charge(charge_na, limit=CHARGE_LIMIT_NA):
    if abs(charge_na) > limit:
        raise BenchError(f"C dV/dt on VSSA is {charge_na:.3f} nA as the window opens, over {limit} nA, "
                         "so VSSA is still moving and the window would read charging current")


# array bench

def end_state_lines(names):
    lines = []
    for index, name in enumerate(names):
        lines += [f"let end{index} = {sleep_solve.probe_expression(name)}[length(time) - 1]",
                  f"echo end_node {name} $&end{index}"]
    return lines


def array_deck(run_dir, vdd, solution, header, netlist):
    text = Path(netlist).read_text(errors="replace")
    names = sleep_solve.port_node_names() + sleep_solve.cell_node_names(solution.separator)
    window = (SETTLE, STOP)
    lines = [
        "* icemargin array in sleep",
        f".include {header}",
        f".include {netlist}",
        "",
        *sleep_solve.circuit_lines(text, vdd),
        "",
        "* the solved sleep state",
        *solution.ic_lines("xarray"),
        "",
        sleep_solve.SOLVER_OPTIONS,
        "",
        ".control",
        "set num_threads=1",
        f"tran 1n {STOP:g} 0 {STEP_CAP:g}",
        f"meas tran vssa_open find v(vssa) at={SETTLE:g}",
        f"meas tran vssa_later find v(vssa) at={SETTLE + SLOPE_SPAN:g}",
    ]
    for tag, source, sign in (("array", "vdd_array", -1), ("precharge", "vdd_precharge", -1),
                              ("rbl", "vprobe_rbl", 1), ("footer", "vprobe_footer", 1)):
        lines += [f"meas tran mean_{tag} avg i({source}) from={window[0]:g} to={window[1]:g}",
                  f"let current_{tag} = {sign} * 1e9 * mean_{tag}",
                  f"echo window_current {tag} $&current_{tag}"]
    lines += ["echo window_vssa open $&vssa_open", "echo window_vssa later $&vssa_later"]
    lines += end_state_lines(names)
    lines += ["rusage all", "quit 0", ".endc", ".end", ""]
    deck = run_dir / "sleep_array.sp"
    deck.write_text("\n".join(lines))
    return deck, names


def run_array(run_dir, vdd):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    solution = sleep_solve.solve_state(run_dir, vdd, sleep_solve.checkerboard, header, netlist)
    deck, names = array_deck(run_dir, vdd, solution, header, netlist)
    text = sleep_solve.run_ngspice(run_dir, deck, transient=True)

    # the window opens on a settled VSSA
    vssa = read_tagged(text, "window_vssa")
    require(vssa, ["open", "later"], "VSSA in the window")
    charge = vssa_charge_na(vssa["open"], vssa["later"], solution.vssa_capacitance_pf)
    print(f"VSSA {1e3 * vssa['open']:.2f} mV as the window opens, C dV/dt {charge:.4f} nA", flush=True)
    check_charge(charge)

    # every cell still holds its pattern at the end
    ends = read_tagged(text, "end_node")
    require(ends, names, "cell states at the end")
    end_solution = sleep_solve.SleepSolution(vdd, solution.separator, ends)
    sleep_solve.check_states(end_solution, sleep_solve.stored_bits(sleep_solve.checkerboard))

    currents = read_tagged(text, "window_current")
    require(currents, ["array", "precharge", "rbl", "footer"], "window currents")
    total = currents["array"] + currents["precharge"] + currents["rbl"]
    return {
        "idd_na": round(total, 4),
        "cells_na": round(currents["array"], 4),
        "precharge_na": round(currents["precharge"], 4),
        "rbl_na": round(currents["rbl"], 4),
        "footer_na": round(currents["footer"], 4),
        "vssa_mv": round(1e3 * vssa["open"], 2),
        "vssa_charge_na": round(charge, 5),
        "vssa_pf": round(solution.vssa_capacitance_pf, 4),
    }


# whole macro, each block on its own supply

MACRO_SETTLE = 100e-9
MACRO_STOP = 300e-9
MACRO_STEP_CAP = 5e-9
CLOCK_EDGES = (5e-9, 15e-9, 25e-9, 35e-9, 45e-9)
WRITE_DATA = 0x55
BLOCKS = ["array", "precharge", "decoder", "column", "sense_amp", "replica", "sae_driver", "control"]
CONTROL_INPUTS = (["CLK", "RST_N", "EN", "WE", "SLEEP"] + [f"A{i}" for i in range(5)] + [f"D{i}" for i in range(8)])


def control_levels(sleeping, vdd):
    """Static levels of the control outputs in idle or in sleep, as the control logic holds them."""
    levels = {"WLEN": 0, "WREN": 0, "READ": 0, "SEL": 0, "SEL_N": vdd,
              "PCH_N": vdd if sleeping else 0, "SLEEP_N": 0 if sleeping else vdd}
    levels.update({f"RA{i}": 0 for i in range(1, 5)})
    levels.update({f"WD{bit}": vdd * ((WRITE_DATA >> bit) & 1) for bit in range(8)})
    return levels


def awake_state(vdd, separator, pattern=sleep_solve.checkerboard):
    """Rail levels of every array node while awake and idle, with the bitlines precharged."""
    nodes = {"VSSA": 0.0, "RBL": vdd}
    nodes.update({f"BL{c}": vdd for c in range(sleep_solve.COLUMNS)})
    nodes.update({f"BLB{c}": vdd for c in range(sleep_solve.COLUMNS)})
    for (row, column), bit in sleep_solve.stored_bits(pattern).items():
        nodes[f"xcell_r{row}_c{column}{separator}q"] = vdd * bit
        nodes[f"xcell_r{row}_c{column}{separator}qb"] = vdd * (1 - bit)
    for column in range(sleep_solve.COLUMNS):
        nodes[f"xdummy_c{column}{separator}q"] = vdd
        nodes[f"xdummy_c{column}{separator}qb"] = 0.0
    for row in range(sleep_solve.ROWS):
        nodes[f"xreplica_r{row}{separator}q"] = 0.0
    return sleep_solve.SleepSolution(vdd, separator, nodes)


def clock_pwl(vdd):
    points = ["0 0"]
    for edge in CLOCK_EDGES:
        points += [f"{edge:g} 0", f"{edge + 100e-12:g} {vdd}", f"{edge + 5e-9:g} {vdd}", f"{edge + 5.1e-9:g} 0"]
    return f"pwl({' '.join(points)})"


def macro_lines(text, control_text, vdd, sleeping):
    """The blocks wired as the macro wires them, each on its own supply, with the control outputs driven."""
    lines = ["* supplies, one a block"]
    lines += [f"vdd_{block} vdd_{block} 0 {vdd}" for block in BLOCKS]
    lines += ["", "* control outputs at their idle or sleep levels"]
    for name, level in control_levels(sleeping, vdd).items():
        lines.append(f"vdrive_{name.lower()} {name.lower()} 0 {level:g}")

    # array and footer
    nets = {port: port.lower() for port in sleep_solve.ARRAY_PORTS}
    nets.update({"VDD": "vdd_array", "VSS": "0"})
    lines += ["", "* array", sleep_solve.instance("xarray", "icemargin_array",
                                                 sleep_solve.subckt_ports(text, "icemargin_array"), nets)]
    lines += ["", "* footer, one slice a column, and SLEEP_N's 60 um of wire"]
    ports = sleep_solve.subckt_ports(text, "icemargin_footer")
    for column in range(sleep_solve.FOOTER_SLICES):
        lines.append(sleep_solve.instance(f"xfooter_c{column}", "icemargin_footer", ports,
                                          {"VSSA": "vssa_footer", "SLEEP_N": "sleep_n", "VSS": "0", "VDD": "vdd_array"}))
    lines += ["vprobe_footer vssa vssa_footer 0", "cwire_sleep_n sleep_n 0 12f"]

    # precharge, decoder, columns, sense amplifiers, replica and SAE driver
    lines += ["", "* precharge, one a column"]
    ports = sleep_solve.subckt_ports(text, "icemargin_precharge")
    for column in range(sleep_solve.COLUMNS):
        lines.append(sleep_solve.instance(f"xprecharge_c{column}", "icemargin_precharge", ports,
                                          {"BL": f"bl{column}", "BLB": f"blb{column}", "PCH_N": "pch_n",
                                           "VDD": "vdd_precharge", "VSS": "0"}))
    nets = {f"RA{i}": f"ra{i}" for i in range(1, 5)}
    nets.update({f"WL{r}": f"wl{r}" for r in range(sleep_solve.ROWS)})
    nets.update({"WLEN": "wlen", "RWL": "rwl", "VDD": "vdd_decoder", "VSS": "0"})
    lines += ["", "* row decoder", sleep_solve.instance("xdecoder", "icemargin_decoder",
                                                       sleep_solve.subckt_ports(text, "icemargin_decoder"), nets)]
    lines += ["", "* column mux and write driver, and sense amplifier, one each a bit"]
    column_ports = sleep_solve.subckt_ports(text, "icemargin_column")
    sense_ports = sleep_solve.subckt_ports(text, "icemargin_sense_amp")
    for bit in range(8):
        lines.append(sleep_solve.instance(f"xcolumn_b{bit}", "icemargin_column", column_ports, {
            "BL0": f"bl{2 * bit}", "BLB0": f"blb{2 * bit}", "BL1": f"bl{2 * bit + 1}", "BLB1": f"blb{2 * bit + 1}",
            "SEL": "sel", "SEL_N": "sel_n", "WREN": "wren", "D": f"wd{bit}", "DL": f"dl{bit}", "DLB": f"dlb{bit}",
            "VDD": "vdd_column", "VSS": "0"}))
        lines.append(sleep_solve.instance(f"xsense_b{bit}", "icemargin_sense_amp", sense_ports, {
            "DL": f"dl{bit}", "DLB": f"dlb{bit}", "SAE": "sae", "WREN": "wren", "READ": "read", "Q": f"q{bit}",
            "VDD": "vdd_sense_amp", "VSS": "0"}))
    nets = {"RBL": "rbl", "PCH_N": "pch_n", "TAP": "tap", "LAST": "last", "VDD": "vdd_replica", "VSS": "0"}
    nets.update({f"TRIM{bit}": "0" for bit in range(3)})
    lines += ["", "* replica timing and SAE driver",
              sleep_solve.instance("xreplica", "icemargin_replica", sleep_solve.subckt_ports(text, "icemargin_replica"), nets),
              sleep_solve.instance("xsae_driver", "icemargin_sae_driver",
                                   sleep_solve.subckt_ports(text, "icemargin_sae_driver"),
                                   {"TAP": "tap", "READ": "read", "SAE": "sae", "VDD": "vdd_sae_driver", "VSS": "0"})]

    # The control logic runs beside the blocks on its own supply and reaches its idle or sleep
    # state through a few clock edges; its outputs drive only their own nodes.
    lines += ["", "* control logic and its inputs"]
    nets = {name: f"in_{name.lower()}" for name in CONTROL_INPUTS}
    nets.update({"TAP": "tap", "LAST": "last", "RWL": "rwl", "VDD": "vdd_control", "VSS": "0"})
    ports = sleep_solve.subckt_ports(control_text, "icemargin_control")
    nets.update({port.upper(): f"control_{port.lower()}" for port in ports if port.upper() not in nets})
    lines.append(sleep_solve.instance("xcontrol", "icemargin_control", ports, nets))
    levels = {"RST_N": vdd, "EN": 0, "WE": 0, "SLEEP": vdd if sleeping else 0}
    levels.update({f"A{i}": 0 for i in range(5)})
    levels.update({f"D{bit}": vdd * ((WRITE_DATA >> bit) & 1) for bit in range(8)})
    for name, level in levels.items():
        lines.append(f"vin_{name.lower()} in_{name.lower()} 0 {level:g}")
    lines.append(f"vin_clk in_clk 0 {clock_pwl(vdd)}")
    return lines


def macro_deck(run_dir, vdd, state, sleeping, header, netlist):
    text = Path(netlist).read_text(errors="replace")
    if not CONTROL_NETLIST.is_file():
        raise BenchError(f"no control netlist {CONTROL_NETLIST}: run make control first")
    control_text = CONTROL_NETLIST.read_text(errors="replace")
    mode = "sleep" if sleeping else "idle"
    lines = [
        f"* icemargin macro current, {mode}",
        f".include {header}",
        f".include {netlist}",
        f".include {CONTROL_NETLIST}",
        "",
        *macro_lines(text, control_text, vdd, sleeping),
        "",
        "* array state",
        *state.ic_lines("xarray"),
        *[f".ic v(xsense_b{bit}.hold)=0 v(xsense_b{bit}.hold_b)={vdd}" for bit in range(8)],
        "",
        sleep_solve.SOLVER_OPTIONS + " method=gear",
        "",
        ".control",
        "set num_threads=1",
        f"save v(vssa) {' '.join(f'i(vdd_{block})' for block in BLOCKS)} i(vprobe_footer)",
        f"tran 0.1n {MACRO_STOP:g} 0 {MACRO_STEP_CAP:g}",
        f"meas tran vssa_open find v(vssa) at={MACRO_SETTLE:g}",
        f"meas tran vssa_later find v(vssa) at={MACRO_SETTLE + SLOPE_SPAN / 2:g}",
        "echo window_vssa open $&vssa_open",
        "echo window_vssa later $&vssa_later",
    ]
    for block in BLOCKS:
        lines += [f"meas tran mean_{block} avg i(vdd_{block}) from={MACRO_SETTLE:g} to={MACRO_STOP:g}",
                  f"let current_{block} = -1e9 * mean_{block}",
                  f"echo window_current {block} $&current_{block}"]
    lines += [f"meas tran mean_footer avg i(vprobe_footer) from={MACRO_SETTLE:g} to={MACRO_STOP:g}",
              "let current_footer = 1e9 * mean_footer",
              "echo window_current footer $&current_footer",
              "rusage all", "quit 0", ".endc", ".end", ""]
    deck = run_dir / f"macro_{mode}.sp"
    deck.write_text("\n".join(lines))
    return deck


def run_macro(run_dir, vdd, sleeping):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    if sleeping:
        state = sleep_solve.solve_state(run_dir, vdd, sleep_solve.checkerboard, header, netlist)
        capacitance = state.vssa_capacitance_pf
    else:
        state = awake_state(vdd, sleep_solve.array_separator(Path(netlist).read_text(errors="replace")))
        capacitance = 1.0
    deck = macro_deck(run_dir, vdd, state, sleeping, header, netlist)
    text = sleep_solve.run_ngspice(run_dir, deck, transient=True)

    vssa = read_tagged(text, "window_vssa")
    require(vssa, ["open", "later"], "VSSA in the window")
    charge = vssa_charge_na(vssa["open"], vssa["later"], capacitance, SLOPE_SPAN / 2)
    print(f"VSSA {1e3 * vssa['open']:.2f} mV as the window opens, C dV/dt {charge:.4f} nA", flush=True)
    check_charge(charge)

    currents = read_tagged(text, "window_current")
    require(currents, BLOCKS + ["footer"], "block currents")
    figures = {"idd_na": round(sum(currents[block] for block in BLOCKS), 4)}
    figures.update({f"{block}_na": round(currents[block], 4) for block in BLOCKS})
    figures["footer_vssa_na"] = round(currents["footer"], 4)
    figures["vssa_mv"] = round(1e3 * vssa["open"], 2)
    figures["vssa_charge_na"] = round(charge, 5)
    return figures


def main(argv):
    if len(argv) != 2 or argv[1] not in ("array", "idle", "sleep"):
        print("usage: python3 -m icemargin.sleep_bench array|idle|sleep", file=sys.stderr)
        return 2
    name = argv[1]

    def compute():
        run_dir, vdd, corner = environment()
        print(f"sleep {name} at {corner}, VDD {vdd} V", flush=True)
        return run_array(run_dir, vdd) if name == "array" else run_macro(run_dir, vdd, name == "sleep")

    return solver.report(f"sleep {name}", compute, (BenchError, SolveError))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
