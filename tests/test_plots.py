"""Datasheet plot script tests."""
import math
import shutil
from pathlib import Path

import pytest

from icemargin import plots
from icemargin.snm import read_butterfly

CASES = Path(__file__).parent / "cases" / "plots"
SNM_CASES = Path(__file__).parent / "cases" / "snm"


def test_spread_known_answer():
    # Offsets 2, -4 and 5 mV: mean 1 mV, sample sigma sqrt(21) mV (sqrt(14) with n in place of n - 1).
    spread = plots.sample_spread(CASES / "good", "sense_offset", "offset_mv", "tt_1v80_25", samples=3)
    print(f"mean {spread.mean:.4f} mV, sigma {spread.sigma:.4f} mV")
    assert spread.values == [2.0, -4.0, 5.0]
    assert spread.mean == pytest.approx(1.0)
    assert spread.sigma == pytest.approx(math.sqrt(21))
    assert spread.mean_less(4) == pytest.approx(1.0 - 4 * math.sqrt(21))
    assert spread.mean_less(5) == pytest.approx(1.0 - 5 * math.sqrt(21))


def test_post_log_figure_is_read():
    spread = plots.sample_spread(CASES / "good", "cell_snm", "read_snm_mv", "tt_1v80_25", samples=1)
    assert spread.values == [250.5]


@pytest.mark.parametrize("first, second", [((300.0, 10.0), (200.0, 30.0)), ((200.0, 30.0), (300.0, 10.0))])
def test_worst_margin_either_order(first, second):
    # 300 - 4 x 10 = 260 against 200 - 4 x 30 = 80, so the second spread is the worst in the first order.
    spreads = []
    for corner, (mean, sigma) in zip(("a", "b"), (first, second)):
        spreads.append(plots.Spread(corner, [mean - sigma, mean + sigma]))
    chosen = plots.worst(spreads, key=lambda spread: spread.mean_less(4))
    expected = "b" if first[0] == 300.0 else "a"
    print(f"worst corner {chosen.corner}")
    assert chosen.corner == expected


@pytest.mark.parametrize("order", [(1.0, 3.0), (3.0, 1.0)])
def test_worst_offset_takes_largest_sigma(order):
    spreads = [plots.Spread(name, [-width, width]) for name, width in zip(("a", "b"), order)]
    chosen = plots.worst(spreads, key=lambda spread: -spread.sigma)
    assert chosen.corner == ("b" if order[1] > order[0] else "a")


def test_trim_by_corner_known_answer():
    table = plots.trim_by_corner(CASES / "good", ["tt_1v80_25", "ss_1v62_85"])
    assert table == {"tt_1v80_25": (1, 95.5), "ss_1v62_85": (3, 120.25)}


@pytest.mark.parametrize("case, bench, figure, samples, message", [
    ("good", "sense_offset", "offset_mv", 4, "3 sample runs"),
    ("good", "sense_offset", "offset_mv", 2, "1 unexpected"),
    ("good", "cell_write", "write_margin_mv", 3, "no cell_write folder"),
    ("good", "sense_offset", "split_mv", 3, "0 times"),
    ("garbled", "sense_offset", "offset_mv", 1, "reads"),
    ("twice", "sense_offset", "offset_mv", 1, "2 times"),
])
def test_bad_samples_fail(case, bench, figure, samples, message):
    print(f"expecting {case}/{bench} to fail")
    with pytest.raises(plots.PlotError, match=message):
        plots.sample_spread(CASES / case, bench, figure, "tt_1v80_25", samples=samples)


@pytest.mark.parametrize("case, corners, message", [
    ("garbled", ["tt_1v80_25"], "not one of 0 to 7"),
    ("good", ["ff_1v98_m40"], "no run folder"),
])
def test_bad_trim_fails(case, corners, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.trim_by_corner(CASES / case, corners)


@pytest.mark.parametrize("name, corner", [
    # The smaller square of each case, worked out in tests/test_snm.py, by its lower-left corner.
    ("q_low_smaller", (0.0, 0.55)),
    ("q_high_smaller", (1.0 - 0.395 / 1.1, 0.45 - 0.395 / 1.1)),
])
def test_largest_square_known_answer(name, corner):
    q_corner, qb_corner, side = plots.largest_square(read_butterfly(SNM_CASES / name))
    print(f"{name}: square at ({q_corner:.4f}, {qb_corner:.4f}), side {side:.4f} V")
    assert side == pytest.approx(3.95 / 11, abs=5e-4)
    assert (q_corner, qb_corner) == pytest.approx(corner, abs=5e-4)


def sample_run(tmp_path, printed):
    folder = tmp_path / "spec" / "cell_snm" / "tt_1v80_25_sample_1"
    folder.mkdir(parents=True)
    for name in ("butterfly_force_q.txt", "butterfly_force_qb.txt"):
        shutil.copy(SNM_CASES / "symmetric" / name, folder / name)
    (folder / "post.log").write_text(f"read_snm_mv = {printed}\n")
    return plots.sample_spread(tmp_path, "cell_snm", "read_snm_mv", "tt_1v80_25", samples=1)


def test_butterfly_plot_written(tmp_path):
    spread = sample_run(tmp_path, 450.0)
    path = tmp_path / "butterfly.png"
    plots.plot_butterflies(tmp_path, spread, "test run", path)
    assert path.stat().st_size > 1000


def test_butterfly_of_another_cell_fails(tmp_path):
    spread = sample_run(tmp_path, 250.0)
    with pytest.raises(plots.PlotError, match="the run printed"):
        plots.plot_butterflies(tmp_path, spread, "test run", tmp_path / "butterfly.png")


def test_missing_run_fails(tmp_path, capsys):
    assert plots.main([str(tmp_path / "build" / "signoff" / "icemargin"), "--doc", str(tmp_path / "doc"),
                       "--name", "test run"]) == 1
    assert "no cell_snm folder" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists() or not any((tmp_path / "doc").iterdir())


def test_folder_outside_a_build_fails(tmp_path, capsys):
    assert plots.main([str(tmp_path), "--doc", str(tmp_path / "doc"), "--name", "test run"]) == 1
    assert "is not a build/signoff/NAME folder" in capsys.readouterr().err


def test_array_gds_of_another_run_fails(tmp_path):
    gds = tmp_path / "icemargin_array.gds"
    gds.write_bytes(b"drawn array")
    report = {"inputs": {plots.ARRAY_GDS: plots.hashlib.sha256(b"drawn array").hexdigest()}}
    (tmp_path / "report.json").write_text(plots.json.dumps(report))
    plots.check_array_gds(tmp_path, gds)
    gds.write_bytes(b"drawn again")
    with pytest.raises(plots.PlotError, match="not the GDS that the run simulated"):
        plots.check_array_gds(tmp_path, gds)


def diagram_table(wlen_rise_ns):
    """Every diagram signal low, with CLK rising at each edge and WLEN at the given offset."""
    stop_ns = max(edge_ns for _, edge_ns in plots.DIAGRAM_EDGES_NS) + 20.0
    time = [index * 0.05e-9 for index in range(int(stop_ns * 1e-9 / 0.05e-9))]
    table = {"time": plots.np.array(time)}
    for _, vector in plots.DIAGRAM_ROWS:
        if vector:
            table[vector] = plots.np.zeros(len(time))
    for _, edge_ns in plots.DIAGRAM_EDGES_NS:
        for index, when in enumerate(time):
            if when >= edge_ns * 1e-9:
                table["clk"][index] = 1.8
            if edge_ns * 1e-9 + wlen_rise_ns * 1e-9 <= when < edge_ns * 1e-9 + 2e-9:
                table["wlen"][index] = 1.8
    return table


def test_timing_diagram_places_edges():
    text = plots.timing_diagram(diagram_table(1.0), 1.8, "a test run")
    print(text)
    rows = {line[:11].strip(): line[11:] for line in text.splitlines()[4:]}
    read_trace = rows["WLEN"][:plots.DIAGRAM_WIDTH]
    # The edge is at character 2 and each character is 0.1 ns, so WLEN rises at character 12 and falls at 22.
    assert read_trace.index("/") == 12
    assert read_trace.index("\\") == 22
    assert rows["A D WE EN"].index("X") == 7
    assert "a test run" in text.splitlines()[0]


def test_timing_diagram_needs_both_cycles():
    table = diagram_table(1.0)
    short = {name: values[:3000] for name, values in table.items()}
    with pytest.raises(plots.PlotError, match="does not cover"):
        plots.timing_diagram(short, 1.8, "a test run")


def test_timing_diagram_needs_every_signal():
    table = diagram_table(1.0)
    del table["sae"]
    with pytest.raises(plots.PlotError, match="no sae"):
        plots.timing_diagram(table, 1.8, "a test run")
