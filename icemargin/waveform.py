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


def past_level(value, level, upward):
    return value >= level if upward else value <= level


def first_past(time, values, level, upward, start, stop):
    """First time within [start, stop] that values lie past level (above it if upward), or None."""
    if past_level(value_at(time, values, start), level, upward):
        return start
    return crossing(time, values, level, upward, start, stop)


def last_entry(time, values, level, upward, start, stop):
    """Last time within [start, stop] that values enter the band past level; None if they end outside it."""
    if not past_level(value_at(time, values, stop), level, upward):
        return None
    entries = crossings(time, values, level, upward, start, stop)
    return entries[-1] if entries else start


def settle_to_enable_ns(table, launched, enable, windows, vdd, nfet_threshold, pfet_threshold):
    """Time from the last launched signal settling to the enable starting to conduct, one value a window.

    A launched signal has settled once it last enters the band of its level at the window's end:
    below an nfet threshold for a 0, above VDD less a pfet threshold for a 1. The enable starts to
    conduct where it first rises through an nfet threshold. A signal that settles late gives a
    negative value.
    """
    time = signal(table, "time")
    enable_values = signal(table, enable)
    gaps = []
    for start, stop in windows:
        enable_on = first_past(time, enable_values, nfet_threshold, True, start, stop)
        if enable_on is None:
            raise WaveformError(f"{enable} never rose in the access at {start * 1e9:.2f} ns")
        settled = start
        for name in launched:
            values = signal(table, name)
            high = value_at(time, values, stop) >= vdd / 2
            level = vdd - pfet_threshold if high else nfet_threshold
            entered = last_entry(time, values, level, high, start, stop)
            if entered is None:
                raise WaveformError(f"{name} never settled in the access at {start * 1e9:.2f} ns")
            settled = max(settled, entered)
        gaps.append((enable_on - settled) * 1e9)
    if not gaps:
        raise WaveformError(f"no access window to measure {enable} in")
    return gaps


def precharge_separations_ns(table, wordlines, precharge, windows, vdd, nfet_threshold, pfet_threshold):
    """Precharge off to the first wordline conducting, and the last wordline off to precharge on, a pair a window.

    A wordline conducts above an nfet threshold and the precharge PMOS below VDD less a pfet threshold.
    Either value is negative where the two overlap.
    """
    time = signal(table, "time")
    lines = {name: signal(table, name) for name in wordlines}
    gate = signal(table, precharge)
    off_level = vdd - pfet_threshold
    pairs = []
    for start, stop in windows:
        where = f"in the access at {start * 1e9:.2f} ns"

        # first wordline on and last wordline off
        rises = {name: first_past(time, values, nfet_threshold, True, start, stop) for name, values in lines.items()}
        opened = [name for name, when in rises.items() if when is not None]
        if not opened:
            raise WaveformError(f"no wordline conducted {where}")
        wordline_on = min(rises[name] for name in opened)
        wordline_off = None
        for name in opened:
            closed = last_entry(time, lines[name], nfet_threshold, False, wordline_on, stop)
            if closed is None:
                raise WaveformError(f"{name} still conducts at the end of the access at {start * 1e9:.2f} ns")
            wordline_off = closed if wordline_off is None else max(wordline_off, closed)

        # precharge off before the wordline, or the first time after it
        releases = crossings(time, gate, off_level, True, start, stop)
        if past_level(value_at(time, gate, wordline_on), off_level, True):
            earlier = [when for when in releases if when <= wordline_on]
            precharge_off = earlier[-1] if earlier else start
        else:
            later = [when for when in releases if when > wordline_on]
            if not later:
                raise WaveformError(f"{precharge} never turned the precharge off {where}")
            precharge_off = later[0]

        # precharge on again
        precharge_on = crossing(time, gate, off_level, False, precharge_off, stop)
        if precharge_on is None:
            raise WaveformError(f"{precharge} never turned the precharge on again {where}")
        pairs.append(((wordline_on - precharge_off) * 1e9, (precharge_on - wordline_off) * 1e9))
    if not pairs:
        raise WaveformError("no access window to measure the precharge in")
    return pairs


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


def peak(table, name, start, stop):
    """Highest value of a vector within [start, stop], the window's ends included."""
    time = signal(table, "time")
    values = signal(table, name)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise WaveformError(f"window for the peak of {name} lies outside the waveform")
    inside = values[(time > start) & (time < stop)]
    ends = [value_at(time, values, start), value_at(time, values, stop)]
    return float(max(ends + list(inside)))


def wordline_to_sae_ns(table, wordlines, sense, windows, vdd):
    """Selected wordline's 50% rise to SAE's 50% rise, one value a window, with that window's wordline."""
    time = signal(table, "time")
    enable = signal(table, sense)
    result = []
    for name, (start, stop) in zip(wordlines, windows):
        risen = crossing(time, signal(table, name), vdd / 2, True, start, stop)
        if risen is None:
            raise WaveformError(f"{name} never rose in the read at {start * 1e9:.2f} ns")
        fired = crossing(time, enable, vdd / 2, True, start, stop)
        if fired is None:
            raise WaveformError(f"{sense} never rose in the read at {start * 1e9:.2f} ns")
        result.append((fired - risen) * 1e9)
    if not result:
        raise WaveformError("no read to time the wordline to SAE in")
    return result


def slope(table, name, start, stop):
    """Least-squares slope of a vector within [start, stop], in units a second."""
    time = signal(table, "time")
    values = signal(table, name)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise WaveformError(f"window for the slope of {name} lies outside the waveform")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise WaveformError(f"fewer than three samples of {name} in the slope window")
    return float(np.polyfit(time[inside], values[inside], 1)[0])
