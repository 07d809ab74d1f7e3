"""Logic bench and reset test tests."""
from pathlib import Path

import pytest

from icemargin.logic_bench import BenchError, count_failures, run_bench
from icemargin.logic_reset import count_unknowns

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "control"


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def case(name):
    print(f"reading {name}")
    return (CASES / name).read_text()


# reset log

def test_unknown_and_wrong_lines_are_counted_apart():
    unknown, wrong = count_unknowns(case("reset_log.txt"))
    assert len(unknown) == 2
    assert len(wrong) == 1
    assert unknown[1].startswith("unknown: RA[3]")


def test_reset_log_cut_short_fails():
    with pytest.raises(BenchError, match="stopped before its end"):
        count_unknowns(case("reset_log_cut.txt"))


def test_reset_log_without_samples_fails():
    with pytest.raises(BenchError, match="no samples"):
        count_unknowns(case("reset_log.txt").replace("checked 1040 samples", "checked 0 samples"))


# bench log

def test_failure_lines_are_counted():
    failures, reads, holds = count_failures(case("bench_log.txt"))
    assert len(failures) == 2
    assert (reads, holds) == (320, 828)


def test_bench_log_cut_short_fails():
    with pytest.raises(BenchError, match="stopped before its end"):
        count_failures(case("bench_log_cut.txt"))


def test_bench_without_reads_fails():
    with pytest.raises(BenchError, match="made no checks"):
        count_failures(case("bench_log_no_reads.txt"))


# whole runs on the RTL

def test_reset_test_passes_on_the_rtl(tmp_path):
    unknown, wrong = count_unknowns(run_bench(tmp_path, "logic_reset"))
    assert unknown == [] and wrong == []


def test_logic_bench_passes_on_the_rtl(tmp_path):
    failures, reads, holds = count_failures(run_bench(tmp_path, "logic_bench"))
    assert failures == []
    assert reads > 300
