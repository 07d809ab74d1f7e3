"""Read SNM extraction tests."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from icemargin.snm import SnmError, lobe_squares, read_butterfly, read_snm_mv

CASES = Path(__file__).resolve().parent / "cases" / "snm"
ROOT = Path(__file__).resolve().parents[1]
TOLERANCE_MV = 0.5


def margin(name):
    print(f"extracting {name}")
    return lobe_squares(read_butterfly(CASES / name))


def test_symmetric_steps():
    # Both curves fall from 1 V to 0 between 0.45 and 0.55 V. The square spans 0 to 0.45 V on one
    # axis and 0.55 to 1 V on the other, with its corners on the two curves' knees.
    result = margin("symmetric")
    assert result.lobe_q_low_mv == pytest.approx(450.0, abs=TOLERANCE_MV)
    assert result.lobe_q_high_mv == pytest.approx(450.0, abs=TOLERANCE_MV)
    assert result.snm_mv == pytest.approx(450.0, abs=TOLERANCE_MV)


def test_smaller_lobe_on_q_low_side():
    # The forced-q curve falls between 0.35 and 0.45 V and the forced-qb curve between 0.45 and
    # 0.55 V (slope -10). The q-low square stands on the knee (0, 0.55) and meets the forced-q
    # slope where 0.55 + s = 10 (0.45 - s). The q-high square stands on the knee (0.45, 0) and
    # meets the forced-qb slope where 0.45 + t = 10 (0.55 - t).
    result = margin("q_low_smaller")
    assert result.lobe_q_low_mv == pytest.approx(3950 / 11, abs=TOLERANCE_MV)
    assert result.lobe_q_high_mv == pytest.approx(5050 / 11, abs=TOLERANCE_MV)
    assert result.snm_mv == pytest.approx(3950 / 11, abs=TOLERANCE_MV)


def test_smaller_lobe_on_q_high_side():
    # The same curves mirrored about q = qb, so the lobes trade places and the SNM stays.
    result = margin("q_high_smaller")
    assert result.lobe_q_low_mv == pytest.approx(5050 / 11, abs=TOLERANCE_MV)
    assert result.lobe_q_high_mv == pytest.approx(3950 / 11, abs=TOLERANCE_MV)
    assert result.snm_mv == pytest.approx(3950 / 11, abs=TOLERANCE_MV)


def test_read_bump():
    # VDD = 1.8 V, low level lifted to 0.2 V, fall between 0.7 and 0.8 V (slope -16). The square
    # stands on the knee (0.2, 0.8) and meets the other slope where 0.8 + s = 1.8 - 16 (s - 0.5).
    result = margin("read_bump")
    assert result.snm_mv == pytest.approx(9000 / 17, abs=TOLERANCE_MV)
    assert result.lobe_q_low_mv == pytest.approx(result.lobe_q_high_mv, abs=TOLERANCE_MV)


def test_closed_lobe_reads_zero():
    result = margin("monostable")
    assert result.lobe_q_high_mv == 0.0
    assert result.lobe_q_low_mv > 500.0
    assert result.snm_mv == 0.0


@pytest.mark.parametrize("name, message", [
    ("missing_file", "no butterfly file"),
    ("garbled", "not numeric"),
    ("not_finite", "not finite"),
    ("short_row", "fields"),
    ("missing_column", "no column"),
    ("too_few", "points"),
    ("non_monotonic", "monotonically"),
    ("truncated", "same range"),
    ("files_swapped", "monotonically"),
    ("no_such_case", "no butterfly file"),
])
def test_bad_input_fails(name, message):
    print(f"expecting {name} to fail")
    with pytest.raises(SnmError, match=message):
        read_snm_mv(CASES / name)


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "icemargin.snm_post"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_post_prints_figure():
    print("running snm_post on the symmetric case")
    result = run_post(CASES / "symmetric")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "read_snm_mv = 450.000"


@pytest.mark.parametrize("name", ["garbled", "missing_file", "truncated"])
def test_post_fails_plainly(name):
    print(f"running snm_post on {name}")
    result = run_post(CASES / name)
    assert result.returncode != 0
    assert "read_snm_mv" not in result.stdout
    assert "snm_post:" in result.stderr


def test_post_without_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "icemargin.snm_post"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
