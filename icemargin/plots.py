"""Datasheet plots from a sign-off run."""
import argparse
import hashlib
import json
import math
import re
import statistics
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

from icemargin import plot_waves  # noqa: E402
from icemargin.snm import SnmError, lobe_squares, read_butterfly, rotated  # noqa: E402
from icemargin import macro_stimulus as stimuli  # noqa: E402
from icemargin import waveform  # noqa: E402
from icemargin.waveform import WaveformError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LIMITS_FILE = ROOT / "signoff" / "icemargin.limits.toml"
SAMPLES = 100
ARRAY_GDS = "build/layout/icemargin_array.gds"
CELL_GDS = "build/layout/icemargin_bitcell_2f.gds"
WAVE_CORNER = "tt_1v80_25"
DPI = 90


class PlotError(RuntimeError):
    pass


@dataclass
class Spread:
    corner: str
    values: list

    @property
    def mean(self):
        return statistics.mean(self.values)

    @property
    def sigma(self):
        # sample deviation (n - 1), as signoff takes its sigma rows
        return statistics.stdev(self.values)

    def mean_less(self, k):
        return self.mean - k * self.sigma


def read_limits(path=LIMITS_FILE):
    """Corner names and the limits that the plots mark."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no limits file {path}")
    with path.open("rb") as handle:
        table = tomllib.load(handle)
    corners = [corner["name"] for corner in table.get("corner", [])]
    if not corners:
        raise PlotError(f"{path} names no corner")
    rows = {row["name"]: row for row in table.get("spec", [])}
    goals = {goal["figure"]: goal for goal in table.get("goal", [])}

    # take each limit from its row or from the first corner's goal
    def bound(entry, key, what):
        if entry is None or key not in entry:
            raise PlotError(f"{path} gives no {key} for {what}")
        return float(entry[key])

    first = corners[0]
    return corners, {
        "read_snm_mv": bound(goals.get(f"read_snm_m4sigma_{first}_mv"), "min", "read SNM"),
        "write_margin_mv": bound(goals.get(f"write_margin_m4sigma_{first}_mv"), "min", "write margin"),
        "offset_mv": bound(rows.get("sense_offset_sigma"), "max", "sense offset sigma"),
        "split_mv": bound(rows.get("bitline_split"), "min", "bitline split"),
    }


def printed_value(folder, figure, logs=("run.log", "post.log")):
    """The one value that a run printed as 'figure = number'."""
    folder = Path(folder)
    if not folder.is_dir():
        raise PlotError(f"no run folder {folder}")
    found = []
    for name in logs:
        log = folder / name
        if log.is_file():
            found += re.findall(rf"^\s*{re.escape(figure)}\s*=\s*(\S+)\s*$", log.read_text(errors="replace"), re.M)
    if len(found) != 1:
        raise PlotError(f"{folder} prints {figure} {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError:
        raise PlotError(f"{folder}: {figure} reads {found[0]!r}") from None
    if not math.isfinite(value):
        raise PlotError(f"{folder}: {figure} is not finite")
    return value


def sample_spread(run, bench, figure, corner, samples=SAMPLES):
    """Every sample's figure at one corner; a missing or extra sample fails."""
    bench_folder = Path(run) / "spec" / bench
    if not bench_folder.is_dir():
        raise PlotError(f"the run has no {bench} folder: {bench_folder}")
    present = sorted(path.name for path in bench_folder.glob(f"{corner}_sample_*"))
    expected = {f"{corner}_sample_{index}" for index in range(1, samples + 1)}
    if set(present) != expected:
        missing = len(expected - set(present))
        extra = len(set(present) - expected)
        raise PlotError(f"{bench} at {corner} has {len(present)} sample runs in {bench_folder}, "
                        f"expected {samples} ({missing} missing, {extra} unexpected)")
    values = [printed_value(bench_folder / f"{corner}_sample_{index}", figure) for index in range(1, samples + 1)]
    return Spread(corner, values)


def worst(spreads, key):
    """The spread whose key is smallest."""
    if not spreads:
        raise PlotError("no corner to choose from")
    return min(spreads, key=key)


def corner_spreads(run, bench, figure, corners, samples):
    spreads = []
    for corner in corners:
        spread = sample_spread(run, bench, figure, corner, samples)
        print(f"  {bench} at {corner}: mean {spread.mean:.2f}, sigma {spread.sigma:.2f}", flush=True)
        spreads.append(spread)
    return spreads


def trim_by_corner(run, corners):
    """{corner: (code, split_mv)} from the trim bench's logs."""
    table = {}
    for corner in corners:
        folder = Path(run) / "spec" / "trim" / corner
        code = printed_value(folder, "code", logs=("command.log",))
        if code != int(code) or not 0 <= code <= 7:
            raise PlotError(f"{folder}: trim code {code} is not one of 0 to 7")
        table[corner] = (int(code), printed_value(folder, "split_mv", logs=("command.log",)))
    return table


def largest_square(butterfly):
    """Lower-left corner and side, in volts, of the smaller lobe's largest square."""
    margin = lobe_squares(butterfly)
    q_across, q_along = rotated(butterfly.forced_q)
    qb_across, qb_along = rotated(butterfly.forced_qb)
    grid = np.union1d(q_across, qb_across)
    grid = grid[(grid >= max(q_across[0], qb_across[0])) & (grid <= min(q_across[-1], qb_across[-1]))]
    upper = np.interp(grid, q_across, q_along)
    lower = np.interp(grid, qb_across, qb_along)
    side = (upper - lower) / math.sqrt(2)
    index = int(np.argmax(side)) if margin.lobe_q_low_mv <= margin.lobe_q_high_mv else int(np.argmin(side))

    # back from the turned frame; the two diagonal ends differ by the side in both q and qb
    ends = [((grid[index] + along) / math.sqrt(2), (along - grid[index]) / math.sqrt(2))
            for along in (upper[index], lower[index])]
    return min(end[0] for end in ends), min(end[1] for end in ends), abs(float(side[index]))


def plot_butterflies(run, spread, name, path):
    """Lowest, median and highest read SNM samples at one corner, with the lowest's square."""
    order = sorted(range(len(spread.values)), key=lambda index: spread.values[index])
    picks = [("lowest", order[0]), ("median", order[len(order) // 2]), ("highest", order[-1])]
    figure, axes = plt.subplots(figsize=(4.4, 4.4), dpi=DPI)
    for (label, index), color in zip(picks, ("C3", "C0", "C2")):
        folder = Path(run) / "spec" / "cell_snm" / f"{spread.corner}_sample_{index + 1}"
        try:
            butterfly = read_butterfly(folder)
            margin = lobe_squares(butterfly)
        except SnmError as error:
            raise PlotError(f"butterfly of sample {index + 1}: {error}") from None

        # The curves must give the figure that the run printed, or the plot shows another cell.
        if abs(margin.snm_mv - spread.values[index]) > 0.05:
            raise PlotError(f"{folder}: curves give {margin.snm_mv:.3f} mV, the run printed {spread.values[index]:.3f}")
        axes.plot(butterfly.forced_q[:, 0], butterfly.forced_q[:, 1], color=color, linewidth=1,
                  label=f"sample {index + 1} ({label}), {margin.snm_mv:.1f} mV")
        axes.plot(butterfly.forced_qb[:, 0], butterfly.forced_qb[:, 1], color=color, linewidth=1)
        if label == "lowest":
            q_corner, qb_corner, side = largest_square(butterfly)
            axes.add_patch(Rectangle((q_corner, qb_corner), side, side, fill=False, color=color, linestyle="--"))
    axes.set_xlabel("q (V)")
    axes.set_ylabel("qb (V)")
    axes.set_aspect("equal")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper right")
    axes.set_title(f"Read butterflies at {spread.corner}, cell_snm (schematic)\n"
                   f"{len(spread.values)} mismatch samples, {name}", fontsize=8)
    save(figure, path)


def plot_histogram(spread, limit, limit_label, marks, title, xlabel, path):
    figure, axes = plt.subplots(figsize=(5.2, 3.2), dpi=DPI)
    axes.hist(spread.values, bins=20, color="C0", alpha=0.8)
    axes.axvline(spread.mean, color="k", linewidth=1, label=f"mean {spread.mean:.1f} mV")
    for k, color in marks:
        axes.axvline(spread.mean_less(k), color=color, linestyle="--", linewidth=1,
                     label=f"mean - {k} sigma {spread.mean_less(k):.1f} mV")
    if limit is not None:
        axes.axvline(limit, color="C3", linewidth=1.5, label=limit_label)
    axes.set_xlabel(xlabel)
    axes.set_ylabel("samples")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper left")
    axes.set_title(title, fontsize=8)
    save(figure, path)


def plot_offset(spread, limit, name, path):
    figure, axes = plt.subplots(figsize=(5.2, 3.2), dpi=DPI)
    axes.hist(spread.values, bins=20, color="C0", alpha=0.8)
    axes.axvline(spread.mean, color="k", linewidth=1, label=f"mean {spread.mean:.2f} mV")
    for sign in (-1, 1):
        axes.axvline(spread.mean + sign * 3 * spread.sigma, color="C1", linestyle="--", linewidth=1,
                     label="mean +/- 3 sigma" if sign > 0 else None)
    axes.set_xlabel("input offset (mV)")
    axes.set_ylabel("samples")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper left")
    axes.set_title(f"sense_offset at {spread.corner} (schematic, untrimmed), {len(spread.values)} samples\n"
                   f"sigma {spread.sigma:.2f} mV against at most {limit:g} mV, {name}", fontsize=8)
    save(figure, path)


def plot_trim(table, limit, name, path):
    corners = list(table)
    splits = [table[corner][1] for corner in corners]
    figure, axes = plt.subplots(figsize=(5.2, 3.2), dpi=DPI)
    bars = axes.bar(range(len(corners)), splits, color="C0")
    for bar, corner in zip(bars, corners):
        axes.text(bar.get_x() + bar.get_width() / 2, bar.get_height(), f"code {table[corner][0]}",
                  ha="center", va="bottom", fontsize=7)
    axes.axhline(limit, color="C3", linewidth=1.5, label=f"at least {limit:g} mV")
    axes.set_xticks(range(len(corners)), corners, fontsize=7)
    axes.set_ylabel("bitline split at SAE (mV)")
    axes.set_ylim(0, 1.15 * max(splits))
    axes.grid(alpha=0.3, axis="y")
    axes.legend(fontsize=7, loc="lower right")
    axes.set_title(f"Trim code and bitline split by corner, trim (extracted array)\n{name}", fontsize=8)
    save(figure, path)


def save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)", flush=True)


def plot_waveform(run, name, path):
    waves = Path(run) / "spec" / "readwrite" / WAVE_CORNER / "waves.txt"
    if not waves.is_file():
        raise PlotError(f"no readwrite waveform at {WAVE_CORNER}: {waves}")
    start = DIAGRAM_EDGES_NS[0][1] - 2.0
    arguments = [str(waves), str(path), "--start-ns", f"{start:g}", "--stop-ns", f"{start + 35.0:g}", "--row", "0",
                 "--bit", "0",
                 "--title", f"readwrite at {WAVE_CORNER} (extracted array), {name}\n"
                            "read word 1, write it back inverted"]
    try:
        status = plot_waves.main(arguments)
    except WaveformError as error:
        raise PlotError(f"readwrite waveform: {error}") from None
    if status != 0:
        raise PlotError(f"plot_waves failed on {waves}")


def readwrite_edge_ns(kind, word, data=None):
    """Clock edge of readwrite's first cycle of this kind on this word, from its wake."""
    for index, cycle in enumerate(stimuli.readwrite_cycles()):
        if cycle.kind == kind and cycle.word == word and (data is None or cycle.data == data) and not cycle.label:
            return (stimuli.WAKE_EDGE + stimuli.PERIOD * (index + 1)) * 1e9
    raise PlotError(f"readwrite has no {kind} of word {word}")


# read of word 1 and the write of its complement in readwrite
DIAGRAM_EDGES_NS = (("read of word 1 (0xAA)", readwrite_edge_ns("read", 1)),
                    ("write of 0x55 to word 1", readwrite_edge_ns("write", 1, 0x55)))
DIAGRAM_ROWS = (("CLK", "clk"), ("A D WE EN", None), ("PCH_N", "pch_n"), ("WLEN", "wlen"), ("WL0", "wl0"),
                ("RWL", "rwl"), ("SAE", "sae"), ("WREN", "wren"), ("DL0", "dl0"), ("DLB0", "dlb0"), ("Q0", "q0"))
DIAGRAM_STEP_NS = 0.1
DIAGRAM_LEAD = 2
DIAGRAM_WIDTH = 38
INPUT_CHANGE_NS = 0.5


def trace(time, values, level, edge_ns):
    """One character a step: low, high, and the edge between them."""
    text = ""
    previous = None
    for index in range(DIAGRAM_WIDTH):
        when = (edge_ns + (index - DIAGRAM_LEAD) * DIAGRAM_STEP_NS) * 1e-9
        high = waveform.value_at(time, values, when) > level
        if previous is None or high == previous:
            text += "-" if high else "_"
        else:
            text += "/" if high else "\\"
        previous = high
    return text


def timing_diagram(table, vdd, name):
    """Text timing diagram of a read and a write, above or below VDD/2."""
    time = table["time"]
    if time[0] > DIAGRAM_EDGES_NS[0][1] * 1e-9 or time[-1] < (DIAGRAM_EDGES_NS[-1][1] + 4) * 1e-9:
        raise PlotError("the readwrite waveform does not cover the traced cycles")
    gap = "    "
    label_width = max(len(label) for label, _ in DIAGRAM_ROWS) + 2
    titles = " " * label_width + gap.join(f"{title:<{DIAGRAM_WIDTH}}" for title, _ in DIAGRAM_EDGES_NS)
    scale = ""
    for index in range(DIAGRAM_WIDTH):
        offset = index - DIAGRAM_LEAD
        scale += "|" if offset >= 0 and offset % 5 == 0 else " "
    scale = list(scale)
    for index in range(DIAGRAM_LEAD, DIAGRAM_WIDTH, 5):
        label = f"{(index - DIAGRAM_LEAD) * DIAGRAM_STEP_NS:g}"
        for position, character in enumerate(label):
            if index + 1 + position < DIAGRAM_WIDTH and scale[index + 1 + position] == " ":
                scale[index + 1 + position] = character
    scale = "".join(scale)
    lines = [f"Generated by python3 -m icemargin.plots from readwrite at {WAVE_CORNER} (extracted array), {name}. Do not edit.",
             "", titles.rstrip(), (" " * label_width + gap.join(scale for _ in DIAGRAM_EDGES_NS)).rstrip()]
    for label, vector in DIAGRAM_ROWS:
        traces = []
        for _, edge_ns in DIAGRAM_EDGES_NS:
            if vector is None:
                change = DIAGRAM_LEAD + round(INPUT_CHANGE_NS / DIAGRAM_STEP_NS)
                traces.append("=" * change + "X" + "=" * (DIAGRAM_WIDTH - change - 1))
            else:
                if vector not in table:
                    raise PlotError(f"the readwrite waveform has no {vector}")
                traces.append(trace(time, table[vector], vdd / 2, edge_ns))
        lines.append(f"{label:<{label_width}}" + gap.join(traces))
    return "\n".join(lines) + "\n"


def write_timing_diagram(run, name, path):
    waves = Path(run) / "spec" / "readwrite" / WAVE_CORNER / "waves.txt"
    try:
        table = waveform.read_table(waves)
    except WaveformError as error:
        raise PlotError(f"readwrite waveform: {error}") from None
    vdd = max(table["clk"])
    text = timing_diagram(table, vdd, name)
    Path(path).write_text(text)
    print(f"wrote {path}", flush=True)


def run_tree(run):
    """The project tree that made a run in its build/signoff/NAME folder."""
    run = Path(run).resolve()
    if run.parent.name != "signoff" or run.parent.parent.name != "build":
        raise PlotError(f"{run} is not a build/signoff/NAME folder")
    return run.parents[2]


def check_array_gds(run, gds):
    """The array's GDS must be the one that the run simulated."""
    report = Path(run) / "report.json"
    if not report.is_file():
        raise PlotError(f"no report.json in {run}")
    inputs = json.loads(report.read_text()).get("inputs", {})
    if ARRAY_GDS not in inputs:
        raise PlotError(f"{report} lists no {ARRAY_GDS} among its inputs")
    if not gds.is_file():
        raise PlotError(f"no array GDS {gds}")
    if hashlib.sha256(gds.read_bytes()).hexdigest() != inputs[ARRAY_GDS]:
        raise PlotError(f"{gds} is not the GDS that the run simulated")


def plot_layout(gds, path, size):
    if not gds.is_file():
        raise PlotError(f"no GDS {gds}")
    command = ["klayout", "-zz", "-r", str(ROOT / "layout" / "plot_layout.py"),
               "-rd", f"gds={gds}", "-rd", f"png={path}", "-rd", f"size={size}"]
    print(f"running {' '.join(command)}", flush=True)
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise PlotError("klayout is not on the path") from None
    if result.returncode != 0 or not Path(path).is_file():
        raise PlotError(f"klayout failed on {gds}: {(result.stdout + result.stderr).strip()[-400:]}")


def run_name(tree):
    """The short commit of the tree that holds the run."""
    result = subprocess.run(["git", "-C", str(tree), "log", "-1", "--format=%h"], capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise PlotError(f"cannot name the run: {tree} is not a git checkout; give --name")
    return f"sign-off run at {result.stdout.strip()}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Make every datasheet plot from one sign-off run.")
    parser.add_argument("run", help="build/signoff/icemargin folder of a signoff run")
    parser.add_argument("--doc", default=str(ROOT / "doc"), help="folder for the PNG files")
    parser.add_argument("--name", help="the run's name in each title (default: its tree's commit)")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    options = parser.parse_args(argv)
    if options.samples < 2:
        parser.error("a sigma needs at least 2 samples")
    run, doc = Path(options.run), Path(options.doc)

    try:
        corners, limits = read_limits()
        tree = run_tree(run)
        name = options.name or run_name(tree)
        print(f"plotting {run} as '{name}' into {doc}", flush=True)

        # read SNM, worst corner by mean minus 4 sigma
        print("reading cell_snm samples", flush=True)
        snm = worst(corner_spreads(run, "cell_snm", "read_snm_mv", corners, options.samples),
                    key=lambda spread: spread.mean_less(4))
        plot_butterflies(run, snm, name, doc / "butterfly_worst.png")
        plot_histogram(snm, limits["read_snm_mv"], f"at least {limits['read_snm_mv']:g} mV at mean - 4 sigma",
                       [(4, "C1"), (5, "C2")],
                       f"cell_snm at {snm.corner} (schematic), {len(snm.values)} samples, {name}",
                       "read SNM (mV)", doc / "read_snm_hist.png")

        # write margin, worst corner by mean minus 4 sigma
        print("reading cell_write samples", flush=True)
        write = worst(corner_spreads(run, "cell_write", "write_margin_mv", corners, options.samples),
                      key=lambda spread: spread.mean_less(4))
        plot_histogram(write, limits["write_margin_mv"],
                       f"at least {limits['write_margin_mv']:g} mV at mean - 4 sigma", [(4, "C1")],
                       f"cell_write at {write.corner} (schematic), {len(write.values)} samples, {name}",
                       "write margin, bitline trip (mV)", doc / "write_margin_hist.png")

        # sense offset, worst corner by sigma
        print("reading sense_offset samples", flush=True)
        offsets = corner_spreads(run, "sense_offset", "offset_mv", corners, options.samples)
        plot_offset(worst(offsets, key=lambda spread: -spread.sigma), limits["offset_mv"], name,
                    doc / "sense_offset_hist.png")

        # trim code and split
        print("reading trim logs", flush=True)
        plot_trim(trim_by_corner(run, corners), limits["split_mv"], name, doc / "trim_by_corner.png")

        # read and write waveform, and its timing diagram
        plot_waveform(run, name, doc / "readwrite.png")
        write_timing_diagram(run, name, doc / "readwrite_timing.txt")

        # drawn cell and array from the run's own tree
        gds = tree / ARRAY_GDS
        check_array_gds(run, gds)
        plot_layout(tree / CELL_GDS, doc / "cell_layout.png", 600)
        plot_layout(gds, doc / "array_layout.png", 520)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print("every plot written", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
