#!/usr/bin/env python3
"""Type out the waveform scoring test cases."""
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
VDD = 1.8
NS = 1e-9


def ramp(vertices, grid):
    """Piecewise-linear signal through (time in ns, value) vertices."""
    times, values = zip(*vertices)
    return np.interp(grid, np.array(times) * NS, values)


def write_table(name, grid, columns):
    names = ["time"] + list(columns)
    rows = np.column_stack([grid] + [columns[key] for key in columns])
    lines = [" ".join(f"{name:<14}" for name in names)]
    lines += [" ".join(f"{value: .7e}" for value in row) for row in rows]
    (HERE / name).write_text("\n".join(lines) + "\n")
    print(f"wrote {name} ({len(rows)} rows, {len(names)} columns)")


def pulse(low, high, rise_ns, fall_ns, edge_ns=0.1):
    """Vertices of a pulse whose edges cross the midpoint at rise_ns and fall_ns."""
    half = edge_ns / 2
    return [(rise_ns - half, low), (rise_ns + half, high), (fall_ns - half, high), (fall_ns + half, low)]


def read_split(name, first_drops_mv, second_drops_mv):
    # SAE crosses VDD/2 rising at 1.05 ns and 3.05 ns, falling at 2.05 ns
    grid = np.round(np.arange(0, 4.0001, 0.01), 6) * NS
    sae = [(0, 0)] + pulse(0, VDD, 1.05, 2.05) + pulse(0, VDD, 3.05, 5.0)[:2] + [(4.0, VDD)]
    columns = {"sae": ramp(sae, grid)}

    # Read 0xA5 in the first access and 0x5A in the second. The falling line of each pair drops
    # linearly from 0.5 ns (and 2.5 ns), so it is exactly the given drop at the SAE crossing and
    # keeps falling after it. Precharge restores both lines between 2.2 and 2.3 ns.
    data_lines = {}
    for bit in range(8):
        first_one = (0xA5 >> bit) & 1
        second_one = (0x5A >> bit) & 1
        first_slope = first_drops_mv[bit] / 1e3 / 0.55
        second_slope = second_drops_mv[bit] / 1e3 / 0.55
        fallen_first = [(0, VDD), (0.5, VDD), (2.2, VDD - first_slope * 1.7), (2.3, VDD), (2.5, VDD),
                        (4.0, VDD - second_slope * 1.5)]
        fallen_second = [(0, VDD), (2.5, VDD), (4.0, VDD - second_slope * 1.5)]
        fallen_none_second = [(0, VDD), (0.5, VDD), (2.2, VDD - first_slope * 1.7), (2.3, VDD), (4.0, VDD)]
        steady = [(0, VDD), (4.0, VDD)]

        # a 1 pulls DLB, a 0 pulls DL
        if first_one and second_one:
            dl, dlb = steady, fallen_first
        elif first_one:
            dl, dlb = fallen_second, fallen_none_second
        elif second_one:
            dl, dlb = fallen_none_second, fallen_second
        else:
            dl, dlb = fallen_first, steady
        data_lines[f"dl{bit}"] = ramp(dl, grid)
        data_lines[f"dlb{bit}"] = ramp(dlb, grid)
    for bit in range(8):
        columns[f"dl{bit}"] = data_lines[f"dl{bit}"]
    for bit in range(8):
        columns[f"dlb{bit}"] = data_lines[f"dlb{bit}"]
    write_table(name, grid, columns)


def access(name, first_arrivals_ns, second_arrival_ns):
    # Edges at 1, 11 and 21 ns read 0x00, 0x81 and 0x80. Q0 and Q7 rise after the second edge,
    # and Q0 falls after the third.
    grid = np.round(np.arange(0, 31.0001, 0.05), 6) * NS
    clock = [(0, 0)]
    for edge in (1, 11, 21):
        clock += pulse(0, VDD, edge, edge + 5)
    clock.append((31, 0))
    columns = {"clk": ramp(clock, grid)}
    q0 = [(0, 0)] + pulse(0, VDD, 11 + first_arrivals_ns[0], 21 + second_arrival_ns, edge_ns=0.2) + [(31, 0)]
    q7 = [(0, 0), (10.9 + first_arrivals_ns[1], 0), (11.1 + first_arrivals_ns[1], VDD), (31, VDD)]
    for bit in range(8):
        vertices = q0 if bit == 0 else q7 if bit == 7 else [(0, 0), (31, 0)]
        columns[f"q{bit}"] = ramp(vertices, grid)
    write_table(name, grid, columns)


def supply(name):
    # Current rises to -400 uA at 10 ns, returns to zero at 20 ns, then holds -50 uA
    grid = np.round(np.arange(0, 30.0001, 0.05), 6) * NS
    vertices = [(0, 0), (10, -400e-6), (20, 0), (20.05, -50e-6), (30, -50e-6)]
    write_table(name, grid, {"vdd#branch": ramp(vertices, grid)})


def timing(name, enable_lag_ns, precharge_lag_ns, glitch=False, precharge_missing=False):
    # Two accesses, at 0 and 10 ns. RA1 moves at 0.8 ns and RA2 at 1.0 ns into each access,
    # WLEN rises a given lag after RA2, RWL rises 0.3 ns after WLEN and falls at 4 ns,
    # and PCH_N falls a given lag after RWL.
    grid = np.round(np.arange(0, 20.0001, 0.05), 6) * NS
    ra1 = [(0, 0), (0.75, 0), (0.85, VDD), (10.75, VDD), (10.85, 0), (20, 0)]
    if glitch:
        ra1 = [(0, 0), (0.75, 0), (0.85, VDD), (0.95, VDD), (1.05, 0), (1.25, 0), (1.35, VDD),
               (10.75, VDD), (10.85, 0), (20, 0)]
    ra2 = [(0, 0), (0.95, 0), (1.05, VDD), (10.95, VDD), (11.05, 0), (20, 0)]
    wlen, rwl, pch_n = [(0, 0)], [(0, 0)], [(0, 0)]
    for access_number, start in enumerate((0, 10)):
        enable = start + 1.0 + enable_lag_ns[access_number]
        wlen += pulse(0, VDD, enable, start + 3.7)
        rwl += pulse(0, VDD, enable + 0.3, start + 4.0)
        if precharge_missing and access_number == 1:
            pch_n += pulse(0, VDD, start + 1.2, start + 9.9)[:2] + [(start + 9.9, VDD)]
        else:
            pch_n += pulse(0, VDD, start + 1.2, start + 4.0 + precharge_lag_ns[access_number])
    for vertices in (wlen, rwl):
        vertices.append((20, 0))
    pch_n.append((20, pch_n[-1][1]))
    columns = {"ra1": ramp(ra1, grid), "ra2": ramp(ra2, grid), "wlen": ramp(wlen, grid),
               "rwl": ramp(rwl, grid), "pch_n": ramp(pch_n, grid)}
    write_table(name, grid, columns)


def garbled():
    header = "time           sae            dl0\n"
    good = [" 0.0000000e+00  0.0000000e+00  1.8000000e+00", " 1.0000000e-09  1.8000000e+00  1.7000000e+00",
            " 2.0000000e-09  1.8000000e+00  1.6000000e+00"]
    cases = {
        "garbled_text.txt": header + "\n".join([good[0], " 1.0000000e-09  1.8000000e+00  1.7e+0x", good[2]]),
        "short_row.txt": header + "\n".join([good[0], " 1.0000000e-09  1.8000000e+00", good[2]]),
        "no_time_header.txt": "sae            dl0\n" + "\n".join(line.split(None, 1)[1] for line in good),
        "time_not_increasing.txt": header + "\n".join([good[0], good[2], good[1]]),
        "not_finite.txt": header + "\n".join([good[0], " 1.0000000e-09  nan            1.7000000e+00", good[2]]),
        "header_only.txt": header,
    }
    for name, text in cases.items():
        (HERE / name).write_text(text if text.endswith("\n") else text + "\n")
        print(f"wrote {name}")


def main():
    # bitline split, smallest at bit 0 or at bit 7
    second = [120, 120, 120, 100, 120, 120, 120, 120]
    read_split("split_smallest_bit0.txt", [95, 200, 150, 180, 160, 140, 170, 130], second)
    read_split("split_smallest_bit7.txt", [130, 200, 150, 180, 160, 140, 170, 95], second)

    # access time, slowest on Q0 or on Q7
    access("access_q0_slowest.txt", (3.4, 2.6), 3.0)
    access("access_q7_slowest.txt", (2.6, 3.4), 2.2)

    # supply current
    supply("supply_current.txt")

    # control timing, narrow gap first or second
    timing("timing_narrow_second.txt", (0.5, 0.3), (0.8, 0.5))
    timing("timing_narrow_first.txt", (0.3, 0.5), (0.5, 0.8))
    timing("timing_address_glitch.txt", (0.5, 0.5), (0.8, 0.8), glitch=True)
    timing("timing_precharge_missing.txt", (0.5, 0.5), (0.8, 0.8), precharge_missing=True)

    # broken tables
    garbled()


if __name__ == "__main__":
    main()
