#!/usr/bin/env python3
"""Type out the butterfly test cases."""
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
HEADER = " v-sweep        v(xdut.q)      v(xdut.qb)"


def step_inverter(low, high, top=1.0, bottom=0.0, vdd=1.0):
    """Vertices of an inverter that holds top below low and falls straight to bottom at high."""
    return [(0.0, top), (low, top), (high, bottom), (vdd, bottom)]


def sweep(vertices, vdd, step):
    forced = np.round(np.arange(0.0, vdd + step / 2, step), 9)
    xs, ys = zip(*vertices)
    return forced, np.interp(forced, xs, ys)


def table(rows):
    lines = [HEADER] + [" ".join(f"{value: .7e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def write_pair(name, force_q, force_qb, vdd=1.0, step=0.005):
    folder = HERE / name
    folder.mkdir(exist_ok=True)

    # forced q: columns sweep, q, qb
    q, qb = sweep(force_q, vdd, step)
    (folder / "butterfly_force_q.txt").write_text(table(zip(q, q, qb)))

    # forced qb: columns sweep, q, qb
    qb, q = sweep(force_qb, vdd, step)
    (folder / "butterfly_force_qb.txt").write_text(table(zip(qb, q, qb)))
    print(f"wrote {folder.name}")
    return folder


def main():
    # known squares, VDD = 1 V
    write_pair("symmetric", step_inverter(0.45, 0.55), step_inverter(0.45, 0.55))
    write_pair("q_low_smaller", step_inverter(0.35, 0.45), step_inverter(0.45, 0.55))
    write_pair("q_high_smaller", step_inverter(0.55, 0.65), step_inverter(0.45, 0.55))

    # read bump at VDD = 1.8 V, low level lifted to 0.2 V
    bump = step_inverter(0.7, 0.8, top=1.8, bottom=0.2, vdd=1.8)
    write_pair("read_bump", bump, bump, vdd=1.8, step=0.01)

    # lobe closed on the q-high side
    write_pair("monostable", [(0.0, 1.0), (0.85, 1.0), (1.0, 0.3)], step_inverter(0.01, 0.11))

    # one file missing
    folder = write_pair("missing_file", step_inverter(0.45, 0.55), step_inverter(0.45, 0.55))
    (folder / "butterfly_force_qb.txt").unlink()

    # a word in place of a number
    folder = write_pair("garbled", step_inverter(0.45, 0.55), step_inverter(0.45, 0.55))
    path = folder / "butterfly_force_qb.txt"
    lines = path.read_text().splitlines()
    lines[40] = " 1.9500000e-01 #IND  1.9500000e-01"
    path.write_text("\n".join(lines) + "\n")

    # a value that is not finite
    folder = write_pair("not_finite", step_inverter(0.45, 0.55), step_inverter(0.45, 0.55))
    path = folder / "butterfly_force_q.txt"
    lines = path.read_text().splitlines()
    lines[60] = " 2.9500000e-01  2.9500000e-01  nan"
    path.write_text("\n".join(lines) + "\n")

    # a row with a field lost
    folder = write_pair("short_row", step_inverter(0.45, 0.55), step_inverter(0.45, 0.55))
    path = folder / "butterfly_force_q.txt"
    lines = path.read_text().splitlines()
    lines[30] = " 1.4500000e-01  1.4500000e-01"
    path.write_text("\n".join(lines) + "\n")

    # qb column named otherwise
    folder = write_pair("missing_column", step_inverter(0.45, 0.55), step_inverter(0.45, 0.55))
    path = folder / "butterfly_force_qb.txt"
    text = path.read_text().replace("v(xdut.qb)", "v(xdut.qbar)", 1)
    path.write_text(text)

    # too few points
    write_pair("too_few", step_inverter(0.4, 0.6), step_inverter(0.4, 0.6), step=0.1)

    # two rows of the q sweep exchanged
    folder = write_pair("non_monotonic", step_inverter(0.45, 0.55), step_inverter(0.45, 0.55))
    path = folder / "butterfly_force_q.txt"
    lines = path.read_text().splitlines()
    lines[50], lines[51] = lines[51], lines[50]
    path.write_text("\n".join(lines) + "\n")

    # the qb sweep stops at 0.6 V
    folder = write_pair("truncated", step_inverter(0.45, 0.55), step_inverter(0.45, 0.55))
    path = folder / "butterfly_force_qb.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:122]) + "\n")

    # the two files exchanged
    folder = write_pair("files_swapped", step_inverter(0.35, 0.45), step_inverter(0.45, 0.55))
    first, second = folder / "butterfly_force_q.txt", folder / "butterfly_force_qb.txt"
    text = first.read_text()
    first.write_text(second.read_text())
    second.write_text(text)


if __name__ == "__main__":
    main()
