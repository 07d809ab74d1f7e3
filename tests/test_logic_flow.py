"""Control flow report tests."""
from pathlib import Path

import pytest

from icemargin.logic_flow import FlowError, check_sequencing_cells, parse_slacks, route_violations

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "control"
STA_LOG = (CASES / "final_sta.log").read_text()


# timing log

def test_slacks_are_read_from_the_timing_log():
    figures = parse_slacks(STA_LOG)
    assert figures == {"setup_slack_ns": 8.913, "hold_slack_ns": 0.1033}


def test_negative_slack_keeps_its_sign():
    text = STA_LOG.replace("worst slack min 0.1033", "worst slack min -0.2500")
    assert parse_slacks(text)["hold_slack_ns"] == -0.25


def test_missing_hold_line_fails():
    text = STA_LOG.replace("worst slack min 0.1033\n", "")
    with pytest.raises(FlowError, match="0 'worst slack min' lines"):
        parse_slacks(text)


def test_garbled_slack_fails():
    text = STA_LOG.replace("worst slack max 8.9130", "worst slack max 8.9x30")
    with pytest.raises(FlowError, match="reads '8.9x30'"):
        parse_slacks(text)


def test_unconstrained_design_fails():
    text = STA_LOG.replace("worst slack max 8.9130", "worst slack max INF")
    with pytest.raises(FlowError, match="unconstrained"):
        parse_slacks(text)


def test_missing_fast_corner_fails():
    text = STA_LOG.replace("corner fast\n", "")
    with pytest.raises(FlowError, match="fast corner"):
        parse_slacks(text)


def test_empty_log_fails():
    with pytest.raises(FlowError):
        parse_slacks("")


# route metrics

def route_file(tmp_path, case):
    logs = tmp_path / "logs"
    logs.mkdir()
    (logs / "5_2_route.json").write_text((CASES / case).read_text())
    print(f"route metrics from {case}")
    return route_violations({"logs": logs})


def test_clean_route_gives_zero(tmp_path):
    assert route_file(tmp_path, "route_clean.json") == 0


def test_violations_are_counted(tmp_path):
    assert route_file(tmp_path, "route_three.json") == 3


def test_missing_total_fails(tmp_path):
    with pytest.raises(FlowError, match="has no detailedroute__route__drc_errors"):
        route_file(tmp_path, "route_no_total.json")


def test_garbled_metrics_fail(tmp_path):
    with pytest.raises(FlowError, match="cannot read route metrics"):
        route_file(tmp_path, "route_garbled.json")


def test_missing_metrics_fail(tmp_path):
    with pytest.raises(FlowError, match="cannot read route metrics"):
        route_violations({"logs": tmp_path})


# sequencing cells

SYNTH = """
  sky130_fd_sc_hd__dlygate4sd1_1 u_wlen_delay_a (.A(access_q), .X(access_mid));
  sky130_fd_sc_hd__dlymetal6s4s_1 u_wlen_delay_b (.A(access_mid), .X(access_delayed));
  sky130_fd_sc_hd__and2b_1 u_read_tap (.A_N(we_q), .B(TAP), .X(read_tap));
  sky130_fd_sc_hd__and3b_2 u_wlen (.A_N(read_tap), .B(access_q), .C(access_delayed), .X(WLEN));
  sky130_fd_sc_hd__and2_4 u_wren (.A(WLEN), .B(we_q), .X(WREN));
  sky130_fd_sc_hd__or3_2 u_pch_n (.A(access_q), .B(RWL), .C(sleep_q), .X(PCH_N));
  sky130_fd_sc_hd__inv_2 u_read (.A(we_q), .Y(READ));
  sky130_fd_sc_hd__inv_4 u_sleep_n (.A(sleep_q), .Y(SLEEP_N));
  sky130_fd_sc_hd__dfxbp_1 u_sel (.CLK(CLK), .D(A[0]), .Q(sel_q), .Q_N(sel_q_n));
  sky130_fd_sc_hd__inv_4 u_sel_drive (.A(sel_q_n), .Y(SEL));
  sky130_fd_sc_hd__inv_4 u_sel_n_drive (.A(sel_q), .Y(SEL_N));
"""


def netlists(tmp_path, routed):
    synth = tmp_path / "synth.v"
    after = tmp_path / "routed.v"
    synth.write_text(SYNTH)
    after.write_text(routed)
    return synth, after


def test_unchanged_sequencing_cells_pass(tmp_path):
    check_sequencing_cells(*netlists(tmp_path, SYNTH + "  sky130_fd_sc_hd__dlygate4sd3_1 hold1 (.A(D[0]), .X(net1));\n"))


def test_resized_sequencing_cell_fails(tmp_path):
    routed = SYNTH.replace("sky130_fd_sc_hd__and2_4 u_wren", "sky130_fd_sc_hd__and2_1 u_wren")
    with pytest.raises(FlowError, match="u_wren sky130_fd_sc_hd__and2_4 became sky130_fd_sc_hd__and2_1"):
        check_sequencing_cells(*netlists(tmp_path, routed))


def test_removed_sequencing_cell_fails(tmp_path):
    routed = "\n".join(line for line in SYNTH.splitlines() if "u_wlen_delay_b" not in line)
    with pytest.raises(FlowError, match="u_wlen_delay_b .* became None"):
        check_sequencing_cells(*netlists(tmp_path, routed))
