"""Tests of the mismatch report's sample mean."""
from pathlib import Path

import pytest

from icemargin import mismatch_report as report

CASES = Path(__file__).parent / "cases" / "mismatch"


def test_sample_mean_known_answer():
    mean = report.sample_mean(CASES / "good", "sense_offset", "tt_1v80_25", 3, "offset_mv")
    print(f"mean of three samples {mean:.3f} mV")
    assert mean == pytest.approx((2.5 - 4.0 + 7.0) / 3, abs=1e-9)


def test_sample_mean_fills_only_missing_means():
    figures = {"offset_mv": {"sigma": 5.0, "unit": "mV", "netlist": "schematic"}}
    report.fill_means(CASES / "good", "sense_offset", "tt_1v80_25", 3, figures)
    assert figures["offset_mv"]["mean"] == pytest.approx(1.8333333, abs=1e-6)
    kept = {"offset_mv": {"mean": 9.0, "sigma": 5.0, "unit": "mV", "netlist": "schematic"}}
    report.fill_means(CASES / "good", "sense_offset", "tt_1v80_25", 3, kept)
    assert kept["offset_mv"]["mean"] == 9.0


def test_sample_mean_missing_sample_fails():
    with pytest.raises(report.ReportError, match="no log of sample 4"):
        report.sample_mean(CASES / "good", "sense_offset", "tt_1v80_25", 4, "offset_mv")


def test_sample_mean_garbled_fails():
    with pytest.raises(report.ReportError, match="reads"):
        report.sample_mean(CASES / "garbled", "sense_offset", "tt_1v80_25", 1, "offset_mv")


def test_sample_mean_absent_figure_fails():
    with pytest.raises(report.ReportError, match="0 times"):
        report.sample_mean(CASES / "good", "sense_offset", "tt_1v80_25", 3, "read_snm_mv")
