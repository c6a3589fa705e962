"""Charge across Cf at phase edges"""

import numpy as np

from adctools.waves import rising_edges, value_at

# A9 is followed by the next frame's reset, not by a hold phase
HOLD_EDGES = 8


def cf_voltage(table):
    """Return the differential voltage across Cf, (sump - outp) - (sumn - outn)."""
    for name in ("sump", "sumn", "outp", "outn"):
        if name not in table:
            raise ValueError(f"no waveform for {name}")
    return (table["sump"] - table["outp"]) - (table["sumn"] - table["outn"])


def amplify_ends(time, clock, vdd, frame_start, half, count=HOLD_EDGES):
    """Return the clock edges that end the amplify phases A1 to A8 of one frame.

    Each is the rising clock edge nearest its nominal instant, and none may
    lie more than a tenth of a half phase away from it.
    """
    edges = np.array(rising_edges(time, clock, vdd / 2))
    if edges.size == 0:
        raise ValueError("the clock never rises")
    found = []
    for k in range(1, count + 1):
        nominal = frame_start + (2 * k + 6) * half
        nearest = edges[np.argmin(abs(edges - nominal))]
        if abs(nearest - nominal) > 0.1 * half:
            raise ValueError(f"no clock edge near {nominal * 1e9:.1f} ns, the end of A{k}")
        found.append(float(nearest))
    return found


def releases(table, vdd, edges, drive="ctop", level=0.9, within=40e-9):
    """Return the first instant after each edge where a drive falls through a level."""
    time = table["time"]
    if drive not in table:
        raise ValueError(f"no waveform for {drive}")
    above = table[drive] > level * vdd
    found = []
    for edge in edges:
        index = int(np.searchsorted(time, edge))
        falls = np.nonzero(above[index:-1] & ~above[index + 1:])[0]
        if not falls.size or time[index + falls[0] + 1] > edge + within:
            raise ValueError(f"{drive} does not fall within {within * 1e9:.0f} ns of {edge * 1e9:.1f} ns")
        found.append(float(time[index + falls[0]]))
    return found


def cf_steps(table, befores, afters):
    """Return the change of the differential Cf voltage from each before instant to its after instant."""
    if len(befores) != len(afters) or not befores:
        raise ValueError("need one after instant for every before instant")
    if any(after <= before for before, after in zip(befores, afters)):
        raise ValueError("an after instant does not follow its before instant")
    time = table["time"]
    voltage = cf_voltage(table)
    return [value_at(time, voltage, after) - value_at(time, voltage, before)
            for before, after in zip(befores, afters)]


def worst(steps):
    """Return the step of largest magnitude, with its sign."""
    if not steps:
        raise ValueError("no steps")
    return max(steps, key=abs)


def dac_levels(table, vdd, edges, half):
    """Return the DAC level (+1, 0, -1) that each amplify phase used, read at its middle."""
    time = table["time"]
    levels = []
    for edge in edges:
        middle = edge - half / 2
        high = [value_at(time, table[name], middle) > vdd / 2 for name in ("dacp", "dacz", "dacn")]
        if sum(high) != 1:
            raise ValueError(f"{sum(high)} DAC drives high at {middle * 1e9:.1f} ns")
        levels.append((1, 0, -1)[high.index(True)])
    return levels


def decisions(table, vdd, frame_start, half, count=10, setup=5e-9):
    """Return D1 to D10 as the sequencer registers them, on the falling clock edges.

    D(k) is read from hi and lo a little before the falling edge that starts
    half phase 2k + 5.
    """
    time = table["time"]
    found = []
    for k in range(1, count + 1):
        instant = frame_start + (2 * k + 5) * half - setup
        hi = value_at(time, table["hi"], instant) > vdd / 2
        lo = value_at(time, table["lo"], instant) > vdd / 2
        if hi and lo:
            raise ValueError(f"hi and lo both high before D{k}")
        found.append(1 if hi else (-1 if lo else 0))
    return found
