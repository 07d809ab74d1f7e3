"""Generated netlist tests."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
GENERATORS = ["spice/icemargin_array.py", "spice/icemargin_decoder.py"]


def check(script, cwd=ROOT):
    print(f"running {script} --check")
    result = subprocess.run([sys.executable, str(script), "--check"], cwd=cwd, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


# committed netlists

@pytest.mark.parametrize("script", GENERATORS)
def test_committed_netlist_matches_generator(script):
    assert check(ROOT / script).returncode == 0


# stale netlists

@pytest.mark.parametrize("script", GENERATORS)
def test_stale_netlist_fails(script, tmp_path):
    for name in ("icemargin_cell.spice", "icemargin_array.spice", "icemargin_decoder.spice", Path(script).name):
        shutil.copy(ROOT / "spice" / name, tmp_path / name)
    target = tmp_path / Path(script).name.replace(".py", ".spice")
    target.write_text(target.read_text().replace("w=0.42", "w=0.84", 1))
    result = check(tmp_path / Path(script).name, cwd=tmp_path)
    assert result.returncode == 1
    assert "stale" in result.stdout


@pytest.mark.parametrize("script", GENERATORS)
def test_missing_netlist_fails(script, tmp_path):
    for name in ("icemargin_cell.spice", Path(script).name):
        shutil.copy(ROOT / "spice" / name, tmp_path / name)
    result = check(tmp_path / Path(script).name, cwd=tmp_path)
    assert result.returncode == 1
