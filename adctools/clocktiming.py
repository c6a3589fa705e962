"""Switch drive timing"""

import numpy as np

TOP_PLATE = ("rsta", "rstb", "ctop", "chold")
BOTTOM_PLATE = ("trk", "flip", "cso", "dacp", "dacz", "dacn", "ostep", "orst")
DRIVES = TOP_PLATE + BOTTOM_PLATE

# Pairs whose switches would short two sources
NEVER_TOGETHER = (
    ("ctop", "chold"), ("rsta", "rstb"), ("trk", "flip"), ("trk", "cso"),
    ("cso", "dacp"), ("cso", "dacz"), ("cso", "dacn"),
    ("dacp", "dacz"), ("dacz", "dacn"), ("dacp", "dacn"), ("ostep", "orst"),
)

# Share of the supply above which a switch is taken as conducting
CONDUCTING = 0.2

# Edges closer than this belong to one phase boundary
BOUNDARY_S = 40e-9


def crossings(time, values, level):
    """Return (rising, falling) instants where a waveform crosses a level."""
    above = values > level
    rising, falling = [], []
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = values[index], values[index + 1]
        instant = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        (rising if v1 > v0 else falling).append(float(instant))
    return rising, falling


def high_intervals(time, values, level):
    """Return (start, end) of each interval above a level; None for an end outside the record."""
    rising, falling = crossings(time, values, level)
    edges = sorted([(t, 1) for t in rising] + [(t, -1) for t in falling])
    intervals = []
    start = None if values[0] > level else False
    for instant, sense in edges:
        if sense > 0:
            start = instant
        else:
            intervals.append((start if start is not False else None, instant))
            start = False
    if start is not False:
        intervals.append((start, None))
    return intervals


def _window(table, start, stop):
    time = table["time"]
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the record "
                         f"{time[0]:g} to {time[-1]:g} s")
    keep = (time >= start) & (time <= stop)
    return {name: column[keep] for name, column in table.items()}


def _check_drives(table, vdd, drives):
    for name in drives:
        if name not in table:
            raise ValueError(f"no waveform for drive {name}")
        values = table[name]
        if not np.all(np.isfinite(values)):
            raise ValueError(f"drive {name} holds a value that is not finite")
        if values.max() < 0.9 * vdd or values.min() > 0.1 * vdd:
            raise ValueError(f"drive {name} does not switch rail to rail in the window")


def measure(table, vdd, start, stop, drives=DRIVES):
    """Return the drive timing figures over a window, in seconds.

    min_pulse: shortest high pulse with both edges in the window.
    top_bottom_gap_min: least lead of a top-plate drive's fall over a bottom-plate
    drive's fall at the same boundary.
    overlap: longest time two drives of a never-together pair both conduct.
    gap_min, gap_max: at each boundary, from the last falling drive to the first
    rising drive, least and largest.
    """
    if vdd <= 0:
        raise ValueError(f"supply {vdd} V is not positive")
    window = _window(table, start, stop)
    _check_drives(window, vdd, drives)
    time = window["time"]
    half = vdd / 2

    edges = {name: crossings(time, window[name], half) for name in drives}

    pulses = []
    for name in drives:
        for begin, end in high_intervals(time, window[name], half):
            if begin is not None and end is not None:
                pulses.append(end - begin)
    if not pulses:
        raise ValueError("no drive pulse lies wholly in the window")

    leads = []
    for top in drives:
        if top not in TOP_PLATE:
            continue
        for fall in edges[top][1]:
            for bottom in drives:
                if bottom not in BOTTOM_PLATE:
                    continue
                for other in edges[bottom][1]:
                    if abs(other - fall) < BOUNDARY_S:
                        leads.append(other - fall)
    if not leads:
        raise ValueError("no boundary where a top-plate and a bottom-plate drive both fall")

    overlap = 0.0
    level = CONDUCTING * vdd
    for first, second in NEVER_TOGETHER:
        if first not in drives or second not in drives:
            continue
        for a0, a1 in high_intervals(time, window[first], level):
            for b0, b1 in high_intervals(time, window[second], level):
                begin = max(time[0] if a0 is None else a0, time[0] if b0 is None else b0)
                end = min(time[-1] if a1 is None else a1, time[-1] if b1 is None else b1)
                overlap = max(overlap, end - begin)

    everything = sorted([(t, "rise") for name in drives for t in edges[name][0]]
                        + [(t, "fall") for name in drives for t in edges[name][1]])
    groups, current = [], []
    for instant, sense in everything:
        if current and instant - current[-1][0] > BOUNDARY_S:
            groups.append(current)
            current = []
        current.append((instant, sense))
    if current:
        groups.append(current)
    gaps = []
    for group in groups:
        rises = [t for t, sense in group if sense == "rise"]
        falls = [t for t, sense in group if sense == "fall"]
        if rises and falls:
            gaps.append(min(rises) - max(falls))
    if not gaps:
        raise ValueError("no boundary where one drive falls and another rises")

    return dict(min_pulse=min(pulses), top_bottom_gap_min=min(leads), overlap=overlap,
                gap_min=min(gaps), gap_max=max(gaps), boundaries=len(gaps))


def pulse_widths(time, values, level):
    """Return the widths of the high pulses that lie wholly in the record."""
    return [end - begin for begin, end in high_intervals(time, values, level)
            if begin is not None and end is not None]


def complement_skew(table, vdd, start, stop, drives=DRIVES):
    """Return the largest time between a drive's edge and its complement's opposite edge."""
    window = _window(table, start, stop)
    time = window["time"]
    worst = 0.0
    for name in drives:
        for column in (name, name + "_b"):
            if column not in window:
                raise ValueError(f"no waveform for {column}")
        rising, falling = crossings(time, window[name], vdd / 2)
        rising_b, falling_b = crossings(time, window[name + "_b"], vdd / 2)
        for own, other in ((rising, falling_b), (falling, rising_b)):
            if len(own) != len(other):
                raise ValueError(f"{name} and {name}_b have unequal edge counts")
            for a, b in zip(own, other):
                worst = max(worst, abs(a - b))
    return worst


def dac_errors(table, vdd, frame_start, half_phase, amplify_phases=9, forced=None):
    """Count half phases whose DAC drives disagree with the decisions.

    In amplify phase k (half phase 2k+5) exactly one of dacp, dacz, dacn must be
    high, chosen by hi and lo as they stand at the end of the phi1 before it, or
    by forced (+1, 0, -1) in the first one. In the hold phases between, all three
    must be low.
    """
    for name in ("hi", "lo", "dacp", "dacz", "dacn"):
        if name not in table:
            raise ValueError(f"no waveform for {name}")
    time = table["time"]

    def level(name, instant):
        if not time[0] <= instant <= time[-1]:
            raise ValueError(f"instant {instant:g} s lies outside the record")
        return float(np.interp(instant, time, table[name])) > vdd / 2

    errors = 0
    for k in range(1, amplify_phases + 1):
        half = 2 * k + 5
        if k == 1 and forced is not None:
            decision = forced
        else:
            decide = frame_start + half * half_phase - 0.05 * half_phase
            hi, lo = level("hi", decide), level("lo", decide)
            decision = 1 if hi and not lo else (-1 if lo and not hi else 0)
        middle = frame_start + (half + 0.5) * half_phase
        want = {"dacp": decision == 1, "dacz": decision == 0, "dacn": decision == -1}
        if any(level(name, middle) != high for name, high in want.items()):
            errors += 1
        if k < amplify_phases:
            between = middle + half_phase
            if any(level(name, between) for name in want):
                errors += 1
    return errors


def leave_rail(time, values, vdd, low, high):
    """Return the instants where a drive leaves a rail: falling through high, rising through low."""
    rising, _ = crossings(time, values, low * vdd)
    _, falling = crossings(time, values, high * vdd)
    return sorted(rising + falling)


def isolation_margin(table, vdd, start, stop, top_plate=TOP_PLATE, bottom_plate=BOTTOM_PLATE,
                     strobe="strobe", off=0.5, low=0.1, high=0.9):
    """Return the least time from a top-plate switch being off to the next event.

    A top-plate switch is off once its drive has fallen through off and its
    complement has risen through 1 - off. At mid-rail both devices of a switch
    at vcm are then well under their thresholds. An event is any bottom-plate
    drive or complement leaving its rail (through high falling or low rising),
    or the strobe rising through low, within one boundary of the drive's fall.
    Returns (margin, count).
    """
    window = _window(table, start, stop)
    names = [n for d in top_plate + bottom_plate for n in (d, d + "_b")] + [strobe]
    _check_drives(window, vdd, names)
    time = window["time"]

    events = []
    for name in bottom_plate:
        events += leave_rail(time, window[name], vdd, low, high)
        events += leave_rail(time, window[name + "_b"], vdd, low, high)
    events += crossings(time, window[strobe], low * vdd)[0]
    events = np.array(sorted(events))

    margins = []
    for name in top_plate:
        _, falls = crossings(time, window[name], off * vdd)
        complement_rises, _ = crossings(time, window[name + "_b"], (1 - off) * vdd)
        for fall in falls:
            near_rises = [t for t in complement_rises if abs(t - fall) < BOUNDARY_S]
            if not near_rises:
                raise ValueError(f"{name}_b does not rise near {fall * 1e9:.1f} ns")
            switch_off = max(fall, min(near_rises, key=lambda t: abs(t - fall)))
            near = events[(events > fall - BOUNDARY_S) & (events < fall + BOUNDARY_S)]
            if near.size:
                margins.append(float(near.min()) - switch_off)
    if not margins:
        raise ValueError("no top-plate fall with a bottom-plate or strobe event near it")
    return min(margins), len(margins)


def amplify_glitches(table, vdd, frame_start, half, amplify_phases=9, guard=0.2,
                     drives=("dacp", "dacz", "dacn")):
    """Count DAC drive edges inside amplify phases.

    A DAC drive may switch only near the ends of an amplify phase (half phase
    2k + 5). Any mid-rail crossing between guard half phases after its start
    and its end is a change of the DAC level while the amplifier settles.
    """
    time = table["time"]
    count = 0
    for name in drives:
        for column in (name, name + "_b"):
            if column not in table:
                raise ValueError(f"no waveform for {column}")
            rising, falling = crossings(time, table[column], vdd / 2)
            for k in range(1, amplify_phases + 1):
                begin = frame_start + (2 * k + 5 + guard) * half
                end = frame_start + (2 * k + 6) * half
                if not time[0] <= begin < end <= time[-1]:
                    raise ValueError(f"amplify phase A{k} lies outside the record")
                count += sum(begin < t < end for t in rising + falling)
    return count
