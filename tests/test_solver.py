"""Solver account and settings."""
from pathlib import Path

import pytest

from icemargin import solver

CASES = Path(__file__).parent / "cases" / "solver"


def test_account_reads_counts_and_times():
    account = solver.read_account((CASES / "account.log").read_text())
    assert account["points"] == 500
    assert account["rejected"] == 100
    assert account["accepted"] == 400
    assert account["iterations"] == 2000
    assert account["iterations_per_point"] == pytest.approx(5.0)
    assert account["setup_s"] == pytest.approx(20.0)
    assert account["load_s"] == pytest.approx(20.0)
    assert account["factor_s"] == pytest.approx(6.0)
    assert account["solve_s"] == pytest.approx(1.0)


def test_account_line_names_every_figure():
    line = solver.account_line("trim_code0", solver.read_account((CASES / "account.log").read_text()))
    assert line.startswith("solver account trim_code0: 500 points, 100 rejected, 2000 iterations (5.00 an accepted point)")
    assert "setup 20.0 s, analysis 30.0 s (load 20.0, factor 6.0, solve 1.0)" in line


def test_account_without_transient_keeps_iterations():
    account = solver.read_account((CASES / "account.log").read_text(), transient=False)
    assert account == {"elapsed_s": 50.0, "iterations": 2000}


@pytest.mark.parametrize("name", ["garbled.log", "no_load.log"])
def test_account_garbled_or_cut_fails(name):
    with pytest.raises(solver.SolverError):
        solver.read_account((CASES / name).read_text())


def test_log_without_account_fails():
    with pytest.raises(solver.SolverError, match="rusage"):
        solver.read_account("ngspice-45 done\n")


def test_settings_by_name_and_variable(monkeypatch):
    monkeypatch.delenv(solver.SETTINGS_VARIABLE, raising=False)
    assert solver.settings()["name"] == "macro"
    monkeypatch.setenv(solver.SETTINGS_VARIABLE, "tight")
    assert solver.settings()["max_step"] == "10p"
    monkeypatch.setenv(solver.SETTINGS_VARIABLE, "nosuch")
    with pytest.raises(solver.SolverError):
        solver.settings()
