"""Synthetic waveforms with known edges for the measurement tests."""

EDGE = 20e-12


def square(edges, end, vdd, step=5e-12, start_high=False):
    """Samples of a clock that toggles at the given times with linear edges of EDGE."""
    time, values = [], []
    moment, level, index = 0.0, start_high, 0
    while moment <= end:
        while index < len(edges) and edges[index] + EDGE / 2 <= moment:
            level = not level
            index += 1
        value = vdd if level else 0.0
        if index < len(edges) and abs(moment - edges[index]) < EDGE / 2:
            rising = not level
            fraction = (moment - edges[index]) / EDGE + 0.5
            value = vdd * (fraction if rising else 1 - fraction)
        time.append(moment)
        values.append(value)
        moment += step
    return time, values


def doubled_edges(start, end, high_a, period_a, high_b, period_b):
    """Rising and falling edge times of alternating cycles of two kinds."""
    edges, moment, kind = [], start, 0
    while True:
        high, period = (high_a, period_a) if kind == 0 else (high_b, period_b)
        if moment + period > end:
            break
        edges += [moment, moment + high]
        moment += period
        kind ^= 1
    return edges


def write_columns(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
