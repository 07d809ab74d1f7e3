"""Solver band tests."""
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
# 50% crossings fall between samples at known times, and short decks that give each run's supply
# and solver settings.
CASES = ROOT / "tests" / "cases" / "band"
MACRO = CASES / "macro"
TIGHT = CASES / "tight"

# figures of the typed runs, whose read clock crosses 50% at 7.05 ns
MACRO_FIGURES = {"clk_to_wl": 0.35, "wl_to_sae": 0.60, "clk_to_sae": 0.95, "split": 400.0, "clk_to_q": 1.45}
TIGHT_FIGURES = {"clk_to_wl": 0.30, "wl_to_sae": 0.70, "clk_to_sae": 1.00, "split": 420.0, "clk_to_q": 1.35}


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


# figures of one run

@pytest.mark.parametrize("folder, expected", [(MACRO, MACRO_FIGURES), (TIGHT, TIGHT_FIGURES)])
def test_known_crossings(folder, expected):
    run = band.read_run(folder, folder.name)
    figures = band.read_figures(run)
    for name, value in expected.items():
        print(f"{folder.name} {name}: {figures[name]:.4f}, expected {value}")
        assert figures[name] == pytest.approx(value, abs=1e-6)


def test_supply_and_code_from_the_deck():
    run = band.read_run(MACRO, "macro")
    assert run["vdd"] == 1.8
    assert run["code"] == 0


# both runs

def test_differences_are_macro_minus_tight():
    figures = band.band(MACRO, TIGHT)
    expected = {"clk_to_wl": 0.05, "wl_to_sae": -0.10, "clk_to_sae": -0.05, "split": -20.0, "clk_to_q": 0.10}
    for name, difference in expected.items():
        macro, tight, measured = figures[name]
        print(f"{name}: {macro:.4f} - {tight:.4f} = {measured:+.4f}")
        assert measured == pytest.approx(difference, abs=1e-6)
        assert macro == pytest.approx(MACRO_FIGURES[name], abs=1e-6)
        assert tight == pytest.approx(TIGHT_FIGURES[name], abs=1e-6)


def test_report_prints_every_figure_signed():
    lines = band.report(band.band(MACRO, TIGHT)).splitlines()
    expected = ["clk_to_wl_ns_macro = 0.3500", "clk_to_wl_ns_tight = 0.3000", "clk_to_wl_ns_difference = +0.0500",
                "wl_to_sae_ns_difference = -0.1000", "split_mv_difference = -20.00",
                "| clk_to_q | ns | 1.4500 | 1.3500 | +0.1000 |"]
    missing = [line for line in expected if line not in lines]
    assert not missing


def test_command_prints_the_band():
    result = run_band(MACRO, TIGHT)
    assert result.returncode == 0
    assert "clk_to_sae_ns_difference = -0.0500" in result.stdout.splitlines()


# runs that must fail

def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(BandError, match="no run folder"):
        band.band(MACRO, tmp_path / "absent")


def test_missing_waves_fails(tmp_path):
    run = copy_run(TIGHT, tmp_path / "tight")
    (run / "waves.txt").unlink()
    with pytest.raises(WaveformError, match="no waveform file"):
        band.band(MACRO, run)


def test_garbled_waves_fail():
    with pytest.raises(WaveformError, match="line 15 has 25 fields"):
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


def test_codes_that_differ_fail(tmp_path):
    run = copy_run(TIGHT, tmp_path / "tight")
    (run / "trim_code0.sp").rename(run / "trim_code1.sp")
    with pytest.raises(BandError, match="code 0 with the macro settings and at code 1"):
        band.band(MACRO, run)


def test_run_without_deck_fails(tmp_path):
    run = copy_run(TIGHT, tmp_path / "tight")
    (run / "trim_code0.sp").unlink()
    with pytest.raises(BandError, match="no trim_codeN.sp deck"):
        band.band(MACRO, run)


def test_settings_that_did_not_reach_the_bench_fail():
    with pytest.raises(BandError, match="ran the macro settings, not the tight ones"):
        band.band(MACRO, MACRO)
