"""Waveform scoring for the macro benches."""
import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_table(path):
    """Read an ngspice wrdata table written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise WaveformError(f"{path} holds no samples")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise WaveformError(f"{path} has no header naming time first")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path} line {number} has {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveformError(f"{path} line {number} is not numeric") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path} holds a value that is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path} has a time axis that does not increase")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def signal(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise WaveformError(f"no vector {name} in the waveform") from None


def value_at(time, values, when):
    if when < time[0] or when > time[-1]:
        raise WaveformError(f"{when:.4g} s lies outside the waveform")
    return float(np.interp(when, time, values))


def crossings(time, values, level, rising, after, before=math.inf):
    """Every time within [after, before] where values cross level in the given direction."""
    found = []
    first = max(int(np.searchsorted(time, after, side="right")), 1)
    for index in range(first, len(time)):
        if time[index - 1] > before:
            break
        low, high = values[index - 1], values[index]
        crossed = low < level <= high if rising else low > level >= high
        if not crossed:
            continue
        when = float(time[index - 1] + (level - low) * (time[index] - time[index - 1]) / (high - low))
        if after <= when <= before:
            found.append(when)
    return found


def crossing(time, values, level, rising, after, before=math.inf):
    """First time within [after, before] where values cross level in the given direction."""
    found = crossings(time, values, level, rising, after, before)
    return found[0] if found else None


def split_mv(table, bits, vdd, after, before=math.inf):
    """Smallest data-line split over the bits, signed in the direction of the data read, at SAE = VDD/2."""
    time = signal(table, "time")
    sense = crossing(time, signal(table, "sae"), vdd / 2, True, after, before)
    if sense is None:
        raise WaveformError("SAE never crossed VDD/2 in the read")
    splits = []
    for bit, expected in enumerate(bits):
        difference = (value_at(time, signal(table, f"dl{bit}"), sense)
                      - value_at(time, signal(table, f"dlb{bit}"), sense))
        splits.append(difference if expected else -difference)
    return 1e3 * min(splits), sense


def logic_level(value, vdd):
    if value >= 0.8 * vdd:
        return 1
    if value <= 0.2 * vdd:
        return 0
    return None


def q_errors(table, checks, vdd):
    """Count Q bits that differ from the expected word at each check time; a level between 20% and 80% counts."""
    time = signal(table, "time")
    errors = []
    for when, word, label in checks:
        for bit in range(8):
            level = logic_level(value_at(time, signal(table, f"q{bit}"), when), vdd)
            expected = (word >> bit) & 1
            if level != expected:
                errors.append(f"{label}: Q{bit} at {when * 1e9:.2f} ns is {level}, expected {expected}")
    return errors


def access_times_ns(table, reads, vdd):
    """Clock to Q at 50% for every read bit that differs from the previous read; returns the list."""
    time = signal(table, "time")
    clock = signal(table, "clk")
    result = []
    previous = None
    for edge, word, end in reads:
        clock_time = crossing(time, clock, vdd / 2, True, edge - 0.5e-9, edge + 1e-9)
        if clock_time is None:
            raise WaveformError(f"no clock edge near {edge * 1e9:.2f} ns")
        if previous is not None:
            for bit in range(8):
                new = (word >> bit) & 1
                if new == (previous >> bit) & 1:
                    continue
                arrival = crossing(time, signal(table, f"q{bit}"), vdd / 2, bool(new), clock_time, end)
                if arrival is None:
                    raise WaveformError(f"Q{bit} never reached {new} after the edge at {edge * 1e9:.2f} ns")
                result.append((arrival - clock_time) * 1e9)
        previous = word
    return result


def mid_rail_nodes(table, names, when, vdd):
    """Names of nodes that lie between 20% and 80% of VDD at the given time."""
    time = signal(table, "time")
    return [name for name in names if logic_level(value_at(time, signal(table, name), when), vdd) is None]


def average_current_ua(table, source, start, stop):
    """Average of the current drawn from a supply between two times, as a positive number."""
    time = signal(table, "time")
    current = signal(table, source)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise WaveformError("averaging window lies outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    area = float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2)
    return abs(area / (stop - start)) * 1e6


def separation_ns(table, first, first_rising, second, second_rising, windows, vdd):
    """Smallest time from a crossing of `first` to the next crossing of `second`, over the windows."""
    time = signal(table, "time")
    gaps = []
    for start, stop in windows:
        a = crossing(time, signal(table, first), vdd / 2, first_rising, start, stop)
        if a is None:
            continue
        b = crossing(time, signal(table, second), vdd / 2, second_rising, a, stop)
        if b is None:
            raise WaveformError(f"{first} moved at {a * 1e9:.3f} ns but {second} never followed")
        gaps.append((b - a) * 1e9)
    if not gaps:
        raise WaveformError(f"no {first} to {second} pair found in any access")
    return min(gaps)


def settle_to_enable_ns(table, launched, enable, windows, vdd):
    """Smallest time from the last launched signal to cross VDD/2 to the rise of enable, over the windows."""
    time = signal(table, "time")
    gaps = []
    for start, stop in windows:
        rise = crossing(time, signal(table, enable), vdd / 2, True, start, stop)
        if rise is None:
            continue
        latest = None
        for name in launched:
            for when in (crossings(time, signal(table, name), vdd / 2, True, start, rise)
                         + crossings(time, signal(table, name), vdd / 2, False, start, rise)):
                if latest is None or when > latest:
                    latest = when
        if latest is not None:
            gaps.append((rise - latest) * 1e9)
    if not gaps:
        raise WaveformError(f"no access in which a launched signal moved before {enable} rose")
    return min(gaps)


class NoCodeMeets(RuntimeError):
    pass


def trim_search(measure, minimum_mv, codes=range(8)):
    """Measure codes from the shortest up and stop at the first whose split meets the minimum."""
    tried = {}
    for code in codes:
        split = measure(code)
        if split is None or not math.isfinite(split):
            raise WaveformError(f"code {code} gave no split")
        tried[code] = split
        if split >= minimum_mv:
            return code, split, tried
    best = max(tried, key=tried.get)
    raise NoCodeMeets(f"no trim code meets {minimum_mv} mV; the best is code {best} with {tried[best]:.1f} mV")
