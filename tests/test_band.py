"""Solver band tests."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from icemargin import band
from icemargin.band import BandError
from icemargin.waveform import WaveformError

ROOT = Path(__file__).resolve().parent.parent

# The runs in tests/cases/band are typed in by hand: piecewise-linear waveforms at 1.8 V whose
# 50% and threshold crossings fall between samples at known times, and short decks that give each
# run's supply and solver settings.
CASES = ROOT / "tests" / "cases" / "band"
MACRO = CASES / "macro"
TIGHT = CASES / "tight"

# figures of the typed runs, whose read clock crosses 50% at 7.05 ns
MACRO_FIGURES = {"clk_to_wl": 0.35, "wl_to_sae": 0.60, "clk_to_sae": 0.95, "split": 400.0, "clk_to_q": 1.45}
TIGHT_FIGURES = {"clk_to_wl": 0.30, "wl_to_sae": 0.70, "clk_to_sae": 1.00, "split": 420.0, "clk_to_q": 1.35}

# Sequence separations of the typed runs over the window from the 7.00 ns edge to the end of the
# table at 9.00 ns. WLEN and the wordlines conduct above 0.40 V and the precharge is off above
# 1.50 V (VDD less 0.30 V). A launched signal settles where it last enters 1.50 V or more for a 1,
# or 0.40 V or less for a 0. Most edges cross their threshold midway between two samples that lie
# equally far either side of it, such as 1.2 V and 1.8 V about 1.50 V. WL15 keeps the ramps that
# set its 50% crossing, so it conducts 0.20 * 0.40 / 1.80 ns after it leaves 0 V, and RWL opens
# later than WL15 in both runs.
#
# macro: RA4 settles last at 7.20 ns (1.2 V at 7.19 ns, 1.8 V at 7.21 ns), WLEN conducts at
# 7.28 ns, PCH_N rises through 1.50 V at 7.25 ns and WL15 leaves 0 V at 7.30 ns. WL15 falls
# through 0.40 V at 8.67 ns, RWL last at 8.69 ns, and PCH_N falls through 1.50 V at 8.79 ns.
#
# tight: SEL_N settles last at 7.17 ns (0.8 V at 7.16 ns, 0 V at 7.18 ns), WLEN conducts at
# 7.23 ns, PCH_N rises through 1.50 V at 7.19 ns and WL15 leaves 0 V at 7.25 ns. RWL falls
# through 0.40 V at 8.57 ns, WL15 last at 8.62 ns, and PCH_N falls through 1.50 V at 8.69 ns.
MACRO_SEPARATIONS = {
    "settle_to_wlen": 7.28 - 7.20,
    "pch_off_to_wl": 7.30 + 0.20 * 0.40 / 1.80 - 7.25,
    "wl_off_to_pch": 8.79 - 8.69,
}
TIGHT_SEPARATIONS = {
    "settle_to_wlen": 7.23 - 7.17,
    "pch_off_to_wl": 7.25 + 0.20 * 0.40 / 1.80 - 7.19,
    "wl_off_to_pch": 8.69 - 8.62,
}


def run_band(macro, tight):
    print(f"running icemargin.band on {macro.name} and {tight.name}")
    result = subprocess.run([sys.executable, "-m", "icemargin.band", str(macro), str(tight)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    return result


def copy_run(source, target):
    print(f"copying {source.name} to {target}")
    shutil.copytree(source, target)
    return target


def rewrite_signal(run, name, levels):
    """Set a signal of a copied run at the samples given by their time in ns."""
    print(f"setting {name} in {run.name} at " + ", ".join(f"{when} ns" for when in levels))
    waves = run / "waves.txt"
    lines = waves.read_text().splitlines()
    column = lines[0].split().index(name)
    rewritten = [lines[0]]
    found = set()
    for line in lines[1:]:
        fields = line.split()
        when = round(float(fields[0]) * 1e9, 6)
        if when in levels:
            fields[column] = str(levels[when])
            found.add(when)
        rewritten.append(" ".join(fields))
    assert found == set(levels), f"no samples of {run.name} at {sorted(set(levels) - found)} ns"
    waves.write_text("\n".join(rewritten) + "\n")


def drop_signal(run, name):
    print(f"dropping {name} from {run.name}")
    waves = run / "waves.txt"
    lines = waves.read_text().splitlines()
    column = lines[0].split().index(name)
    kept = [" ".join(field for index, field in enumerate(line.split()) if index != column) for line in lines]
    waves.write_text("\n".join(kept) + "\n")


# figures of one run

@pytest.mark.parametrize("folder, expected", [(MACRO, MACRO_FIGURES), (TIGHT, TIGHT_FIGURES)])
def test_known_crossings(folder, expected):
    run = band.read_run(folder, folder.name)
    figures = band.read_figures(run)
    for name, value in expected.items():
        print(f"{folder.name} {name}: {figures[name]:.4f}, expected {value}")
        assert figures[name] == pytest.approx(value, abs=1e-6)


@pytest.mark.parametrize("folder, expected", [(MACRO, MACRO_SEPARATIONS), (TIGHT, TIGHT_SEPARATIONS)])
def test_known_separations(folder, expected):
    run = band.read_run(folder, folder.name)
    figures = band.read_figures(run)
    for name, value in expected.items():
        print(f"{folder.name} {name}: {figures[name]:.6f} ns, expected {value:.6f} ns")
        assert figures[name] == pytest.approx(value, abs=1e-6)


def test_supply_and_code_from_the_deck():
    run = band.read_run(MACRO, "macro")
    assert run["vdd"] == 1.8
    assert run["code"] == 0


# both runs

def test_differences_are_macro_minus_tight():
    figures = band.band(MACRO, TIGHT)
    expected = {"clk_to_wl": 0.05, "wl_to_sae": -0.10, "clk_to_sae": -0.05, "split": -20.0, "clk_to_q": 0.10,
                "settle_to_wlen": 0.02, "pch_off_to_wl": -0.01, "wl_off_to_pch": 0.03}
    macro_expected = {**MACRO_FIGURES, **MACRO_SEPARATIONS}
    tight_expected = {**TIGHT_FIGURES, **TIGHT_SEPARATIONS}
    assert set(figures) == set(expected)
    for name, difference in expected.items():
        macro, tight, measured = figures[name]
        print(f"{name}: {macro:.4f} - {tight:.4f} = {measured:+.4f}")
        assert measured == pytest.approx(difference, abs=1e-6)
        assert macro == pytest.approx(macro_expected[name], abs=1e-6)
        assert tight == pytest.approx(tight_expected[name], abs=1e-6)


def test_report_prints_every_figure_signed():
    lines = band.report(band.band(MACRO, TIGHT)).splitlines()
    expected = ["clk_to_wl_ns_macro = 0.3500", "clk_to_wl_ns_tight = 0.3000", "clk_to_wl_ns_difference = +0.0500",
                "wl_to_sae_ns_difference = -0.1000", "split_mv_difference = -20.00",
                "| clk_to_q | ns | 1.4500 | 1.3500 | +0.1000 |",
                "settle_to_wlen_ns_macro = 0.0800", "settle_to_wlen_ns_tight = 0.0600",
                "settle_to_wlen_ns_difference = +0.0200", "pch_off_to_wl_ns_macro = 0.0944",
                "pch_off_to_wl_ns_tight = 0.1044", "pch_off_to_wl_ns_difference = -0.0100",
                "wl_off_to_pch_ns_difference = +0.0300", "| wl_off_to_pch | ns | 0.1000 | 0.0700 | +0.0300 |"]
    missing = [line for line in expected if line not in lines]
    assert not missing


def test_command_prints_the_band():
    result = run_band(MACRO, TIGHT)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert "clk_to_sae_ns_difference = -0.0500" in lines
    assert "wl_off_to_pch_ns_difference = +0.0300" in lines

    # check that the window opens at the nominal edge, as in the macro benches
    assert "settle_to_wlen_ns 0.0800 ns, floor 0.050 ns, in the read of word 31 at 7.00 ns" in lines


# runs that must fail

def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(BandError, match="no run folder"):
        band.band(MACRO, tmp_path / "absent")


def changed_tight(tmp_path, change):
    run = copy_run(TIGHT, tmp_path / "tight")
    change(run)
    return run


@pytest.mark.parametrize("change, error, match", [
    (lambda folder: (folder / "waves.txt").unlink(), WaveformError, "no waveform file"),
    (lambda folder: (folder / "trim_code0.sp").rename(folder / "trim_code1.sp"), BandError,
     "code 0 with the macro settings and at code 1"),
    (lambda folder: (folder / "trim_code0.sp").unlink(), BandError, "no trim_codeN.sp deck"),
], ids=["missing waves", "codes that differ", "no deck"])
def test_broken_tight_run_fails(tmp_path, change, error, match):
    run = changed_tight(tmp_path, change)
    with pytest.raises(error, match=match):
        band.band(MACRO, run)


def test_garbled_waves_fail():
    with pytest.raises(WaveformError, match="line 21 has 57 fields, expected 60"):
        band.band(MACRO, CASES / "garbled")


def test_garbled_run_exits_non_zero():
    result = run_band(MACRO, CASES / "garbled")
    assert result.returncode == 1
    assert result.stderr.startswith("band: ")


def test_missing_wordline_fails(tmp_path):
    run = copy_run(TIGHT, tmp_path / "tight")
    waves = run / "waves.txt"
    waves.write_text(waves.read_text().replace(" wl15 ", " wl14 ", 1))
    with pytest.raises(WaveformError, match="no vector wl15"):
        band.band(MACRO, run)


def test_missing_crossing_fails(tmp_path):
    run = copy_run(TIGHT, tmp_path / "tight")
    waves = run / "waves.txt"
    lines = waves.read_text().splitlines()
    columns = lines[0].split()
    sae = columns.index("sae")
    held = [lines[0]] + [" ".join("0" if index == sae else field for index, field in enumerate(line.split()))
                         for line in lines[1:]]
    waves.write_text("\n".join(held) + "\n")
    with pytest.raises(BandError, match="sae never rose"):
        band.band(MACRO, run)


# WLEN conducts at 7.21 ns (0 V at 7.20 ns, 0.8 V at 7.22 ns), 0.04 ns after SEL_N settles.
# PCH_N falls through 1.50 V at 8.63 ns (1.8 V at 8.60 ns, 1.2 V at 8.66 ns), 0.06 ns before RWL closes.
BELOW_FLOOR = [
    ("tight", "wlen", {7.22: 0.8, 7.24: 1.8}, r"settle_to_wlen_ns is 0\.0400 ns .* below its floor of 0\.050 ns"),
    ("macro", "pch_n", {8.66: 1.2, 8.68: 0, 8.70: 0, 8.78: 0, 8.80: 0},
     r"wl_off_to_pch_ns is -0\.0600 ns .* below its floor of 0\.050 ns"),
]


@pytest.mark.parametrize("which, name, levels, message", BELOW_FLOOR)
def test_separation_below_its_floor_fails(tmp_path, which, name, levels, message):
    run = copy_run(CASES / which, tmp_path / which)
    rewrite_signal(run, name, levels)
    folders = (run, TIGHT) if which == "macro" else (MACRO, run)
    with pytest.raises(BandError, match=f"the {which} run fails its sequence: {message}"):
        band.band(*folders)


@pytest.mark.parametrize("which, name, levels, message", BELOW_FLOOR)
def test_separation_below_its_floor_exits_non_zero(tmp_path, which, name, levels, message):
    run = copy_run(CASES / which, tmp_path / which)
    rewrite_signal(run, name, levels)
    result = run_band(*((run, TIGHT) if which == "macro" else (MACRO, run)))
    assert result.returncode == 1
    assert result.stderr.startswith("band: ")
    assert "Traceback" not in result.stderr
    assert re.search(message, result.stderr)


@pytest.mark.parametrize("name", ["pch_n", "wlen", "rwl", "wl0", "ra4", "sel_n", "wd7"])
def test_missing_sequence_signal_fails(tmp_path, name):
    run = copy_run(TIGHT, tmp_path / "tight")
    drop_signal(run, name)
    with pytest.raises(WaveformError, match=f"no vector {name} in the waveform"):
        band.band(MACRO, run)


def test_missing_sequence_signal_exits_non_zero(tmp_path):
    run = copy_run(TIGHT, tmp_path / "tight")
    drop_signal(run, "pch_n")
    result = run_band(MACRO, run)
    assert result.returncode == 1
    assert result.stderr.strip() == "band: no vector pch_n in the waveform"


def test_settings_that_did_not_reach_the_bench_fail():
    with pytest.raises(BandError, match="ran the macro settings, not the tight ones"):
        band.band(MACRO, MACRO)
