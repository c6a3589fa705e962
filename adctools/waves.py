"""ngspice table reader"""

import math

import numpy as np


def read_table(path, columns=None):
    """Read a table that ngspice wrote with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays by column name. Every row must hold a
    number in every column, and every named column must be there.
    """
    with open(path) as table:
        lines = [line.split() for line in table if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty table")

    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields for {len(names)} columns")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path}:{number}: a value is not finite")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path}: no rows under the header")

    data = np.array(rows)
    table = {name: data[:, index] for index, name in enumerate(names)}
    for name in columns or []:
        if name not in table:
            raise ValueError(f"{path}: no column {name!r} (have {', '.join(names)})")
    return table


def value_at(time, values, instant):
    """Return a waveform's value at one instant, by linear interpolation."""
    if not time[0] <= instant <= time[-1]:
        raise ValueError(f"instant {instant:g} s lies outside {time[0]:g} to {time[-1]:g} s")
    return float(np.interp(instant, time, values))


def rising_edges(time, values, threshold):
    """Return the instants where a waveform rises through a threshold."""
    above = values > threshold
    edges = []
    for index in np.nonzero(~above[:-1] & above[1:])[0]:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = values[index], values[index + 1]
        edges.append(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))
    return edges
