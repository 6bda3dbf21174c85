"""Reading ngspice wrdata tables and finding edges in them."""

import math


class WaveformError(ValueError):
    pass


def read_wrdata(path, names):
    """Return {name: [values]} and the time axis of a wrdata file.

    wrdata writes a time column before every vector, so a table of n vectors has
    2n columns. Every row must parse and have exactly that many columns.
    """
    columns = 2 * len(names)
    time = []
    data = {name: [] for name in names}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise WaveformError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
            try:
                values = [float(field) for field in fields]
            except ValueError as error:
                raise WaveformError(f"{path}:{number}: {error}") from None
            if any(math.isnan(value) for value in values):
                raise WaveformError(f"{path}:{number}: not a number")
            time.append(values[0])
            for index, name in enumerate(names):
                data[name].append(values[2 * index + 1])
    if len(time) < 2:
        raise WaveformError(f"{path}: no data")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise WaveformError(f"{path}: time does not increase")
    return time, data


def rising_edges(time, values, threshold):
    """Times at which values cross threshold upwards, linearly interpolated."""
    edges = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if before < threshold <= after:
            share = (threshold - before) / (after - before)
            edges.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return edges


def value_at(time, values, when):
    """Linear interpolation of values at time when, which must lie inside the record."""
    if not time[0] <= when <= time[-1]:
        raise WaveformError(f"time {when} outside the record")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = (when - time[low]) / span if span else 0.0
    return values[low] + share * (values[high] - values[low])
