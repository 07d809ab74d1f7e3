"""Mismatch report for the cell and sense benches."""
import argparse
import csv
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/icemargin.toml"
LIMITS_FILE = ROOT / "signoff" / "icemargin.limits.toml"
BENCHES = ["cell_snm", "cell_write", "sense_offset"]
STATISTICS = ("mean", "sigma")


class ReportError(RuntimeError):
    pass


def row_figures():
    """{row name: (bench, figure, statistic)} for the sampled rows of the limits file."""
    if not LIMITS_FILE.is_file():
        raise ReportError(f"no limits file {LIMITS_FILE}")
    with LIMITS_FILE.open("rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    table = {}
    for row in rows:
        statistic = row.get("statistic")
        if statistic in STATISTICS and "samples" in row:
            bench, _, figure = row["figure"].partition(".")
            table[row["name"]] = (bench, figure, statistic)
    return table


def bench_deck(bench):
    with (ROOT / CONFIG).open("rb") as handle:
        benches = tomllib.load(handle).get("bench", [])
    for entry in benches:
        if entry.get("name") == bench:
            return entry.get("deck")
    raise ReportError(f"bench {bench} is not in {CONFIG}")


def run_bench(bench, corner, samples, cores, folder):
    deck = bench_deck(bench)
    if deck and not (ROOT / deck).is_file():
        raise ReportError(f"the deck {deck} of bench {bench} is missing")
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", str(samples),
               "--out", str(folder.relative_to(ROOT)), "-j", str(cores)]
    print(f"running {' '.join(command)}", flush=True)
    log = folder.parent / f"{bench}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    with log.open("w") as handle:
        result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ReportError(f"signoff sim exited with {result.returncode} on {bench}; see {log.relative_to(ROOT)}")


def read_values(path, bench, corner, samples, figures):
    """{figure: {statistic: value, 'unit': unit, 'netlist': netlist}} for one bench at one corner."""
    if not path.is_file():
        raise ReportError(f"no values file {path}")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "unit", "netlist"} - set(reader.fieldnames or [])
        if missing:
            raise ReportError(f"{path} lacks the columns {', '.join(sorted(missing))}")
        entries = list(reader)

    # Prefer the row named for this corner, because --corner runs every row at the chosen corner.
    chosen = {}
    for entry in entries:
        if entry["row"] not in figures:
            continue
        row_bench, figure, statistic = figures[entry["row"]]
        if row_bench != bench:
            continue
        where = entry["where"]
        if corner not in where or f"of {samples} samples" not in where:
            raise ReportError(f"{path}: row {entry['row']} was measured at '{where}', "
                              f"not at {corner} with {samples} samples")
        if not entry["value"].strip():
            raise ReportError(f"{path}: row {entry['row']} has no value")
        try:
            value = float(entry["value"])
        except ValueError:
            raise ReportError(f"{path}: row {entry['row']} has a value that is not a number: "
                              f"{entry['value']!r}") from None
        key = (figure, statistic)
        if key not in chosen or entry["row"].endswith(corner):
            chosen[key] = (value, entry["unit"], entry["netlist"])
    if not chosen:
        raise ReportError(f"{path} holds no sampled row of bench {bench}")

    result = {}
    for (figure, statistic), (value, unit, netlist) in chosen.items():
        record = result.setdefault(figure, {"unit": unit, "netlist": netlist})
        record[statistic] = value
    return result


def sample_mean(folder, bench, corner, samples, figure):
    """Mean of a figure over the sample runs' own printed lines, for a statistic no row records."""
    values = []
    for index in range(1, samples + 1):
        log = folder / "spec" / bench / f"{corner}_sample_{index}" / "run.log"
        if not log.is_file():
            raise ReportError(f"no log of sample {index}: {log}")
        found = re.findall(rf"^\s*{re.escape(figure)}\s*=\s*(\S+)", log.read_text(errors="replace"), re.M)
        if len(found) != 1:
            raise ReportError(f"{log} prints {figure} {len(found)} times, expected once")
        try:
            values.append(float(found[0]))
        except ValueError:
            raise ReportError(f"{log}: {figure} reads {found[0]!r}") from None
    return sum(values) / len(values)


def fill_means(folder, bench, corner, samples, figures):
    for figure, record in figures.items():
        if record.get("mean") is None:
            record["mean"] = sample_mean(folder, bench, corner, samples, figure)
    return figures


def summary_rows(bench, figures):
    rows = []
    for figure, record in sorted(figures.items()):
        mean, sigma = record.get("mean"), record.get("sigma")
        if mean is not None and sigma is not None:
            bounds = (mean - 4 * sigma, mean - 5 * sigma)
        else:
            bounds = (None, None)
        rows.append((f"{bench}.{figure}", mean, sigma, *bounds, record["unit"], record["netlist"]))
    return rows


def text(value):
    return "n/a" if value is None else f"{value:.1f}"


def print_table(rows):
    print(f"{'figure':<28}{'mean':>9}{'sigma':>9}{'mean-4s':>9}{'mean-5s':>9}  unit  netlist")
    for figure, mean, sigma, four, five, unit, netlist in rows:
        print(f"{figure:<28}{text(mean):>9}{text(sigma):>9}{text(four):>9}{text(five):>9}  {unit:<5} {netlist}")


def write_summary(path, corner, samples, rows, failures):
    lines = [
        f"# Mismatch summary at {corner}",
        "",
        f"Each figure comes from {samples} mismatch samples of `signoff sim` at {corner}, "
        "with signoff's own fixed seeds. A mean that no row records is taken from the sample runs' own printed figures.",
        "",
        "| Figure | Mean | Sigma | Mean - 4 sigma | Mean - 5 sigma | Unit | Netlist |",
        "|---|---|---|---|---|---|---|",
    ]
    for figure, mean, sigma, four, five, unit, netlist in rows:
        lines.append(f"| {figure} | {text(mean)} | {text(sigma)} | {text(four)} | {text(five)} | {unit} | {netlist} |")
    if failures:
        lines += ["", "## Failed benches", ""]
        lines += [f"- {bench}: {reason}" for bench, reason in failures]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path.relative_to(ROOT)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Mean and sigma of the cell margins and sense offset at one corner.")
    parser.add_argument("corner")
    parser.add_argument("--samples", type=int, default=100)
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--bench", action="append", choices=BENCHES, help="run only these benches")
    parser.add_argument("--no-run", action="store_true", help="read the out folders of an earlier run")
    options = parser.parse_args(argv)
    base = ROOT / "build" / "mc" / options.corner

    try:
        figures = row_figures()
    except (ReportError, tomllib.TOMLDecodeError) as error:
        print(f"mismatch_report: {error}", file=sys.stderr)
        return 1

    # run and read each bench, carrying on past a failure
    rows, failures = [], []
    for bench in options.bench or BENCHES:
        folder = base / bench
        try:
            if not options.no_run:
                run_bench(bench, options.corner, options.samples, options.cores, folder)
            values = read_values(folder / "spec" / "values.csv", bench, options.corner, options.samples, figures)
            values = fill_means(folder, bench, options.corner, options.samples, values)
            rows += summary_rows(bench, values)
            print(f"{bench}: read {len(values)} figure(s)", flush=True)
        except (ReportError, tomllib.TOMLDecodeError, OSError) as error:
            print(f"mismatch_report: {bench} failed: {error}", file=sys.stderr, flush=True)
            failures.append((bench, str(error)))

    print()
    print_table(rows)
    write_summary(base / "summary.md", options.corner, options.samples, rows, failures)
    if failures:
        print(f"mismatch_report: {len(failures)} bench(es) failed: {', '.join(bench for bench, _ in failures)}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
