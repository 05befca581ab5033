"""Edges, windows and per-cycle duty from ngspice wrdata output."""

import math


class MeasureError(Exception):
    pass


# READING

def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path}: no data")
    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names {names}")
    columns = {name: [] for name in names}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise MeasureError(f"{path}:{number}: {len(row)} values for {len(names)} columns")
        try:
            values = [float(value) for value in row]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns[names[0]]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return columns


def column(columns, name):
    try:
        return columns[name.lower()]
    except KeyError:
        raise MeasureError(f"no column {name}; have {sorted(columns)}") from None


# EDGES

def crossings(time, values, level):
    """Rising and falling crossing times of level, linearly interpolated."""
    rising, falling = [], []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if (before < level) == (after < level):
            continue
        fraction = (level - before) / (after - before)
        moment = time[index - 1] + fraction * (time[index] - time[index - 1])
        (rising if after >= level else falling).append(moment)
    return rising, falling


def logic_level(values, threshold):
    return [value > threshold for value in values]


def pulses(time, values, level, start=None, end=None):
    """Widths of every complete high and low pulse between start and end."""
    rising, falling = crossings(time, values, level)
    edges = sorted([(moment, True) for moment in rising] + [(moment, False) for moment in falling])
    if start is not None:
        edges = [edge for edge in edges if edge[0] >= start]
    if end is not None:
        edges = [edge for edge in edges if edge[0] <= end]
    return [later[0] - earlier[0] for earlier, later in zip(edges, edges[1:])]


# WINDOWS

def windows(time, controls, threshold):
    """Spans over which every control signal holds one logic value.

    controls maps a name to its sampled voltage. Each span is (start, end, {name: bit}).
    """
    names = list(controls)
    states = [tuple(controls[name][index] > threshold for name in names) for index in range(len(time))]
    spans = []
    start = time[0]
    for index in range(1, len(time)):
        if states[index] != states[index - 1]:
            spans.append((start, time[index], dict(zip(names, states[index - 1]))))
            start = time[index]
    spans.append((start, time[-1], dict(zip(names, states[-1]))))
    return spans


def code_of(bits, names):
    return sum(1 << position for position, name in enumerate(names) if bits[name])


# CYCLES

def cycles(rising, falling, start, end):
    """(period, high time) of each cycle from a rising edge to the next, inside start..end."""
    edges = [moment for moment in rising if start <= moment <= end]
    result = []
    for first, second in zip(edges, edges[1:]):
        falls = [moment for moment in falling if first < moment < second]
        if len(falls) != 1:
            raise MeasureError(f"cycle at {first:.4e} s has {len(falls)} falling edges")
        result.append((second - first, falls[0] - first))
    return result


def frequency(cycle_list, pairs=False):
    """Mean frequency; with pairs, over an even count so both kinds of doubled cycle weigh alike."""
    if pairs:
        cycle_list = cycle_list[:len(cycle_list) // 2 * 2]
    if not cycle_list:
        raise MeasureError("no complete cycle")
    return len(cycle_list) / sum(period for period, _ in cycle_list)


def duty_by_kind(cycle_list, minimum=2):
    """Duty of the two alternating kinds of doubled cycle, each averaged over its own cycles."""
    kinds = (cycle_list[0::2], cycle_list[1::2])
    if min(len(kind) for kind in kinds) < minimum:
        raise MeasureError(f"{len(cycle_list)} cycles; need {minimum} of each kind")
    return tuple(100.0 * sum(high for _, high in kind) / sum(period for period, _ in kind) for kind in kinds)


def window_duty(time, values, level, rising, falling, start, end, minimum=2):
    """Worst duty of the two kinds of doubled cycle in one window, and a note when the window has no
    whole cycles of each kind. Such an output is a result, not a failed measurement: its duty is then
    the share of the window for which it is above level."""
    try:
        return worst_duty(duty_by_kind(cycles(rising, falling, start, end), minimum)), None
    except MeasureError as error:
        high = [1.0 if value > level else 0.0 for value in values]
        return 100.0 * average(time, high, start, end), str(error)


def worst_duty(duties, target=50.0):
    """The duty farthest from target, with its sign; the first such value on a tie."""
    duties = list(duties)
    if not duties:
        raise MeasureError("no duty to judge")
    return max(duties, key=lambda duty: abs(duty - target))


def reversals(frequencies):
    """Steps up in code whose frequency does not fall."""
    return sum(1 for lower, higher in zip(frequencies, frequencies[1:]) if higher >= lower)


def average(time, values, start, end):
    """Time average of a sampled signal between start and end (trapezoids)."""
    total = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], end)
        if right <= left:
            continue
        span = time[index] - time[index - 1]
        value_left = values[index - 1] + (values[index] - values[index - 1]) * (left - time[index - 1]) / span
        value_right = values[index - 1] + (values[index] - values[index - 1]) * (right - time[index - 1]) / span
        total += 0.5 * (value_left + value_right) * (right - left)
    if end <= start or time[0] > start or time[-1] < end:
        raise MeasureError(f"average over {start:.4e}..{end:.4e} s lies outside the data")
    return total / (end - start)


def figure(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")
