"""Tests of the macro bench's stimulus and cell checks."""
import pytest

from icemargin import macro_bench as bench


# word to cell mapping

def test_cell_of_word():
    assert bench.cell_of(0, 0) == (0, 0)
    assert bench.cell_of(1, 0) == (0, 1)
    assert bench.cell_of(5, 3) == (2, 7)
    assert bench.cell_of(31, 7) == (15, 15)


def test_checkerboard_words_follow_row_and_column():
    # (row + column) mod 2 with column 2i + A[0], so the word is set by row + A[0]
    assert bench.checkerboard_word(0) == 0x00
    assert bench.checkerboard_word(1) == 0xFF
    assert bench.checkerboard_word(2) == 0xFF
    assert bench.checkerboard_word(3) == 0x00
    assert bench.checkerboard_word(0, inverse=True) == 0xFF
    for word in range(32):
        row = word >> 1
        for bit in range(8):
            r, c = bench.cell_of(word, bit)
            assert (bench.checkerboard_word(word) >> bit) & 1 == (r + c) % 2 == (row + (word & 1)) % 2


# initial patterns

def test_readwrite_starts_at_complement_of_first_write():
    pattern = bench.readwrite_pattern()
    for word, data in bench.READWRITE_WORDS:
        for bit in range(8):
            assert pattern(*bench.cell_of(word, bit)) == 1 - ((data >> bit) & 1)
    # an unwritten word keeps the checkerboard
    assert pattern(*bench.cell_of(3, 0)) == (1 + 1) % 2


def test_readwrite_ignored_writes_do_not_count():
    cycles = bench.readwrite_cycles()
    ignored = [c for c in cycles if c.label == "ignored"]
    assert len(ignored) == 2
    assert all(c.kind == "write" and c.word == 4 and c.data == 0x00 for c in ignored)
    assert bench._as_expected(ignored[0]).kind == "idle"


def test_array_state_forgets_and_rewrites():
    state = bench.ArrayState(lambda r, c: 0)
    state.write(2, 0xCC)
    assert state.read(2) == 0xCC
    state.forget(2)
    assert state.read(2) is None
    state.write(2, 0x33)
    assert state.read(2) == 0x33


# stimulus

def test_stimulus_refuses_to_go_back_in_time():
    stimulus = bench.Stimulus(1.8, 0)
    stimulus.set_level("EN", 5e-9, 1)
    with pytest.raises(bench.BenchError):
        stimulus.set_level("EN", 4e-9, 0)


def test_stimulus_edges_and_levels():
    stimulus = bench.Stimulus(1.8, 5)
    stimulus.set_level("EN", 2e-9, 1)
    text = stimulus.pwl("EN")
    assert text == "pwl(0.0000n 0.0000 2.0000n 0.0000 2.1000n 1.8000)"
    assert stimulus.pwl("TRIM0").endswith("1.8000)")
    assert stimulus.pwl("TRIM1").endswith("0.0000)")
    assert stimulus.pwl("TRIM2").endswith("1.8000)")


# cell checks

def measures(value_q, value_qb, label="end"):
    values = {}
    for row in range(bench.ROWS):
        for column in range(bench.COLUMNS):
            values[f"{label}_r{row}_c{column}_q"] = value_q(row, column)
            values[f"{label}_r{row}_c{column}_qb"] = value_qb(row, column)
    return values


def test_check_cells_finds_wrong_and_mid_rail_cells():
    vdd = 1.8
    state = bench.ArrayState(lambda r, c: (r + c) % 2)
    good = measures(lambda r, c: vdd * ((r + c) % 2), lambda r, c: vdd * (1 - (r + c) % 2))
    assert bench.check_cells(good, "end", vdd, state) == []

    flipped = dict(good)
    # r3 c5 holds 0 in the checkerboard
    flipped["end_r3_c5_q"], flipped["end_r3_c5_qb"] = vdd, 0.0
    problems = bench.check_cells(flipped, "end", vdd, state)
    assert len(problems) == 1 and "r3 c5" in problems[0]

    middle = dict(good)
    middle["end_r0_c0_q"] = 0.5 * vdd
    problems = bench.check_cells(middle, "end", vdd, state)
    assert len(problems) == 1 and "mid-rail" in problems[0]


def test_read_measures_needs_every_cell():
    lines = [f"end_r{r}_c{c}_{n} = 1.0" for r in range(16) for c in range(16) for n in ("q", "qb")]
    values = bench.read_measures("\n".join(lines), "end")
    assert len(values) == 512
    with pytest.raises(bench.BenchError):
        bench.read_measures("\n".join(lines[:-1]), "end")
    with pytest.raises(bench.BenchError):
        bench.read_measures("end_r0_c0_q = garbled\n", "end")


def test_bench_refuses_to_run_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(bench.BenchError):
        bench.environment()
