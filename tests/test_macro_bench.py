"""Tests of the macro bench's stimulus, cell checks and sequence separations."""
import pytest

from icemargin import macro_deck as deck
from icemargin import macro_score as scoring
from icemargin import macro_stimulus as stimuli
from icemargin import waveform
from tests.test_waveform import ramps


# word to cell mapping

def test_cell_of_word():
    assert stimuli.cell_of(0, 0) == (0, 0)
    assert stimuli.cell_of(1, 0) == (0, 1)
    assert stimuli.cell_of(5, 3) == (2, 7)
    assert stimuli.cell_of(31, 7) == (15, 15)


def test_checkerboard_words_follow_row_and_column():
    # (row + column) mod 2 with column 2i + A[0], so the word is set by row + A[0]
    assert stimuli.checkerboard_word(0) == 0x00
    assert stimuli.checkerboard_word(1) == 0xFF
    assert stimuli.checkerboard_word(2) == 0xFF
    assert stimuli.checkerboard_word(3) == 0x00
    assert stimuli.checkerboard_word(0, inverse=True) == 0xFF
    for word in range(32):
        row = word >> 1
        for bit in range(8):
            r, c = stimuli.cell_of(word, bit)
            assert (stimuli.checkerboard_word(word) >> bit) & 1 == (r + c) % 2 == (row + (word & 1)) % 2


# supply bench's toggle pairs

def test_toggle_writes_flip_every_bit_of_their_word():
    state = stimuli.ArrayState(lambda r, c: (r + c) % 2)
    writes = [c for c in stimuli.toggle_cycles() if c.kind == "write"]
    assert [c.word for c in writes] == list(range(8))
    for cycle in writes:
        assert state.read(cycle.word) ^ cycle.data == 0xFF
        state.write(cycle.word, cycle.data)


def test_toggle_reads_return_the_complement_of_the_read_before():
    state = stimuli.ArrayState(lambda r, c: (r + c) % 2)
    cycles = stimuli.toggle_cycles(16)
    for cycle in cycles:
        if cycle.kind == "write":
            state.write(cycle.word, cycle.data)
    reads = [state.read(c.word) for c in cycles if c.kind == "read"]
    assert sorted(c.word for c in cycles if c.kind == "read") == list(range(16, 32))
    assert reads[0] == 0x00
    assert all(first ^ second == 0xFF for first, second in zip(reads, reads[1:]))


def test_toggle_pairs_change_the_address_on_every_edge():
    cycles = stimuli.toggle_cycles()
    assert [c.kind for c in cycles] == ["write", "read"] * 8
    assert all(first.word != second.word for first, second in zip(cycles, cycles[1:]))


def test_toggle_pairs_beyond_the_array_half_fail():
    with pytest.raises(stimuli.BenchError, match="17 toggle pairs"):
        stimuli.toggle_cycles(17)


# initial patterns

def test_readwrite_starts_at_complement_of_first_write():
    pattern = stimuli.readwrite_pattern()
    for word, data in stimuli.READWRITE_WORDS:
        for bit in range(8):
            assert pattern(*stimuli.cell_of(word, bit)) == 1 - ((data >> bit) & 1)
    # an unwritten word keeps the checkerboard
    assert pattern(*stimuli.cell_of(3, 0)) == (1 + 1) % 2


def test_readwrite_ignored_writes_do_not_count():
    cycles = stimuli.readwrite_cycles()
    ignored = [c for c in cycles if c.label == "ignored"]
    assert len(ignored) == 2
    assert all(c.kind == "write" and c.word == 4 and c.data == 0x00 for c in ignored)
    assert stimuli.as_expected(ignored[0]).kind == "idle"


def test_array_state_forgets_and_rewrites():
    state = stimuli.ArrayState(lambda r, c: 0)
    state.write(2, 0xCC)
    assert state.read(2) == 0xCC
    state.forget(2)
    assert state.read(2) is None
    state.write(2, 0x33)
    assert state.read(2) == 0x33


# stimulus

def test_stimulus_refuses_to_go_back_in_time():
    stimulus = stimuli.Stimulus(1.8, 0)
    stimulus.set_level("EN", 5e-9, 1)
    with pytest.raises(stimuli.BenchError):
        stimulus.set_level("EN", 4e-9, 0)


def test_stimulus_edges_and_levels():
    stimulus = stimuli.Stimulus(1.8, 5)
    stimulus.set_level("EN", 2e-9, 1)
    text = stimulus.pwl("EN")
    assert text == "pwl(0.0000n 0.0000 2.0000n 0.0000 2.1000n 1.8000)"
    assert stimulus.pwl("TRIM0").endswith("1.8000)")
    assert stimulus.pwl("TRIM1").endswith("0.0000)")
    assert stimulus.pwl("TRIM2").endswith("1.8000)")


# cell checks

def measures(value_q, value_qb, label="end"):
    values = {}
    for row in range(stimuli.ROWS):
        for column in range(stimuli.COLUMNS):
            values[f"{label}_r{row}_c{column}_q"] = value_q(row, column)
            values[f"{label}_r{row}_c{column}_qb"] = value_qb(row, column)
    return values


def test_check_cells_finds_wrong_and_mid_rail_cells():
    vdd = 1.8
    state = stimuli.ArrayState(lambda r, c: (r + c) % 2)
    good = measures(lambda r, c: vdd * ((r + c) % 2), lambda r, c: vdd * (1 - (r + c) % 2))
    assert scoring.check_cells(good, "end", vdd, state) == []

    flipped = dict(good)
    # r3 c5 holds 0 in the checkerboard
    flipped["end_r3_c5_q"], flipped["end_r3_c5_qb"] = vdd, 0.0
    problems = scoring.check_cells(flipped, "end", vdd, state)
    assert len(problems) == 1 and "r3 c5" in problems[0]

    middle = dict(good)
    middle["end_r0_c0_q"] = 0.5 * vdd
    problems = scoring.check_cells(middle, "end", vdd, state)
    assert len(problems) == 1 and "mid-rail" in problems[0]


def test_read_measures_needs_every_cell():
    lines = [f"end_r{r}_c{c}_{n} = 1.0" for r in range(16) for c in range(16) for n in ("q", "qb")]
    values = deck.read_measures("\n".join(lines), "end")
    assert len(values) == 512
    with pytest.raises(stimuli.BenchError):
        deck.read_measures("\n".join(lines[:-1]), "end")
    with pytest.raises(stimuli.BenchError):
        deck.read_measures("end_r0_c0_q = garbled\n", "end")


def test_bench_refuses_to_run_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(stimuli.BenchError):
        deck.environment()


# access sequence separations

VDD = 1.8
NS = 1e-9


def pulse(rise_ns, fall_ns, start_ns=0.0):
    """Sharp pulse, 1 ps edges, at times from the access's edge."""
    rise, fall = start_ns + rise_ns, start_ns + fall_ns
    return [(rise, 0.0), (rise + 0.001, VDD), (fall, VDD), (fall + 0.001, 0.0)]


def sequence_case(sel_ns=(1.0, 1.0), wlen_ns=(2.0, 2.0), pch_off_ns=(1.8, 1.8), pch_on_ns=(5.6, 5.6)):
    """A write of word 4 from 0 ns and a read of word 2 from 10 ns, with times from each edge."""
    windows = [(0.0, 10 * NS, stimuli.Cycle("write", 4, 0x33)), (10 * NS, 20 * NS, stimuli.Cycle("read", 2))]
    vertices = {name: [(0, 0.0), (20, 0.0)] for name in scoring.LAUNCHED + scoring.WORDLINES + ["wren"]}
    vertices["sel"] = [(0, 0.0)] + pulse(sel_ns[0], 10 + sel_ns[1])
    vertices["sel_n"] = [(0, VDD), (sel_ns[0], VDD), (sel_ns[0] + 0.001, 0.0),
                         (10 + sel_ns[1], 0.0), (10 + sel_ns[1] + 0.001, VDD)]
    vertices["ra1"] = [(0, 0.0), (1.0, 0.0), (1.001, VDD)]
    vertices["wlen"] = [(0, 0.0)] + pulse(wlen_ns[0], 5.0) + pulse(wlen_ns[1], 5.0, 10)
    vertices["wren"] = [(0, 0.0)] + pulse(wlen_ns[0] + 0.1, 5.0)
    vertices["wl2"] = [(0, 0.0)] + pulse(2.3, 5.2)
    vertices["wl1"] = [(0, 0.0)] + pulse(2.3, 5.2, 10)
    vertices["rwl"] = [(0, 0.0)] + pulse(2.3, 5.3) + pulse(2.3, 5.3, 10)
    vertices["pch_n"] = [(0, 0.0)] + pulse(pch_off_ns[0], pch_on_ns[0]) + pulse(pch_off_ns[1], pch_on_ns[1], 10)
    for points in vertices.values():
        if points[-1][0] < 20:
            points.append((20, points[-1][1]))
    return ramps(20, **vertices), windows


def test_sequence_figures_on_a_clean_sequence():
    data, windows = sequence_case()
    figures = scoring.sequence_figures(data, windows, VDD)
    print(figures)
    assert figures == pytest.approx({"settle_to_wlen_ns": 1.0, "settle_to_wren_ns": 1.1,
                                     "pch_off_to_wl_ns": 0.5, "wl_off_to_pch_ns": 0.3}, abs=2e-3)


@pytest.mark.parametrize("sel_ns, wlen_ns, pch_off_ns, pch_on_ns", [
    ((1.4, 1.0), (2.0, 2.0), (1.8, 1.6), (5.6, 5.5)),
    ((1.0, 1.4), (2.0, 2.0), (1.6, 1.8), (5.5, 5.6)),
])
def test_sequence_figures_take_the_smallest_access(sel_ns, wlen_ns, pch_off_ns, pch_on_ns):
    data, windows = sequence_case(sel_ns, wlen_ns, pch_off_ns, pch_on_ns)
    figures = scoring.sequence_figures(data, windows, VDD)
    print(figures)
    assert figures["settle_to_wlen_ns"] == pytest.approx(0.6, abs=2e-3)
    assert figures["pch_off_to_wl_ns"] == pytest.approx(0.5, abs=2e-3)
    assert figures["wl_off_to_pch_ns"] == pytest.approx(0.2, abs=2e-3)


def test_sequence_below_a_floor_stops_the_bench():
    # SEL settles 0.5 ns after WLEN in the read
    data, windows = sequence_case(sel_ns=(1.0, 2.5))
    with pytest.raises(stimuli.BenchError) as caught:
        scoring.sequence_figures(data, windows, VDD)
    message = str(caught.value)
    print(message)
    assert "settle_to_wlen_ns is -0.50" in message
    assert "the read of word 2 at 10.00 ns" in message
    assert "below its floor" in message


def test_sequence_overlap_stops_the_bench():
    data, windows = sequence_case(pch_off_ns=(2.6, 1.8))
    with pytest.raises(stimuli.BenchError, match=r"pch_off_to_wl_ns is -0.30\d* ns in the write of word 4"):
        scoring.sequence_figures(data, windows, VDD)


def test_sequence_with_a_missing_signal_fails():
    data, windows = sequence_case()
    del data["sel_n"]
    with pytest.raises(waveform.WaveformError, match="no vector sel_n"):
        scoring.sequence_figures(data, windows, VDD)


def test_floors_cover_every_separation():
    assert set(scoring.SEPARATION_FLOORS_NS) == {"settle_to_wlen_ns", "settle_to_wren_ns",
                                               "pch_off_to_wl_ns", "wl_off_to_pch_ns"}
    assert all(floor > 0 for floor in scoring.SEPARATION_FLOORS_NS.values())


# sleep, read timing and footer figures

def test_wordline_to_sae_takes_each_read_and_the_slowest():
    data = ramps(20, wl1=[(0, 0.0)] + pulse(2.0, 4.0) + [(20, 0.0)],
                 wl2=[(0, 0.0)] + pulse(12.5, 14.0, 0) + [(20, 0.0)],
                 sae=[(0, 0.0)] + pulse(2.6, 3.5) + pulse(13.4, 14.5) + [(20, 0.0)])
    values = waveform.wordline_to_sae_ns(data, ["wl1", "wl2"], "sae", [(0, 10 * NS), (10 * NS, 20 * NS)], VDD)
    assert values == pytest.approx([0.6, 0.9], abs=2e-3)
    windows = [(0, 10 * NS, stimuli.Cycle("read", 2)), (10 * NS, 20 * NS, stimuli.Cycle("read", 4))]
    assert scoring.read_timing(data, windows, VDD)["wl_to_sae_ns"] == pytest.approx(0.9, abs=2e-3)
    reversed_windows = [(0, 10 * NS, stimuli.Cycle("read", 4)), (10 * NS, 20 * NS, stimuli.Cycle("read", 2))]
    with pytest.raises(waveform.WaveformError, match="wl2 never rose"):
        scoring.read_timing(data, reversed_windows, VDD)


def test_wordline_to_sae_needs_the_enable():
    data = ramps(10, wl1=[(0, 0.0)] + pulse(2.0, 4.0) + [(10, 0.0)], sae=[(0, 0.0), (10, 0.0)])
    with pytest.raises(waveform.WaveformError, match="sae never rose"):
        waveform.wordline_to_sae_ns(data, ["wl1"], "sae", [(0, 10 * NS)], VDD)


def test_footer_drop_is_the_highest_vssa_in_any_access():
    data = ramps(20, vssa=[(0, 0.0), (3, 0.012), (4, 0.0), (12, 0.0), (13, 0.019), (14, 0.0), (20, 0.0)])
    windows = [(0, 10 * NS, stimuli.Cycle("read", 2)), (10 * NS, 20 * NS, stimuli.Cycle("write", 4, 0x0F))]
    assert scoring.footer_drop(data, windows)["footer_drop_mv"] == pytest.approx(19.0, abs=0.01)
    assert scoring.footer_drop(data, windows[:1])["footer_drop_mv"] == pytest.approx(12.0, abs=0.01)
    with pytest.raises(stimuli.BenchError):
        scoring.footer_drop(data, [])


def test_slope_of_a_ramp_and_its_sign():
    data = ramps(200, up=[(0, 0.40), (200, 0.41)], down=[(0, 0.41), (200, 0.40)])
    assert waveform.slope(data, "up", 20 * NS, 180 * NS) == pytest.approx(0.01 / 200e-9, rel=1e-6)
    assert waveform.slope(data, "down", 20 * NS, 180 * NS) == pytest.approx(-0.01 / 200e-9, rel=1e-6)
    with pytest.raises(waveform.WaveformError):
        waveform.slope(data, "up", 20 * NS, 300 * NS)


# wire capacitance and control states

def test_capacitors_scale_and_nothing_else():
    text = (deck.ROOT / "tests" / "cases" / "macro" / "wires.spice").read_text()
    scaled, count = deck.scale_capacitors(text, 1.09)
    assert count == 3
    lines = {line.split()[0]: line.split() for line in scaled.splitlines() if line and line[0] in "cCx"}
    assert float(lines["cwire_a"][3]) == pytest.approx(4.36e-15)
    assert float(lines["C0"][3]) == pytest.approx(1.635e-15)
    assert float(lines["c1"][3]) == pytest.approx(0.2725e-12)
    assert lines["xinv"] == ["xinv", "A", "B", "VSS", "inverter"]
    with pytest.raises(stimuli.BenchError, match="cannot read"):
        deck.scale_capacitors("cbad A VSS {wire}\n", 1.09)


def test_passives_follow_the_locked_corners():
    assert deck.passives("ss_1v62_85") == "high"
    assert deck.passives("ff_1v98_m40") == "low"
    assert deck.passives("tt_1v80_25") == "typical"
    assert deck.WIRE_SCALE["high"] > 1 > deck.WIRE_SCALE["low"]
    with pytest.raises(stimuli.BenchError, match="not in"):
        deck.passives("nokit_corner")


def test_flop_states_reach_the_slave_latch():
    netlist = deck.ROOT / "tests" / "cases" / "macro" / "control_flops.spice"
    assert deck.flop_of("sleep_q", netlist) == ("x21", "sky130_fd_sc_hd__dfrtp_1")
    lines = deck.flop_conditions({"sleep_q": 1, "reset_sync_0": 0}, 1.8, netlist)
    assert lines[0] == (".ic v(xdut.xcontrol.x21.a_1108_47#)=1.800 v(xdut.xcontrol.x21.a_1283_21#)=0.000 "
                        "v(xdut.xcontrol.sleep_q)=1.800")
    assert "x19.a_1108_47#)=0.000" in lines[1]
    with pytest.raises(stimuli.BenchError, match="no flip-flop"):
        deck.flop_of("net16", netlist)


def test_check_cells_in_sleep_takes_levels_above_vssa():
    vdd, vssa = 1.98, 0.55
    state = stimuli.ArrayState(lambda r, c: (r + c) % 2)
    asleep = measures(lambda r, c: vssa + (vdd - vssa) * ((r + c) % 2),
                      lambda r, c: vssa + (vdd - vssa) * (1 - (r + c) % 2))
    assert len(scoring.check_cells(asleep, "end", vdd, state)) == 256
    assert scoring.check_cells(asleep, "end", vdd, state, floor=vssa) == []
    flipped = dict(asleep)
    flipped["end_r0_c1_q"], flipped["end_r0_c1_qb"] = vssa, vdd
    assert len(scoring.check_cells(flipped, "end", vdd, state, floor=vssa)) == 1
    with pytest.raises(stimuli.BenchError):
        scoring.check_cells(asleep, "end", vdd, state, floor=1.2)
