"""Converter output decoding"""

import numpy as np

from adctools.waves import rising_edges


def read_bus(table, prefix, width, index, vdd):
    """Return the integer on a bus of analog levels at one row index."""
    word = 0
    for bit in range(width):
        level = table[f"{prefix}{bit}"][index]
        if 0.3 * vdd < level < 0.7 * vdd:
            raise ValueError(f"{prefix}{bit} sits at {level:.3f} V, between the logic levels")
        if level >= 0.7 * vdd:
            word |= 1 << bit
    return word


def codes_at_valid(table, vdd, prefix="dout", width=10, strobe="valid", delay=20e-9):
    """Return (instant, code) for each valid pulse, read a little after its rising edge."""
    time = table["time"]
    codes = []
    for edge in rising_edges(time, table[strobe], vdd / 2):
        instant = edge + delay
        if instant > time[-1]:
            break
        index = int(np.searchsorted(time, instant))
        codes.append((edge, read_bus(table, prefix, width, index, vdd)))
    if not codes:
        raise ValueError(f"no {strobe} pulse in the run")
    return codes
