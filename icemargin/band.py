"""Solver error band of the trim read."""
import re
import sys
from pathlib import Path

from icemargin import solver, waveform
from icemargin.macro_score import sequence_figures
from icemargin.macro_stimulus import FIRST_ACCESS, BenchError, Cycle

# the trim read of icemargin.macro_bench, word 31 (row 15) at the first edge after reset
READ_WORD = 31
READ_DATA = 0x96
READ_WINDOW = 8e-9
WORDLINE = f"wl{READ_WORD >> 1}"

# figures in print order, with their units
FIGURES = [
    ("clk_to_wl", "ns"),
    ("wl_to_sae", "ns"),
    ("clk_to_sae", "ns"),
    ("split", "mV"),
    ("clk_to_q", "ns"),
    ("settle_to_wlen", "ns"),
    ("pch_off_to_wl", "ns"),
    ("wl_off_to_pch", "ns"),
]
SEPARATIONS = ["settle_to_wlen", "pch_off_to_wl", "wl_off_to_pch"]
PLACES = {"ns": 4, "mV": 2}


class BandError(RuntimeError):
    pass


# run folders

def stopped_code(folder):
    """The code the trim search stopped at, the highest of the folder's trim decks."""
    codes = {}
    for deck in folder.glob("trim_code*.sp"):
        match = re.fullmatch(r"trim_code(\d+)\.sp", deck.name)
        if match:
            codes[int(match.group(1))] = deck
    if not codes:
        raise BandError(f"run folder {folder} holds no trim_codeN.sp deck")
    code = max(codes)
    return code, codes[code]


def deck_settings(deck):
    """The supply and the solver settings that a trim deck ran with."""
    text = deck.read_text(errors="replace")
    supply = re.search(r"^vmacro\s+vdd_macro\s+0\s+(\S+)\s*$", text, re.M | re.I)
    if supply is None:
        raise BandError(f"{deck} has no vmacro supply line")
    try:
        vdd = float(supply.group(1))
    except ValueError:
        raise BandError(f"{deck} gives the supply as {supply.group(1)!r}") from None

    options = [line.strip() for line in text.splitlines() if line.lower().startswith(".options")]
    steps = re.findall(r"^tran\s+\S+\s+\S+\s+\S+\s+(\S+)", text, re.M | re.I)
    if len(options) != 1 or len(steps) != 1:
        raise BandError(f"{deck} holds {len(options)} .options lines and {len(steps)} tran lines, expected one each")
    for name, setting in solver.SETTINGS.items():
        if options[0] == setting["options"] and steps[0] == setting["max_step"]:
            return vdd, name
    raise BandError(f"{deck} runs '{options[0]}' with a {steps[0]} step cap, which are not known solver settings")


def read_run(folder, expected):
    """Waveforms, supply and stopped code of one trim run, which must have used the expected settings."""
    folder = Path(folder)
    if not folder.is_dir():
        raise BandError(f"no run folder {folder}")
    code, deck = stopped_code(folder)
    vdd, name = deck_settings(deck)
    if name != expected:
        raise BandError(f"{deck.name} in {folder} ran the {name} settings, not the {expected} ones; "
                        f"check that {solver.SETTINGS_VARIABLE} reached the bench")
    table = waveform.read_table(folder / "waves.txt")
    print(f"{expected} run: code {code}, VDD {vdd} V, {len(table['time'])} time points, from {folder}", flush=True)
    return {"name": expected, "table": table, "vdd": vdd, "code": code}


# timing of the read

def rise(table, name, level, after, before):
    time = waveform.signal(table, "time")
    when = waveform.crossing(time, waveform.signal(table, name), level, True, after, before)
    if when is None:
        raise BandError(f"{name} never rose through {level:.3f} V between {after * 1e9:.3f} and {before * 1e9:.3f} ns")
    return when


def last_q_change(table, clock, vdd, stop):
    """Time of the last Q bit to reach its read value at 50%, of those that change in the read."""
    time = waveform.signal(table, "time")
    arrivals = []
    for bit in range(8):
        values = waveform.signal(table, f"q{bit}")
        new = (READ_DATA >> bit) & 1
        old = waveform.logic_level(waveform.value_at(time, values, clock), vdd)
        if old is None:
            raise BandError(f"q{bit} sits between the rails at the read's clock edge")
        if old == new:
            continue
        arrival = waveform.crossing(time, values, vdd / 2, bool(new), clock, stop)
        if arrival is None:
            raise BandError(f"q{bit} never reached {new} in the read")
        arrivals.append(arrival)
    if not arrivals:
        raise BandError(f"no Q bit changed in the read of 0x{READ_DATA:02x}")
    return max(arrivals)


def separations(run, stop):
    """Sequence separations of the trim read in ns, held to the macro benches' floors."""
    print(f"{run['name']} run: sequence of the read", flush=True)

    # Open the window at the nominal edge, not at the measured CLK crossing, because the macro
    # benches do and the figures must match theirs.
    window = (FIRST_ACCESS, stop, Cycle("read", READ_WORD))
    try:
        figures = sequence_figures(run["table"], [window], run["vdd"])
    except BenchError as error:
        raise BandError(f"the {run['name']} run fails its sequence: {error}") from None
    return {name: figures[f"{name}_ns"] for name in SEPARATIONS}


def read_figures(run):
    """CLK, wordline, SAE and Q times of the trim read, its split and its sequence, as the benches score them."""
    table, vdd = run["table"], run["vdd"]
    stop = min(FIRST_ACCESS + READ_WINDOW, float(waveform.signal(table, "time")[-1]))
    clock = rise(table, "clk", vdd / 2, FIRST_ACCESS - 0.5e-9, FIRST_ACCESS + 1e-9)
    wordline = rise(table, WORDLINE, vdd / 2, clock, stop)
    sense = rise(table, "sae", vdd / 2, clock, stop)
    bits = [(READ_DATA >> bit) & 1 for bit in range(8)]
    split, _ = waveform.split_mv(table, bits, vdd, FIRST_ACCESS, FIRST_ACCESS + READ_WINDOW)
    output = last_q_change(table, clock, vdd, stop)
    figures = {
        "clk_to_wl": (wordline - clock) * 1e9,
        "wl_to_sae": (sense - wordline) * 1e9,
        "clk_to_sae": (sense - clock) * 1e9,
        "split": split,
        "clk_to_q": (output - clock) * 1e9,
    }
    figures.update(separations(run, stop))
    return figures


# band

def band(macro_folder, tight_folder):
    """Figures of both runs and their differences, macro minus tight, by figure name."""
    macro = read_run(macro_folder, "macro")
    tight = read_run(tight_folder, "tight")
    if macro["code"] != tight["code"]:
        raise BandError(f"the trim search stopped at code {macro['code']} with the macro settings "
                        f"and at code {tight['code']} with the tight ones, so the reads differ")
    if macro["vdd"] != tight["vdd"]:
        raise BandError(f"the runs are at {macro['vdd']} V and {tight['vdd']} V")
    macro_figures = read_figures(macro)
    tight_figures = read_figures(tight)
    return {name: (macro_figures[name], tight_figures[name], macro_figures[name] - tight_figures[name])
            for name, _ in FIGURES}


def report(figures):
    lines = []
    for name, unit in FIGURES:
        places = PLACES[unit]
        macro, tight, difference = figures[name]
        key = f"{name}_{unit.lower()}"
        lines += [f"{key}_macro = {macro:.{places}f}",
                  f"{key}_tight = {tight:.{places}f}",
                  f"{key}_difference = {difference:+.{places}f}"]

    # table of both runs
    lines += ["", "| Figure | Unit | Macro | Tight | Macro - tight |", "|---|---|---|---|---|"]
    for name, unit in FIGURES:
        places = PLACES[unit]
        macro, tight, difference = figures[name]
        lines.append(f"| {name} | {unit} | {macro:.{places}f} | {tight:.{places}f} | {difference:+.{places}f} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m icemargin.band MACRO_RUN TIGHT_RUN", file=sys.stderr)
        return 2
    try:
        figures = band(argv[1], argv[2])
    except (BandError, waveform.WaveformError) as error:
        print(f"band: {error}", file=sys.stderr)
        return 1
    except (OSError, UnicodeDecodeError) as error:
        print(f"band: cannot read a run file: {error}", file=sys.stderr)
        return 1
    print(report(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
