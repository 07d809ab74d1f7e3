"""Read static noise margin from butterfly curves."""
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

Q_COLUMN = "v(xdut.q)"
QB_COLUMN = "v(xdut.qb)"
FORCE_Q_FILE = "butterfly_force_q.txt"
FORCE_QB_FILE = "butterfly_force_qb.txt"
MIN_POINTS = 20


class SnmError(ValueError):
    pass


@dataclass
class Butterfly:
    """Both inverter curves as (q, qb) points in volts."""
    forced_q: np.ndarray
    forced_qb: np.ndarray


@dataclass
class Margin:
    """Largest square side of each lobe and the read SNM, in mV."""
    lobe_q_low_mv: float
    lobe_q_high_mv: float

    @property
    def snm_mv(self):
        return min(self.lobe_q_low_mv, self.lobe_q_high_mv)


def read_curve(path, swept, q_column=Q_COLUMN, qb_column=QB_COLUMN):
    """Read one wrdata table and return its (q, qb) points, with the swept node checked to rise."""
    path = Path(path)
    if not path.is_file():
        raise SnmError(f"no butterfly file {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise SnmError(f"{path} is empty")

    # locate the two node columns by name
    names = [name.lower() for name in lines[0].split()]
    columns = []
    for wanted in (q_column, qb_column):
        if wanted.lower() not in names:
            raise SnmError(f"{path} has no column {wanted} (header: {' '.join(names)})")
        columns.append(names.index(wanted.lower()))

    # parse every row strictly
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise SnmError(f"{path} line {number} has {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(fields[index]) for index in columns]
        except ValueError:
            raise SnmError(f"{path} line {number} is not numeric: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise SnmError(f"{path} line {number} holds a value that is not finite")
        rows.append(values)
    if len(rows) < MIN_POINTS:
        raise SnmError(f"{path} has {len(rows)} points, at least {MIN_POINTS} are needed")

    points = np.array(rows)
    sweep = points[:, 0] if swept == "q" else points[:, 1]
    if np.any(np.diff(sweep) <= 0):
        raise SnmError(f"{path} has a sweep of {swept} that does not rise monotonically")
    return points


def read_butterfly(folder, q_column=Q_COLUMN, qb_column=QB_COLUMN):
    folder = Path(folder)
    forced_q = read_curve(folder / FORCE_Q_FILE, "q", q_column, qb_column)
    forced_qb = read_curve(folder / FORCE_QB_FILE, "qb", q_column, qb_column)

    # A sweep cut short would hide part of a lobe, so both must run between the same end points.
    span = max(forced_q[-1, 0], forced_qb[-1, 1])
    if span <= 0:
        raise SnmError(f"butterfly sweeps in {folder} never rise above 0 V")
    if (abs(forced_q[0, 0] - forced_qb[0, 1]) > 0.01 * span
            or abs(forced_q[-1, 0] - forced_qb[-1, 1]) > 0.01 * span):
        raise SnmError(f"the two butterfly sweeps in {folder} do not cover the same range")
    return Butterfly(forced_q, forced_qb)


def rotated(points):
    """Coordinates along (1, -1) and (1, 1), so a square's diagonal runs along the second."""
    across = (points[:, 0] - points[:, 1]) / math.sqrt(2)
    along = (points[:, 0] + points[:, 1]) / math.sqrt(2)
    step = np.diff(across)
    if not (np.all(step > 0) or np.all(step < 0)):
        raise SnmError("a butterfly curve folds back on itself, so no square can be fitted")
    if step[0] < 0:
        across, along = across[::-1], along[::-1]
    return across, along


def lobe_squares(butterfly):
    """Largest square nested in each lobe; the read SNM is the smaller of the two.

    The definition is that of "Fluctuation Limits on Scaling of CMOS SRAMs", Section 2 and
    Appendix equation (6). The square's diagonal is taken between the curves in a frame turned
    by 45 degrees, which holds while both curves fall monotonically.
    """
    q_across, q_along = rotated(butterfly.forced_q)
    qb_across, qb_along = rotated(butterfly.forced_qb)

    # compare the curves where both are defined
    start = max(q_across[0], qb_across[0])
    stop = min(q_across[-1], qb_across[-1])
    grid = np.union1d(q_across, qb_across)
    grid = grid[(grid >= start) & (grid <= stop)]
    if len(grid) < 3:
        raise SnmError("the butterfly curves do not overlap")
    diagonal = np.interp(grid, q_across, q_along) - np.interp(grid, qb_across, qb_along)

    # The forced-q curve lies above the other in the q-low lobe and below it in the q-high lobe.
    # A lobe that has closed never takes its sign, which reads as a square of zero.
    side = diagonal / math.sqrt(2)
    return Margin(lobe_q_low_mv=1e3 * max(0.0, float(side.max())),
                  lobe_q_high_mv=1e3 * max(0.0, float(-side.min())))


def read_snm_mv(folder, q_column=Q_COLUMN, qb_column=QB_COLUMN):
    return lobe_squares(read_butterfly(folder, q_column, qb_column)).snm_mv
