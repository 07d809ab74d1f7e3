"""Kit cells extracted from their drawn layouts."""

import argparse
import json
import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

from icemargin.control_netlist import (CELL_PREFIX, NetlistError, join_continuations, kit_cell_library,
                                      read_cell_library)

# cells that the macro benches and the model's fit decks drive and load the macro with
BENCH_CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__inv_1")

DEVICE_KEYS = ("ad", "as", "pd", "ps", "w", "l")


def kit_paths():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set, so the kit's cell layouts cannot be found")
    root = Path(root) / "sky130A"
    return root / "libs.ref/sky130_fd_sc_hd/mag", root / "libs.tech/magic/sky130A.magicrc"


def magic_script(cells, layout_dir):
    """Magic commands that extract each cell's devices, junctions and wiring capacitance."""
    lines = ["crashbackups stop", "drc off"]
    for cell in cells:
        lines += [
            "",
            f"load {layout_dir / cell}.mag",
            "select top cell",
            "extract do local",
            "extract all",
            "ext2spice lvs",
            "ext2spice cthresh 0",
            "ext2spice format ngspice",
            f"ext2spice -o {cell}.spice",
        ]
    lines += ["", "quit -noprompt", ""]
    return "\n".join(lines)


def run_magic(cells, work):
    """Extract the cells in work and return {cell: extracted SPICE text}."""
    layout_dir, magicrc = kit_paths()
    missing = [cell for cell in cells if not (layout_dir / f"{cell}.mag").is_file()]
    if missing:
        raise NetlistError(f"no drawn layout for {', '.join(missing)} in {layout_dir}")
    work.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        (work / f"{cell}.spice").unlink(missing_ok=True)
    script = work / "extract_cells.tcl"
    script.write_text(magic_script(cells, layout_dir))
    log = work / "extract_cells.log"
    print(f"extracting {len(cells)} kit cells with Magic (log {log})", flush=True)
    with open(log, "w") as handle:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), script.name],
                                cwd=work, stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise NetlistError(f"magic exited with {result.returncode}; see {log}")
    texts = {}
    for cell in cells:
        path = work / f"{cell}.spice"
        if not path.is_file():
            raise NetlistError(f"magic wrote no netlist for {cell}; see {log}")
        texts[cell] = path.read_text()
    return texts


def device_fields(line):
    """The nodes, model and sizes of one extracted device line, a transistor or a poly resistor."""
    words = line.split()
    models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
    if len(models) != 1:
        raise NetlistError(f"cannot find the kit model in '{line}'")
    position = models[0]
    model = words[position]
    resistor = "__res_" in model
    if position != (3 if resistor else 5):
        raise NetlistError(f"device '{line}' has {position - 1} nodes")
    parameters = {}
    for word in words[position + 1:]:
        key, _, value = word.partition("=")
        if not value:
            raise NetlistError(f"cannot read '{word}' in '{line}'")
        parameters[key.lower()] = value

    # Every transistor carries its junctions, which the kit's own netlists lack.
    wanted = ("w", "l") if resistor else DEVICE_KEYS
    lacking = [key for key in wanted if key not in parameters]
    if lacking:
        raise NetlistError(f"device '{line}' lacks {', '.join(lacking)}")
    try:
        sizes = {key: float(parameters[key]) for key in wanted}
    except ValueError:
        raise NetlistError(f"device '{line}' has a parameter that is not a number") from None
    return words[1:position], model, sizes


def kit_devices(text):
    """(model, W, L) of every transistor in a kit cell's own netlist, in microns."""
    devices = []
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
        if len(models) != 1:
            raise NetlistError(f"cannot find the kit model in '{line}'")
        sizes = {}
        for word in words[models[0] + 1:]:
            key, _, value = word.partition("=")
            # The kit writes 0.42 um as 420000u, in the same unit as Magic's 0.42.
            value = value.lower()
            try:
                number = float(value[:-1]) * 1e-6 if value.endswith("u") else float(value)
            except ValueError:
                raise NetlistError(f"cannot read '{word}' in the kit netlist") from None
            sizes[key.lower()] = round(number, 4)
        devices.append((words[models[0]], sizes.get("w"), sizes.get("l")))
    return Counter(devices)


def conform(cell, extracted, kit_ports, kit_text):
    """The extracted subcircuit with the kit netlist's port order, checked device for device."""
    joined = join_continuations(line for line in extracted.splitlines() if line.strip() and not line.startswith("*"))
    header = [line for line in joined if line.lower().startswith(".subckt")]
    if len(header) != 1 or header[0].split()[1] != cell or joined[-1].lower() != ".ends":
        raise NetlistError(f"the extracted netlist of {cell} is not one .subckt {cell} with its .ends")
    ports = header[0].split()[2:]
    if sorted(ports) != sorted(kit_ports):
        raise NetlistError(f"{cell}: extracted ports {ports} differ from the kit netlist's {kit_ports}")

    body = []
    wiring = {}
    devices = Counter()
    for line in joined:
        if line is header[0] or line.lower() == ".ends":
            continue
        words = line.split()
        if words[0].upper().startswith("X"):
            _, model, sizes = device_fields(line)
            devices[(model, round(sizes["w"], 4), round(sizes["l"], 4))] += 1
            body.append(line)
        elif words[0].upper().startswith("C"):
            if len(words) != 4:
                raise NetlistError(f"{cell}: cannot read capacitor '{line}'")
            if re.fullmatch(r"0+(\.0*)?f?", words[3]):
                continue
            try:
                value = float(words[3].lower().removesuffix("f"))
            except ValueError:
                raise NetlistError(f"{cell}: cannot read capacitor '{line}'") from None
            pair = tuple(sorted(words[1:3]))
            wiring[pair] = wiring.get(pair, 0.0) + value
        else:
            raise NetlistError(f"{cell}: unexpected line '{line}' in the extracted netlist")

    # Number the capacitors in node order, because Magic writes them in an order that
    # changes from run to run.
    body += [f"C{index} {first} {second} {wiring[(first, second)]:.6g}f"
             for index, (first, second) in enumerate(sorted(wiring))]
    capacitors = len(wiring)

    # the same transistors as the kit's own netlist
    expected = kit_devices(kit_text)
    if devices != expected:
        raise NetlistError(f"{cell}: extracted devices {sorted(devices.items())} differ from the kit netlist's "
                           f"{sorted(expected.items())}")
    text = "\n".join([f".subckt {cell} {' '.join(kit_ports)}", *body, ".ends"])
    return text, sum(devices.values()), capacitors


def library_text(cells, texts, kit_library):
    lines = [
        "* sky130_fd_sc_hd cells extracted from their drawn layouts",
        "* Generated by icemargin/kit_cells.py, which extracts each cell's layout in the kit's mag folder",
        "* with Magic: every transistor with its junction areas and perimeters, and the capacitance of the",
        "* cell's own wiring. Ports follow the kit's cell netlists. Do not edit; rebuild it instead.",
    ]
    for cell in cells:
        kit_ports, kit_text = kit_library[cell]
        text, device_count, capacitors = conform(cell, texts[cell], kit_ports, kit_text)
        print(f"{cell}: {device_count} transistors, {capacitors} wiring capacitors", flush=True)
        lines += ["", text]
    return "\n".join(lines) + "\n"


def cells_of(json_path, top="icemargin_control"):
    """Kit cell types that a Yosys JSON netlist instantiates."""
    try:
        module = json.loads(Path(json_path).read_text())["modules"][top]
        types = {cell["type"] for cell in module["cells"].values()}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise NetlistError(f"cannot read the cells of {top} from {json_path}: {error}") from error
    foreign = sorted(kind for kind in types if not kind.startswith(CELL_PREFIX))
    if foreign:
        raise NetlistError(f"{json_path} uses cells outside the kit: {', '.join(foreign)}")
    return types


def build_library(cells, output, work):
    kit_library = read_cell_library(kit_cell_library())
    unknown = sorted(cell for cell in cells if cell not in kit_library)
    if unknown:
        raise NetlistError(f"{', '.join(unknown)} not in the kit's cell netlists")
    cells = sorted(cells)
    texts = run_magic(cells, Path(work))
    text = library_text(cells, texts, kit_library)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="Extract the kit cells that the macro uses from their layouts.")
    parser.add_argument("json", help="Yosys JSON of the routed control logic")
    parser.add_argument("output", help="SPICE library to write")
    parser.add_argument("--work", help="folder for Magic's files (default: beside the output)")
    args = parser.parse_args(argv)
    try:
        cells = cells_of(args.json) | set(BENCH_CELLS)
        build_library(cells, args.output, args.work or Path(args.output).parent / "kit_cells")
    except NetlistError as error:
        print(f"kit_cells: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.output} with {len(cells)} cells", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
