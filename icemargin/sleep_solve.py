"""Array, bitline paths and footer solved in sleep."""
import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from icemargin import solver

ROWS = 16
COLUMNS = 16
FOOTER_SLICES = 16

# Default gmin puts 1 pS across every junction, about 2 pA a junction at 1.98 V, which is as much as
# the true leakage of a cell device at ff, 85 C. The sleep decks therefore lower it a thousandfold.
SOLVER_OPTIONS = ".options gmin=1e-15 abstol=1e-14 klu"

# VSSA's capacitance is taken from its impedance at this frequency, where the sleeping footer's
# resistance (tens of megohms) is negligible against the capacitance (about 160 kilohms for 1 pF).
AC_FREQUENCY = 1e6

ARRAY_PORTS = ([f"BL{c}" for c in range(COLUMNS)] + [f"BLB{c}" for c in range(COLUMNS)]
               + [f"WL{r}" for r in range(ROWS)] + ["RWL", "RBL", "VDD", "VSSA", "VSS"])


class SolveError(RuntimeError):
    pass


# netlist reading

def subckt_ports(text, name):
    """Return the port list of a subcircuit, with continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", joined, re.M | re.I)
    if match is None:
        raise SolveError(f"no subcircuit {name} in the netlist")
    return [port for port in match.group(1).split() if "=" not in port]


def array_separator(text):
    """'_' for the flat extracted array, '.' for its schematic with the cells as subcircuits."""
    body = re.search(r"^\.subckt\s+icemargin_array\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if body is None:
        raise SolveError("no icemargin_array subcircuit in the netlist")
    if re.search(r"\bxcell_r0_c0_q\b", body.group(1)):
        return "_"
    if re.search(r"^xcell_r0_c0\s", body.group(1), re.M | re.I):
        return "."
    raise SolveError("the array netlist names neither xcell_r0_c0_q nor xcell_r0_c0")


def instance(name, subckt, ports, nets):
    """One instance line, its ports connected by name."""
    missing = [port for port in ports if port.upper() not in nets]
    if missing:
        raise SolveError(f"{subckt} has ports that the sleep deck does not drive: {' '.join(missing)}")
    return f"{name} {' '.join(nets[port.upper()] for port in ports)} {subckt}"


# pattern

def stored_bits(pattern):
    """The stored value of each cell's q, from a function of (row, column) or a mapping."""
    bits = {}
    for row in range(ROWS):
        for column in range(COLUMNS):
            value = pattern(row, column) if callable(pattern) else pattern.get((row, column))
            if value not in (0, 1, True, False):
                raise SolveError(f"the pattern gives {value!r} for row {row} column {column}")
            bits[(row, column)] = int(value)
    return bits


def checkerboard(row, column):
    return (row + column) % 2


# solution

@dataclass
class SleepSolution:
    """Node voltages in volts, named as in the array netlist, and supply currents in nA."""
    vdd: float
    separator: str
    nodes: dict
    currents_na: dict = field(default_factory=dict)
    vssa_capacitance_pf: float = float("nan")

    @property
    def vssa(self):
        return self.nodes["VSSA"]

    @property
    def array_current_na(self):
        """Current drawn from the supply by the cells, the bitlines' precharge and RBL's pull-up."""
        return self.currents_na["array"] + self.currents_na["precharge"] + self.currents_na["rbl"]

    def as_dict(self):
        result = {name.lower() if name.upper() in ARRAY_PORTS else name: volts for name, volts in self.nodes.items()}
        result["vssa_cap_f"] = self.vssa_capacitance_pf * 1e-12
        result.update({f"{tag}_na": value for tag, value in self.currents_na.items()})
        result["array_sleep_na"] = self.array_current_na
        return result

    def ic_lines(self, array_path, net_path=""):
        """.ic lines for a deck whose array instance is array_path and whose array nets sit under net_path."""
        prefix = f"{net_path}." if net_path else ""
        lines = []
        for name, volts in self.nodes.items():
            if name.upper() in ARRAY_PORTS:
                lines.append(f".ic v({prefix}{name.lower()})={volts:.6f}")
            else:
                lines.append(f".ic v({array_path}.{name})={volts:.6f}")
        return lines


def cell_node_names(separator):
    names = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            names += [f"xcell_r{row}_c{column}{separator}q", f"xcell_r{row}_c{column}{separator}qb"]
    for column in range(COLUMNS):
        names += [f"xdummy_c{column}{separator}q", f"xdummy_c{column}{separator}qb"]
    names += [f"xreplica_r{row}{separator}q" for row in range(ROWS)]
    return names


def port_node_names():
    return ["VSSA", "RBL"] + [f"BL{c}" for c in range(COLUMNS)] + [f"BLB{c}" for c in range(COLUMNS)]


# deck

def circuit_lines(text, vdd, sleeping=True):
    """The array, its bitline paths and the footer slices, each group on its own supply."""
    lines = [
        "* supplies",
        f"vdd_array vdd_array 0 {vdd}",
        f"vdd_precharge vdd_precharge 0 {vdd}",
        f"vdd_replica vdd_replica 0 {vdd}",
        f"vsleep_n sleep_n 0 {0 if sleeping else vdd}",
        f"vpch_n pch_n 0 {vdd if sleeping else 0}",
        "",
        "* array, every wordline and RWL held at VSS",
    ]
    nets = {port: port.lower() for port in ARRAY_PORTS}
    nets.update({f"WL{r}": "0" for r in range(ROWS)})
    nets.update({"RWL": "0", "VDD": "vdd_array", "VSS": "0"})
    lines.append(instance("xarray", "icemargin_array", subckt_ports(text, "icemargin_array"), nets))

    lines += ["", "* bitline precharge, one a column"]
    ports = subckt_ports(text, "icemargin_precharge")
    for column in range(COLUMNS):
        nets = {"BL": f"bl{column}", "BLB": f"blb{column}", "PCH_N": "pch_n", "VDD": "vdd_precharge", "VSS": "0"}
        lines.append(instance(f"xprecharge_c{column}", "icemargin_precharge", ports, nets))

    # RBL reaches the replica block through a probe, so that its pull-up's current is read alone
    lines += ["", "* replica block, whose RBL pull-up is the replica column's bitline path"]
    nets = {"RBL": "rbl_replica", "PCH_N": "pch_n", "TAP": "replica_tap", "LAST": "replica_last",
            "VDD": "vdd_replica", "VSS": "0"}
    nets.update({f"TRIM{bit}": "0" for bit in range(3)})
    lines.append(instance("xreplica", "icemargin_replica", subckt_ports(text, "icemargin_replica"), nets))
    lines.append("vprobe_rbl rbl_replica rbl 0")

    lines += ["", "* footer, one slice a column, reached through a probe"]
    ports = subckt_ports(text, "icemargin_footer")
    for column in range(FOOTER_SLICES):
        nets = {"VSSA": "vssa_footer", "SLEEP_N": "sleep_n", "VSS": "0", "VDD": "vdd_array"}
        lines.append(instance(f"xfooter_c{column}", "icemargin_footer", ports, nets))
    lines.append("vprobe_footer vssa vssa_footer 0")
    return lines


def nodeset_lines(bits, separator, vdd, vssa_guess):
    lines = []
    for (row, column), bit in sorted(bits.items()):
        base = f"xarray.xcell_r{row}_c{column}{separator}"
        high, low = (vdd, vssa_guess) if bit else (vssa_guess, vdd)
        lines.append(f".nodeset v({base}q)={high:.4f} v({base}qb)={low:.4f}")
    for column in range(COLUMNS):
        base = f"xarray.xdummy_c{column}{separator}"
        lines.append(f".nodeset v({base}q)={vdd:.4f} v({base}qb)={vssa_guess:.4f}")
        lines.append(f".nodeset v(bl{column})={vdd:.4f} v(blb{column})={vdd:.4f}")
    for row in range(ROWS):
        lines.append(f".nodeset v(xarray.xreplica_r{row}{separator}q)={vssa_guess:.4f}")
    lines.append(f".nodeset v(rbl)={vdd:.4f} v(vssa)={vssa_guess:.4f}")
    return lines


def probe_expression(name):
    return f"v({name.lower()})" if name.upper() in ARRAY_PORTS else f"v(xarray.{name})"


def write_deck(run_dir, vdd, bits, header, netlist):
    text = Path(netlist).read_text(errors="replace")
    separator = array_separator(text)
    names = port_node_names() + cell_node_names(separator)
    lines = [
        "* icemargin sleep solve",
        f".include {header}",
        f".include {netlist}",
        "",
        *circuit_lines(text, vdd),
        "",
        "* a unit test current for VSSA's impedance, none at DC",
        "iprobe_ac 0 vssa dc 0 ac 1",
        "",
        "* stored pattern",
        *nodeset_lines(bits, separator, vdd, 0.4),
        "",
        SOLVER_OPTIONS,
        "",
        ".control",
        "set num_threads=1",
        "op",
    ]

    # print every node and current under a plain tag
    for index, name in enumerate(names):
        lines += [f"let node{index} = {probe_expression(name)}", f"echo solved_node {name} $&node{index}"]
    for tag, source, sign in (("array", "vdd_array", -1), ("precharge", "vdd_precharge", -1),
                              ("replica", "vdd_replica", -1), ("rbl", "vprobe_rbl", 1),
                              ("footer", "vprobe_footer", 1)):
        lines += [f"let current_{tag} = {sign} * 1e9 * i({source})", f"echo solved_current {tag} $&current_{tag}"]
    lines += [
        f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
        f"let vssa_capacitance = 1e12 * imag(1 / v(vssa)) / (2 * pi * {AC_FREQUENCY:g})",
        "echo solved_capacitance $&vssa_capacitance",
        "rusage all",
        "quit 0",
        ".endc",
        ".end",
        "",
    ]
    deck = Path(run_dir) / "sleep_solve.sp"
    deck.write_text("\n".join(lines))
    return deck, names, separator


# reading

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_solution(text, names, vdd, separator):
    nodes = {}
    for match in re.finditer(rf"^solved_node\s+(\S+)\s+(\S+)\s*$", text, re.M):
        nodes[match.group(1)] = parse_value(match.group(2), match.group(1))
    currents = {}
    for match in re.finditer(rf"^solved_current\s+(\S+)\s+(\S+)\s*$", text, re.M):
        currents[match.group(1)] = parse_value(match.group(2), match.group(1))
    missing = [name for name in names if name not in nodes]
    if missing:
        raise SolveError(f"{len(missing)} node voltages missing from the solve, first {missing[0]}")
    for tag in ("array", "precharge", "replica", "rbl", "footer"):
        if tag not in currents:
            raise SolveError(f"the solve printed no {tag} current")
    match = re.search(r"^solved_capacitance\s+(\S+)\s*$", text, re.M)
    if match is None:
        raise SolveError("the solve printed no VSSA capacitance")
    capacitance = parse_value(match.group(1), "VSSA capacitance")
    if capacitance <= 0:
        raise SolveError(f"VSSA's capacitance reads {capacitance} pF")
    return SleepSolution(vdd, separator, nodes, currents, capacitance)


def parse_value(text, what):
    if not re.fullmatch(NUMBER, text):
        raise SolveError(f"{what} reads '{text}'")
    value = float(text)
    if not math.isfinite(value):
        raise SolveError(f"{what} is not finite")
    return value


def check_states(solution, bits):
    """Every cell on its stored side, between VSSA and VDD."""
    low, high = solution.vssa, solution.vdd
    span = high - low
    if span <= 0.2 * high:
        raise SolveError(f"VSSA sits at {low:.3f} V, too close to VDD at {high:.3f} V")
    problems = []
    separator = solution.separator
    for (row, column), bit in sorted(bits.items()):
        base = f"xcell_r{row}_c{column}{separator}"
        q = (solution.nodes[f"{base}q"] - low) / span
        qb = (solution.nodes[f"{base}qb"] - low) / span
        if (bit and (q < 0.8 or qb > 0.2)) or (not bit and (q > 0.2 or qb < 0.8)):
            problems.append(f"r{row} c{column} (q {solution.nodes[base + 'q']:.3f} V, qb {solution.nodes[base + 'qb']:.3f} V)")
    if problems:
        raise SolveError(f"{len(problems)} cells left their stored state in the solve, first {problems[0]}")


def run_ngspice(run_dir, deck, transient=False):
    return solver.run(run_dir, deck, SolveError, ("no convergence",), transient)


def solve_state(run_dir, vdd, pattern=checkerboard, header=None, netlist=None):
    """Solve the sleeping array at the bench's corner; the header and netlist default to signoff's."""
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    for name, path in (("header", header), ("netlist", netlist)):
        if not path or not Path(path).is_file():
            raise SolveError(f"no {name} file: {path!r}")
    bits = stored_bits(pattern)
    deck, names, separator = write_deck(run_dir, vdd, bits, header, netlist)
    text = run_ngspice(Path(run_dir), deck)
    solution = read_solution(text, names, vdd, separator)
    check_states(solution, bits)
    print(f"sleep solve: VSSA {1e3 * solution.vssa:.1f} mV, array {solution.array_current_na:.3f} nA, "
          f"VSSA {solution.vssa_capacitance_pf:.3f} pF", flush=True)
    return solution


def solve(run_dir, vdd, pattern=checkerboard, header=None, netlist=None):
    """Solve the sleeping array and return a plain dict.

    The pattern is the stored value of q by (row, column), as a function or a mapping. The netlist must
    hold icemargin_array, icemargin_precharge, icemargin_replica and icemargin_footer. The dict holds
    the voltage of every node in volts: the array's nets in lower case (vssa, rbl, bl0 to bl15, blb0 to
    blb15) and its inner nodes as the array netlist names them (xcell_r0_c0_q when extracted,
    xcell_r0_c0.q on the schematic). It also holds vssa_cap_f, VSSA's capacitance in farads, and the
    currents in nA drawn in sleep: array_na, precharge_na, rbl_na, replica_na and footer_na, with
    array_sleep_na their sum over the cells and the bitline paths.
    """
    return solve_state(run_dir, vdd, pattern, header, netlist).as_dict()
