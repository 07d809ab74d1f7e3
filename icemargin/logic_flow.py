"""Control logic place and route."""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
DESIGN = "icemargin_control"
PLATFORM = "sky130hd"
LIB_DIR = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
SLOW_LIB = "sky130_fd_sc_hd__ss_100C_1v60.lib"
FAST_LIB = "sky130_fd_sc_hd__ff_n40C_1v95.lib"
TYPICAL_LIB = "sky130_fd_sc_hd__tt_025C_1v80.lib"

# cells that the resizer must leave as the RTL places them
SEQUENCING_CELLS = (
    "u_wlen_delay_a", "u_wlen_delay_b",
    "u_read_tap", "u_wlen", "u_wren", "u_pch_n", "u_read", "u_sleep_n",
    "u_sel", "u_sel_drive", "u_sel_n_drive",
)

FLOW_CORES = 2


class FlowError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FlowError("PDK_ROOT is not set, so the kit's Liberty cannot be found")
    return Path(root)


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({home!r}) does not hold the OpenROAD flow's Makefile")
    return Path(home)


def child_cpu_seconds():
    times = os.times()
    return times.children_user + times.children_system


def run(command, log, cwd=None, env=None):
    print(f"running {' '.join(str(part) for part in command[:3])} ... (log {log})", flush=True)
    with open(log, "w") as handle:
        result = subprocess.run([str(part) for part in command], cwd=cwd, env=env, stdout=handle,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "\n".join(Path(log).read_text(errors="replace").splitlines()[-15:])
        raise FlowError(f"{command[0]} exited with {result.returncode}; see {log}\n{tail}")
    return Path(log).read_text(errors="replace")


def flow_environment():
    env = dict(os.environ)
    env["TMPDIR"] = "/tmp"
    env.setdefault("TERM", "xterm")
    return env


# synthesis

def synthesise(work):
    """Synthesise the RTL with the project's Yosys script into work."""
    work.mkdir(parents=True, exist_ok=True)
    env = flow_environment()
    env["CONTROL_BUILD_DIR"] = str(work)
    run(["yosys", "-q", "-l", work / "synth.log", "-c", FLOW_DIR / "control_synth.tcl"],
        work / "synth.stdout", cwd=ROOT, env=env)
    netlist = work / f"{DESIGN}_synth.v"
    if not netlist.is_file():
        raise FlowError(f"synthesis wrote no {netlist}")
    return netlist


# place and route

def flow_paths(work):
    orfs = work / "flow"
    suffix = Path(PLATFORM) / DESIGN / "base"
    return {
        "work": orfs,
        "results": orfs / "results" / suffix,
        "logs": orfs / "logs" / suffix,
        "reports": orfs / "reports" / suffix,
    }


def place_and_route(work, netlist):
    paths = flow_paths(work)
    home = flow_home()
    libs = kit_root() / LIB_DIR
    env = flow_environment()
    target = paths["logs"] / "6_report.log"
    command = [
        "make", "-f", home / "Makefile", "-C", home,
        f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
        f"WORK_HOME={paths['work']}",
        f"CONTROL_NETLIST={netlist}",
        f"CONTROL_FLOW_DIR={FLOW_DIR}",
        f"NUM_CORES={FLOW_CORES}",
        target,
    ]
    if not (libs / SLOW_LIB).is_file() or not (libs / FAST_LIB).is_file():
        raise FlowError(f"slow or fast Liberty missing in {libs}")
    # start from an empty flow folder, because the flow's make skips steps by date
    shutil.rmtree(paths["work"], ignore_errors=True)
    paths["work"].mkdir(parents=True)
    run(command, work / "flow.log", env=env)
    for name in ("6_final.odb", "6_final.v", "6_final.spef"):
        if not (paths["results"] / name).is_file():
            raise FlowError(f"the flow finished without {paths['results'] / name}")
    return paths


# reports

def route_violations(paths):
    """Detailed-route violations from the flow's own metrics of its route step."""
    metrics = paths["logs"] / "5_2_route.json"
    try:
        data = json.loads(metrics.read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read route metrics {metrics}: {error}") from error
    key = "detailedroute__route__drc_errors"
    if not isinstance(data, dict) or key not in data:
        raise FlowError(f"{metrics} has no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{metrics} gives {key} as {value!r}")
    return value


def parse_slacks(text):
    """Worst setup and hold slack over both corners from final_sta.tcl's log."""
    for corner in ("slow", "fast"):
        if not re.search(rf"^corner {corner}$", text, re.M):
            raise FlowError(f"timing log has no report at the {corner} corner")
    figures = {}
    for kind, name in (("max", "setup_slack_ns"), ("min", "hold_slack_ns")):
        found = re.findall(rf"^worst slack {kind} (\S+)$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"timing log has {len(found)} 'worst slack {kind}' lines, expected 1")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise FlowError(f"worst slack {kind} reads {found[0]!r}") from None
        if figures[name] != figures[name] or abs(figures[name]) > 1e6:
            raise FlowError(f"worst slack {kind} is {found[0]}, so a path is unconstrained or broken")
    for error in ("[ERROR", "Error:"):
        if error in text:
            raise FlowError(f"timing run reported '{error}'")
    return figures


def final_timing(work, paths):
    libs = kit_root() / LIB_DIR
    env = flow_environment()
    env.update({
        "CONTROL_FINAL_ODB": str(paths["results"] / "6_final.odb"),
        "CONTROL_FINAL_SPEF": str(paths["results"] / "6_final.spef"),
        "CONTROL_SDC": str(FLOW_DIR / "icemargin_control.sdc"),
        "SLOW_LIB_FILES": str(libs / SLOW_LIB),
        "FAST_LIB_FILES": str(libs / FAST_LIB),
    })
    text = run(["openroad", "-no_init", "-exit", "-threads", "1", FLOW_DIR / "final_sta.tcl"],
               work / "final_sta.log", env=env)
    return parse_slacks(text)


def instance_masters(verilog_text):
    """Map instance name to cell for every kit cell in a flat netlist."""
    masters = {}
    for match in re.finditer(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\\?\S+)\s*\(", verilog_text, re.M):
        masters[match.group(2).lstrip("\\")] = match.group(1)
    return masters


def check_sequencing_cells(synth_netlist, routed_netlist):
    """Every sequencing cell keeps its master from synthesis to the routed netlist."""
    before = instance_masters(Path(synth_netlist).read_text())
    after = instance_masters(Path(routed_netlist).read_text())
    changed = []
    for name in SEQUENCING_CELLS:
        if name not in before:
            raise FlowError(f"sequencing cell {name} is not in {synth_netlist}")
        if after.get(name) != before[name]:
            changed.append(f"{name} {before[name]} became {after.get(name)}")
    if changed:
        raise FlowError("the flow changed sequencing cells: " + "; ".join(changed))
    print(f"{len(SEQUENCING_CELLS)} sequencing cells kept as synthesised", flush=True)


def routed_json(work, paths):
    """Write the routed netlist as Yosys JSON, for the SPICE writer."""
    liberty = kit_root() / LIB_DIR / TYPICAL_LIB
    output = work / f"{DESIGN}_routed.json"
    script = (f"read_liberty -lib {liberty}; read_verilog {paths['results'] / '6_final.v'}; "
              f"hierarchy -check -top {DESIGN}; write_json {output}")
    run(["yosys", "-q", "-p", script], work / "routed_json.log", env=flow_environment())
    return output


def build(work):
    """Synthesise, place and route into work, and return the figures."""
    start = child_cpu_seconds()
    netlist = synthesise(work)
    paths = place_and_route(work, netlist)
    check_sequencing_cells(netlist, paths["results"] / "6_final.v")
    figures = final_timing(work, paths)
    figures["route_violations"] = route_violations(paths)
    routed_json(work, paths)
    figures["flow_cpu_s"] = round(child_cpu_seconds() - start, 1)
    return figures, paths


def main(argv=None):
    parser = argparse.ArgumentParser(description="Place and route the control logic and time it.")
    parser.add_argument("--work", help="folder to build in (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    work = args.work or os.environ.get("SIGNOFF_DIR")
    if not work:
        print("logic_flow: give --work or run through signoff (SIGNOFF_DIR)", file=sys.stderr)
        return 2
    work = Path(work).resolve()
    try:
        figures, paths = build(work)
    except FlowError as error:
        print(f"logic_flow failed: {error}", file=sys.stderr, flush=True)
        return 1
    print(f"routed netlist {paths['results'] / '6_final.v'}", flush=True)
    for key, value in figures.items():
        print(f"{key} = {value}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
