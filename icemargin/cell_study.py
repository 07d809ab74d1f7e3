"""Bit cell study."""
import argparse
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from icemargin.snm import FORCE_Q_FILE, FORCE_QB_FILE, SnmError, lobe_squares, read_butterfly

ROOT = Path(__file__).resolve().parents[1]
CELL_FILE = ROOT / "spice" / "icemargin_cell.spice"
LIMITS_FILE = ROOT / "signoff" / "icemargin.limits.toml"
WORK = ROOT / "build" / "cell"
PLOT_FILE = ROOT / "doc" / "butterfly.png"
WORST_CORNER = "sf_1v62_85"
SHIFT_MV = 10.0
SWEEP_STEP = 0.002
PORT_NODES = {"bl": "bl", "blb": "blb", "wl": "wl", "vdd": "vdd", "vssa": "0", "vss": "0"}
ROLES = ["access_q", "access_qb", "pulldown_q", "pulldown_qb", "pullup_q", "pullup_qb"]
ROLE_LABELS = {
    "access_q": "access, q side",
    "access_qb": "access, qb side",
    "pulldown_q": "pull-down pair, q side",
    "pulldown_qb": "pull-down pair, qb side",
    "pullup_q": "pull-up, q side",
    "pullup_qb": "pull-up, qb side",
}


class StudyError(RuntimeError):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    sizes: str

    @property
    def is_pfet(self):
        return "pfet" in self.model.lower()

    def role(self):
        terminals = {self.drain.lower(), self.source.lower()}
        side = "q" if "q" in terminals else "qb" if "qb" in terminals else None
        if side is None:
            raise StudyError(f"{self.name} touches neither storage node")
        if self.is_pfet:
            return f"pullup_{side}"
        if terminals & {"bl", "blb"}:
            return f"access_{side}"
        if terminals & {"vss", "vssa"}:
            return f"pulldown_{side}"
        raise StudyError(f"cannot tell the role of {self.name}")


def read_cell(path=CELL_FILE):
    """Devices of icemargin_cell, with continuation lines joined and reasons dropped."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no cell netlist {path}")
    text = re.sub(r"\n\+", " ", path.read_text())
    body = re.search(r"^\.subckt\s+icemargin_cell\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise StudyError(f"no icemargin_cell subcircuit in {path}")
    devices = []
    for line in body.group(1).splitlines()[1:]:
        line = line.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        if not fields[0].lower().startswith("x") or len(fields) < 6:
            raise StudyError(f"unexpected line in the cell: {line}")
        devices.append(Device(fields[0], *fields[1:6], " ".join(fields[6:])))
    if not devices:
        raise StudyError(f"icemargin_cell in {path} holds no devices")
    return devices


def one_finger(devices):
    """The same cell with a single pull-down finger a side."""
    kept, seen = [], set()
    for device in devices:
        role = device.role()
        if role.startswith("pulldown"):
            if role in seen:
                continue
            seen.add(role)
        kept.append(device)
    return kept


def node(name):
    return PORT_NODES.get(name.lower(), name.lower())


def deck_text(devices, corner, cases, kit_lib):
    lines = [
        f"* icemargin cell study at {corner['name']}",
        f".lib {kit_lib} {corner['process']}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        "",
        "* read condition",
        "vdd vdd 0 {vdd}",
        "vbl bl_drive 0 {vdd}",
        "rbl bl_drive bl 100",
        "vblb blb_drive 0 {vdd}",
        "rblb blb_drive blb 100",
        "vwl wl_drive 0 {vdd}",
        "rwl wl_drive wl 100",
        "",
        "* cell, flattened, each gate behind its own shift source",
    ]
    roles = sorted({device.role() for device in devices})
    for device in devices:
        gate = f"g_{device.role()}"
        lines.append(f"{device.name} {node(device.drain)} {gate} {node(device.source)} "
                     f"{node(device.bulk)} {device.model} {device.sizes}")
    lines.append("")
    for role in roles:
        lines.append(f"vshift_{role} {node(gate_of(devices, role))} g_{role} 0")
    lines += [
        "",
        "* forcing sources",
        "vforce_q force_q 0 0",
        "rforce_q force_q q 1e-3",
        "vforce_qb force_qb 0 0",
        "rforce_qb force_qb qb 1e12",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
    ]

    # one pair of sweeps a case
    for case, role, shift in cases:
        lines.append(f"* case {case}")
        if role:
            lines.append(f"alter vshift_{role} dc={shift:.6g}")
        lines += [
            "alter rforce_q 1e-3",
            "alter rforce_qb 1e12",
            f"dc vforce_q 0 {corner['vdd']} {SWEEP_STEP}",
            f"wrdata {case}/{FORCE_Q_FILE} v(q) v(qb)",
            "alter rforce_q 1e12",
            "alter rforce_qb 1e-3",
            f"dc vforce_qb 0 {corner['vdd']} {SWEEP_STEP}",
            f"wrdata {case}/{FORCE_QB_FILE} v(q) v(qb)",
        ]
        if role:
            lines.append(f"alter vshift_{role} dc=0")
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


def gate_of(devices, role):
    gates = {device.gate for device in devices if device.role() == role}
    if len(gates) != 1:
        raise StudyError(f"devices of {role} do not share one gate net: {sorted(gates)}")
    return gates.pop()


def shift_cases(devices):
    """Nominal, then each role's threshold raised and lowered by SHIFT_MV."""
    cases = [("nominal", None, 0.0)]
    present = {device.role() for device in devices}
    for role in ROLES:
        if role not in present:
            raise StudyError(f"the cell has no {role} device")
        for sign, label in ((1, "up"), (-1, "down")):
            # The source lowers the gate drive of an nfet and raises that of a pfet, so |Vt| rises either way.
            polarity = -1 if role.startswith("pullup") else 1
            cases.append((f"{role}_{label}", role, polarity * sign * SHIFT_MV * 1e-3))
    return cases


def corners():
    if not LIMITS_FILE.is_file():
        raise StudyError(f"no limits file {LIMITS_FILE}")
    with LIMITS_FILE.open("rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table.get("corner", [])}


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set, so the kit's models cannot be found")
    path = Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not path.is_file():
        raise StudyError(f"no kit model library {path}")
    return path


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def run_deck(folder, devices, corner, cases):
    """Write and run one study deck, then return {case: Margin}."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for case, _, _ in cases:
        (folder / case).mkdir(exist_ok=True)
        for name in (FORCE_Q_FILE, FORCE_QB_FILE):
            (folder / case / name).unlink(missing_ok=True)
    deck = folder / "study.sp"
    deck.write_text(deck_text(devices, corner, cases, kit_library()))
    print(f"running ngspice on {shown(deck)} ({len(cases)} cases)", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / "study.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr, re.M | re.I):
        raise StudyError(f"ngspice failed on {deck}; see {folder / 'study.log'}")
    margins = {}
    for case, _, _ in cases:
        try:
            margins[case] = lobe_squares(read_butterfly(folder / case, "v(q)", "v(qb)"))
        except SnmError as error:
            raise StudyError(f"case {case} at {corner['name']}: {error}") from None
    return margins


def sensitivities(margins):
    """Central difference of each lobe against each role's threshold, in mV per mV."""
    span = 2 * SHIFT_MV
    table = {}
    for role in ROLES:
        up, down = margins[f"{role}_up"], margins[f"{role}_down"]
        table[role] = ((up.lobe_q_low_mv - down.lobe_q_low_mv) / span,
                       (up.lobe_q_high_mv - down.lobe_q_high_mv) / span)
    return table


def plot(curves, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(4, 4), dpi=100)
    for (label, butterfly), color in zip(curves, ("C0", "C1", "C2")):
        axes.plot(butterfly.forced_q[:, 0], butterfly.forced_q[:, 1], color=color, label=label)
        axes.plot(butterfly.forced_qb[:, 0], butterfly.forced_qb[:, 1], color=color)
    axes.set_xlabel("q (V)")
    axes.set_ylabel("qb (V)")
    axes.set_aspect("equal")
    axes.legend(fontsize=7, loc="upper right")
    axes.set_title("Read butterfly, make cell (schematic, nominal devices)", fontsize=8)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {shown(path)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Butterfly, read SNM, threshold sensitivity and finger gain.")
    parser.add_argument("--worst", default=WORST_CORNER, help="worst corner for read SNM")
    parser.add_argument("--no-plot", action="store_true")
    options = parser.parse_args(argv)

    try:
        known = corners()
        devices = read_cell()
        single = one_finger(devices)
        names = ["tt_1v80_25"] + ([options.worst] if options.worst != "tt_1v80_25" else [])
        for name in names:
            if name not in known:
                raise StudyError(f"corner {name} is not in {LIMITS_FILE.name}")

        # run both sizings at each corner
        results = {}
        for name in names:
            results[name] = run_deck(WORK / name / "two_finger", devices, known[name], shift_cases(devices))
            results[name, "one"] = run_deck(WORK / name / "one_finger", single, known[name],
                                            [("nominal", None, 0.0)])
    except StudyError as error:
        print(f"cell_study: {error}", file=sys.stderr)
        return 1

    # read SNM and finger gain
    print()
    print(f"{'corner':<14}{'sizing':<13}{'read SNM':>10}{'q-low lobe':>12}{'q-high lobe':>13}  (mV, schematic, nominal devices)")
    for name in names:
        for label, key in (("two fingers", name), ("one finger", (name, "one"))):
            margin = results[key]["nominal"]
            print(f"{name:<14}{label:<13}{margin.snm_mv:>10.1f}{margin.lobe_q_low_mv:>12.1f}{margin.lobe_q_high_mv:>13.1f}")
    print()
    for name in names:
        two, one = results[name]["nominal"].snm_mv, results[name, "one"]["nominal"].snm_mv
        print(f"second finger gain at {name}: {two - one:+.1f} mV ({100 * (two - one) / one:+.1f}%)"
              if one > 0 else f"second finger gain at {name}: one-finger SNM is zero")

    # threshold sensitivity
    print()
    print(f"SNM sensitivity to a {SHIFT_MV:.0f} mV rise of |Vt| (mV per mV, central difference)")
    header = f"{'device':<26}" + "".join(f"{name + ' q-low':>20}{name + ' q-high':>20}" for name in names)
    print(header)
    tables = {name: sensitivities(results[name]) for name in names}
    for role in ROLES:
        row = f"{ROLE_LABELS[role]:<26}"
        for name in names:
            low, high = tables[name][role]
            row += f"{low:>20.3f}{high:>20.3f}"
        print(row)

    if not options.no_plot:
        curves = [("tt_1v80_25, two fingers", read_butterfly(WORK / "tt_1v80_25/two_finger/nominal", "v(q)", "v(qb)")),
                  ("tt_1v80_25, one finger", read_butterfly(WORK / "tt_1v80_25/one_finger/nominal", "v(q)", "v(qb)"))]
        if options.worst != "tt_1v80_25":
            curves.append((f"{options.worst}, two fingers",
                           read_butterfly(WORK / options.worst / "two_finger/nominal", "v(q)", "v(qb)")))
        plot(curves, PLOT_FILE)
    return 0


if __name__ == "__main__":
    sys.exit(main())
