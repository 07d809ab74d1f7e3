"""Sleep solve and sleep bench tests."""
import subprocess
import sys
from pathlib import Path

import pytest

from icemargin import sleep_bench, sleep_solve
from icemargin.snm import read_snm_mv
from icemargin.sleep_solve import SleepSolution, SolveError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sleep"
SNM_CASES = ROOT / "tests" / "cases" / "snm"
NAMES = ["VSSA", "RBL", "BL0", "xcell_r0_c0_q", "xcell_r0_c0_qb", "xcell_r0_c1_q", "xcell_r0_c1_qb"]


def solution_from(case):
    print(f"reading {case}")
    return sleep_solve.read_solution((CASES / case).read_text(), NAMES, 1.98, "_")


# netlist reading

def test_ports_follow_continuation_lines():
    text = (CASES / "netlist_flat.spice").read_text()
    assert sleep_solve.subckt_ports(text, "icemargin_array") == ["BL0", "BL1", "RWL", "RBL", "VDD", "VSSA", "VSS"]


def test_missing_subckt_fails():
    with pytest.raises(SolveError, match="no subcircuit icemargin_footer"):
        sleep_solve.subckt_ports((CASES / "netlist_flat.spice").read_text(), "icemargin_footer")


@pytest.mark.parametrize("case, separator", [("netlist_flat.spice", "_"), ("netlist_hierarchy.spice", ".")])
def test_separator_follows_the_netlist(case, separator):
    assert sleep_solve.array_separator((CASES / case).read_text()) == separator


def test_array_without_cells_fails():
    with pytest.raises(SolveError, match="names neither"):
        sleep_solve.array_separator((CASES / "netlist_no_cells.spice").read_text())


def test_instance_connects_by_name():
    line = sleep_solve.instance("xfooter", "icemargin_footer", ["VSSA", "SLEEP_N", "VSS"],
                                {"VSS": "0", "VSSA": "vssa", "SLEEP_N": "sleep_n"})
    assert line == "xfooter vssa sleep_n 0 icemargin_footer"


def test_instance_with_an_undriven_port_fails():
    with pytest.raises(SolveError, match="VDD"):
        sleep_solve.instance("xfooter", "icemargin_footer", ["VSSA", "SLEEP_N", "VSS", "VDD"],
                             {"VSS": "0", "VSSA": "vssa", "SLEEP_N": "sleep_n"})


# pattern

def test_pattern_from_function_and_mapping():
    bits = sleep_solve.stored_bits(sleep_solve.checkerboard)
    assert bits[(0, 0)] == 0 and bits[(0, 1)] == 1 and bits[(1, 0)] == 1
    mapping = {key: 1 - value for key, value in bits.items()}
    assert sleep_solve.stored_bits(mapping)[(0, 0)] == 1


def test_pattern_with_a_gap_fails():
    bits = sleep_solve.stored_bits(sleep_solve.checkerboard)
    del bits[(3, 4)]
    with pytest.raises(SolveError, match="row 3 column 4"):
        sleep_solve.stored_bits(bits)


# solution reading

def test_solution_values():
    solution = solution_from("solve_good.log")
    assert solution.vssa == pytest.approx(0.366809)
    assert solution.nodes["xcell_r0_c1_q"] == pytest.approx(1.98)
    assert solution.vssa_capacitance_pf == pytest.approx(1.29877)
    assert solution.array_current_na == pytest.approx(2.84905 + 0.139506 + 0.00436306)


@pytest.mark.parametrize("case, message", [
    ("solve_garbled.log", "BL0 reads"),
    ("solve_no_capacitance.log", "no VSSA capacitance"),
    ("solve_missing_node.log", "missing"),
    ("solve_nan_current.log", "rbl reads"),
])
def test_broken_solution_fails(case, message):
    with pytest.raises(SolveError, match=message):
        solution_from(case)


def test_cells_on_their_stored_side_pass():
    solution = solution_from("solve_good.log")
    bits = {(0, 0): 0, (0, 1): 1}
    sleep_solve.check_states(_cut(solution, bits), bits)


def test_flipped_cell_fails():
    solution = solution_from("solve_good.log")
    bits = {(0, 0): 1, (0, 1): 1}
    with pytest.raises(SolveError, match="r0 c0"):
        sleep_solve.check_states(_cut(solution, bits), bits)


def test_vssa_near_vdd_fails():
    nodes = {"VSSA": 1.7, "xcell_r0_c0_q": 1.7, "xcell_r0_c0_qb": 1.98}
    with pytest.raises(SolveError, match="too close to VDD"):
        sleep_solve.check_states(SleepSolution(1.98, "_", nodes), {(0, 0): 0})


def _cut(solution, bits):
    """A solution holding only the cells of a small pattern."""
    keep = {name: value for name, value in solution.nodes.items()
            if not name.startswith("xcell") or any(name.startswith(f"xcell_r{r}_c{c}_") for r, c in bits)}
    return SleepSolution(solution.vdd, "_", keep, solution.currents_na, solution.vssa_capacitance_pf)


def test_ic_lines_name_ports_and_inner_nodes():
    lines = solution_from("solve_good.log").ic_lines("xdut.xarray", "xdut")
    assert ".ic v(xdut.vssa)=0.366809" in lines
    assert ".ic v(xdut.bl0)=1.979780" in lines
    assert ".ic v(xdut.xarray.xcell_r0_c0_q)=0.366809" in lines


# VSSA charging check

def test_charge_known_answer():
    # 1 mV in 200 ns on 1.3 pF is 6.5 nA
    assert sleep_bench.vssa_charge_na(0.400, 0.401, 1.3) == pytest.approx(6.5)
    assert sleep_bench.vssa_charge_na(0.401, 0.400, 1.3) == pytest.approx(-6.5)


@pytest.mark.parametrize("charge", [0.6, -0.6])
def test_moving_vssa_fails_either_way(charge):
    with pytest.raises(sleep_bench.BenchError, match="still moving"):
        sleep_bench.check_charge(charge)


def test_settled_vssa_passes():
    sleep_bench.check_charge(0.4)
    sleep_bench.check_charge(-0.4)


def test_missing_capacitance_fails():
    with pytest.raises(sleep_bench.BenchError, match="capacitance"):
        sleep_bench.vssa_charge_na(0.4, 0.4, float("nan"))


def test_tagged_values_must_parse():
    assert sleep_bench.read_tagged("window_current array 2.5\nwindow_current rbl 1e-3\n", "window_current") == {
        "array": 2.5, "rbl": 0.001}
    with pytest.raises(SolveError):
        sleep_bench.read_tagged("window_current array 2..5\n", "window_current")
    with pytest.raises(sleep_bench.BenchError, match="footer"):
        sleep_bench.require({"array": 1.0}, ["array", "footer"], "window currents")


# control levels

def test_sleep_and_idle_levels_differ_where_they_must():
    sleep = sleep_bench.control_levels(True, 1.8)
    idle = sleep_bench.control_levels(False, 1.8)
    assert (sleep["SLEEP_N"], sleep["PCH_N"]) == (0, 1.8)
    assert (idle["SLEEP_N"], idle["PCH_N"]) == (1.8, 0)
    assert sleep["WLEN"] == idle["WLEN"] == 0


# hold SNM post

def test_hold_post_prints_the_butterfly_margin():
    folder = SNM_CASES / "q_low_smaller"
    expected = read_snm_mv(folder)
    print(f"running hold_snm_post on {folder}")
    result = subprocess.run([sys.executable, "-m", "icemargin.hold_snm_post", str(folder)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == f"hold_snm_mv = {expected:.3f}"


def test_hold_post_without_curves_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "icemargin.hold_snm_post", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "no butterfly file" in result.stderr


def test_dict_names_nets_in_lower_case_and_keeps_units():
    result = solution_from("solve_good.log").as_dict()
    assert result["vssa"] == pytest.approx(0.366809)
    assert result["bl0"] == pytest.approx(1.97978) and "BL0" not in result
    assert result["xcell_r0_c0_q"] == pytest.approx(0.366809)
    assert result["vssa_cap_f"] == pytest.approx(1.29877e-12)
    assert result["array_sleep_na"] == pytest.approx(2.84905 + 0.139506 + 0.00436306)
