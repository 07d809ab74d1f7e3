"""Waveform scoring tests."""
import math
from pathlib import Path

import numpy as np
import pytest

from icemargin.waveform import (
    NoCodeMeets,
    WaveformError,
    access_times_ns,
    average_current_ua,
    crossing,
    logic_level,
    mid_rail_nodes,
    q_errors,
    read_table,
    separation_ns,
    settle_to_enable_ns,
    signal,
    split_mv,
    trim_search,
    value_at,
)

CASES = Path(__file__).resolve().parent / "cases" / "waveform"
VDD = 1.8
NS = 1e-9
READS = [(1 * NS, 0x00, 10 * NS), (11 * NS, 0x81, 20 * NS), (21 * NS, 0x80, 30 * NS)]
WINDOWS = [(0, 10 * NS), (10 * NS, 20 * NS)]


def table(name):
    print(f"reading {name}")
    return read_table(CASES / name)


# table reading

def test_table_columns_and_values():
    data = table("split_smallest_bit0.txt")
    assert len(data) == 18
    assert data["time"][0] == 0.0
    assert data["time"][-1] == pytest.approx(4 * NS)
    assert value_at(data["time"], data["sae"], 1.05 * NS) == pytest.approx(VDD / 2, abs=1e-6)


def test_vector_names_ignore_case():
    data = table("access_q0_slowest.txt")
    assert signal(data, "CLK") is data["clk"]
    assert signal(data, "Q7") is data["q7"]


def test_missing_vector_fails():
    data = table("access_q0_slowest.txt")
    with pytest.raises(WaveformError, match="no vector q8"):
        signal(data, "q8")


def test_missing_file_fails():
    print("reading a file that does not exist")
    with pytest.raises(WaveformError, match="no waveform file"):
        read_table(CASES / "no_such_table.txt")


@pytest.mark.parametrize("name, message", [
    ("garbled_text.txt", "not numeric"),
    ("short_row.txt", "has 2 fields, expected 3"),
    ("no_time_header.txt", "no header naming time"),
    ("time_not_increasing.txt", "does not increase"),
    ("not_finite.txt", "not finite"),
    ("header_only.txt", "holds no samples"),
])
def test_broken_table_fails(name, message):
    print(f"reading broken table {name}")
    with pytest.raises(WaveformError, match=message):
        read_table(CASES / name)


# interpolation and crossings

def test_value_at_interpolates():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 1.0, 3.0])
    assert value_at(time, values, 1.5) == pytest.approx(2.0)
    assert value_at(time, values, 0.25) == pytest.approx(0.25)


def test_value_outside_waveform_fails():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(WaveformError, match="outside"):
        value_at(time, time, 2.5)
    with pytest.raises(WaveformError, match="outside"):
        value_at(time, time, -0.1)


def test_crossing_finds_each_direction():
    time = np.arange(7.0)
    values = np.array([0.0, 0.0, 2.0, 2.0, 0.0, 0.0, 2.0])
    assert crossing(time, values, 0.5, True, 0.0) == pytest.approx(1.25)
    assert crossing(time, values, 0.5, False, 0.0) == pytest.approx(3.75)
    assert crossing(time, values, 0.5, True, 2.5) == pytest.approx(5.25)
    assert crossing(time, values, 0.5, True, 2.5, before=5.0) is None


def test_crossing_never_before_after():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 0.0, 1.0, 1.0])
    found = crossing(time, values, 0.5, True, 1.8)
    assert found is None or found >= 1.8


def test_crossing_up_to_before():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 0.0, 1.0, 1.0])
    assert crossing(time, values, 0.2, True, 0.0, before=1.5) == pytest.approx(1.2)


def test_logic_levels():
    assert logic_level(0.8 * VDD, VDD) == 1
    assert logic_level(0.2 * VDD, VDD) == 0
    assert logic_level(0.5 * VDD, VDD) is None
    assert logic_level(0.21 * VDD, VDD) is None
    assert logic_level(0.79 * VDD, VDD) is None


# bitline split

@pytest.mark.parametrize("name, smallest_bit", [("split_smallest_bit0.txt", 0), ("split_smallest_bit7.txt", 7)])
def test_split_is_smallest_bit(name, smallest_bit):
    data = table(name)
    bits = [(0xA5 >> bit) & 1 for bit in range(8)]
    split, sense = split_mv(data, bits, VDD, after=0.0)
    print(f"split {split:.2f} mV at {sense / NS:.3f} ns, smallest on bit {smallest_bit}")
    assert sense == pytest.approx(1.05 * NS, abs=1e-13)
    assert split == pytest.approx(95.0, abs=0.1)


def test_split_against_the_data_is_negative():
    data = table("split_smallest_bit0.txt")
    bits = [(0x5A >> bit) & 1 for bit in range(8)]
    split, _ = split_mv(data, bits, VDD, after=0.0)
    print(f"split against the data {split:.2f} mV")
    assert split == pytest.approx(-200.0, abs=0.1)


def test_split_in_second_access():
    data = table("split_smallest_bit7.txt")
    bits = [(0x5A >> bit) & 1 for bit in range(8)]
    split, sense = split_mv(data, bits, VDD, after=2.5 * NS)
    print(f"second access split {split:.2f} mV at {sense / NS:.3f} ns")
    assert sense == pytest.approx(3.05 * NS, abs=1e-13)
    assert split == pytest.approx(100.0, abs=0.1)


def test_split_without_sense_enable_fails():
    data = table("split_smallest_bit0.txt")
    with pytest.raises(WaveformError, match="SAE never crossed"):
        split_mv(data, [1] * 8, VDD, after=0.0, before=1.0 * NS)


def test_split_without_data_line_fails():
    data = table("split_smallest_bit0.txt")
    del data["dlb3"]
    with pytest.raises(WaveformError, match="no vector dlb3"):
        split_mv(data, [1] * 8, VDD, after=0.0)


# output checks

def test_q_matches_word():
    data = table("access_q0_slowest.txt")
    checks = [(9 * NS, 0x00, "first read"), (19 * NS, 0x81, "second read"), (29 * NS, 0x80, "third read")]
    assert q_errors(data, checks, VDD) == []


def test_q_wrong_bit_is_named():
    data = table("access_q0_slowest.txt")
    errors = q_errors(data, [(19 * NS, 0x80, "second read")], VDD)
    print("\n".join(errors))
    assert len(errors) == 1
    assert errors[0].startswith("second read: Q0 at 19.00 ns is 1, expected 0")


def test_q_at_mid_rail_counts():
    data = table("access_q0_slowest.txt")
    errors = q_errors(data, [(14.4 * NS, 0x81, "second read, Q0 moving")], VDD)
    assert len(errors) == 1
    assert "Q0" in errors[0] and "is None" in errors[0]


def test_mid_rail_nodes_named():
    data = table("access_q0_slowest.txt")
    assert mid_rail_nodes(data, ["q0", "q7"], 14.4 * NS, VDD) == ["q0"]
    assert mid_rail_nodes(data, ["q0", "q7"], 13.6 * NS, VDD) == ["q7"]
    assert mid_rail_nodes(data, ["q0", "q7"], 19 * NS, VDD) == []


# access time

@pytest.mark.parametrize("name, expected", [
    ("access_q0_slowest.txt", [3.4, 2.6, 3.0]),
    ("access_q7_slowest.txt", [2.6, 3.4, 2.2]),
])
def test_access_times(name, expected):
    data = table(name)
    times = access_times_ns(data, READS, VDD)
    print("access times " + ", ".join(f"{value:.3f}" for value in times) + " ns")
    assert times == pytest.approx(expected, abs=1e-3)
    assert max(times) == pytest.approx(3.4, abs=1e-3)


def test_access_without_clock_edge_fails():
    data = table("access_q0_slowest.txt")
    reads = [(1 * NS, 0x00, 10 * NS), (16 * NS, 0x81, 20 * NS)]
    with pytest.raises(WaveformError, match="no clock edge near 16.00 ns"):
        access_times_ns(data, reads, VDD)


def test_access_where_q_never_arrives_fails():
    data = table("access_q0_slowest.txt")
    reads = [(1 * NS, 0x00, 10 * NS), (11 * NS, 0x83, 20 * NS)]
    with pytest.raises(WaveformError, match="Q1 never reached 1"):
        access_times_ns(data, reads, VDD)


# supply current

@pytest.mark.parametrize("start_ns, stop_ns, expected_ua", [
    (0, 20, 200.0),
    (5, 10, 300.0),
    (12.345, 17.895, 195.2),
    (20.05, 29.95, 50.0),
])
def test_average_current(start_ns, stop_ns, expected_ua):
    data = table("supply_current.txt")
    current = average_current_ua(data, "vdd#branch", start_ns * NS, stop_ns * NS)
    print(f"average from {start_ns} to {stop_ns} ns: {current:.3f} uA")
    assert current == pytest.approx(expected_ua, abs=0.05)


def test_average_current_window_outside_fails():
    data = table("supply_current.txt")
    with pytest.raises(WaveformError, match="outside"):
        average_current_ua(data, "vdd#branch", 25 * NS, 35 * NS)
    with pytest.raises(WaveformError, match="outside"):
        average_current_ua(data, "vdd#branch", 10 * NS, 5 * NS)


# control timing

@pytest.mark.parametrize("name", ["timing_narrow_second.txt", "timing_narrow_first.txt"])
def test_separation_smallest(name):
    data = table(name)
    gap = separation_ns(data, "rwl", False, "pch_n", False, WINDOWS, VDD)
    print(f"RWL fall to PCH_N fall {gap:.3f} ns")
    assert gap == pytest.approx(0.5, abs=1e-3)


def test_separation_follows_the_edges_asked():
    data = table("timing_narrow_second.txt")
    gap = separation_ns(data, "wlen", True, "rwl", True, WINDOWS, VDD)
    assert gap == pytest.approx(0.3, abs=1e-3)
    gap = separation_ns(data, "rwl", True, "pch_n", False, WINDOWS, VDD)
    assert gap == pytest.approx(2.9, abs=1e-3)


def test_separation_without_pair_fails():
    data = table("timing_narrow_second.txt")
    with pytest.raises(WaveformError, match="pch_n"):
        separation_ns(data, "pch_n", False, "rwl", False, [(4.5 * NS, 10 * NS)], VDD)


def test_separation_with_missing_second_edge_fails():
    data = table("timing_precharge_missing.txt")
    with pytest.raises(WaveformError):
        separation_ns(data, "rwl", False, "pch_n", False, WINDOWS, VDD)


@pytest.mark.parametrize("name", ["timing_narrow_second.txt", "timing_narrow_first.txt"])
def test_settle_to_enable_smallest(name):
    data = table(name)
    gap = settle_to_enable_ns(data, ["ra1", "ra2"], "wlen", WINDOWS, VDD)
    print(f"address settled to WLEN {gap:.3f} ns")
    assert gap == pytest.approx(0.3, abs=1e-3)


def test_settle_to_enable_without_launch_fails():
    data = table("timing_narrow_second.txt")
    with pytest.raises(WaveformError, match="no access in which a launched signal moved"):
        settle_to_enable_ns(data, ["pch_n"], "wlen", [(1.3 * NS, 9 * NS)], VDD)


def test_settle_to_enable_after_glitch():
    data = table("timing_address_glitch.txt")
    gap = settle_to_enable_ns(data, ["ra1", "ra2"], "wlen", WINDOWS, VDD)
    print(f"address settled to WLEN {gap:.3f} ns after a glitch on RA1")
    assert gap == pytest.approx(0.2, abs=1e-3)


# trim search

def measured(splits):
    calls = []

    def measure(code):
        print(f"trim code {code}: {splits[code]} mV")
        calls.append(code)
        return splits[code]
    return measure, calls


@pytest.mark.parametrize("splits, code", [
    ([40.0, 95.0, 130.0, 160.0], 1),
    ([40.0, 130.0, 95.0, 160.0], 1),
    ([40.0, 60.0, 90.0, 160.0], 2),
    ([120.0, 40.0, 200.0], 0),
])
def test_trim_takes_first_code_that_meets(splits, code):
    measure, calls = measured(splits)
    chosen, split, tried = trim_search(measure, 90.0, codes=range(len(splits)))
    assert chosen == code
    assert split == splits[code]
    assert calls == list(range(code + 1))
    assert tried == {number: splits[number] for number in range(code + 1)}


@pytest.mark.parametrize("splits, best", [([40.0, 85.0, 60.0], 1), ([40.0, 60.0, 85.0], 2)])
def test_trim_reports_best_when_none_meets(splits, best):
    measure, calls = measured(splits)
    with pytest.raises(NoCodeMeets, match=f"the best is code {best} with 85.0 mV"):
        trim_search(measure, 90.0, codes=range(len(splits)))
    assert calls == [0, 1, 2]


@pytest.mark.parametrize("bad", [None, math.nan, math.inf])
def test_trim_fails_on_missing_split(bad):
    measure, _ = measured([40.0, bad, 120.0])
    with pytest.raises(WaveformError, match="code 1 gave no split"):
        trim_search(measure, 90.0, codes=range(3))
