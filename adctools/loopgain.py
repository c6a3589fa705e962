"""Tian loop gain and stability margins"""

import math

import numpy as np


def read_complex_table(path, columns):
    """Read an AC table that ngspice wrote with wr_singlescale and wr_vecnames.

    Each complex vector takes two columns under the same name, real part
    first. Returns the frequency and a dict of complex arrays by name, and
    raises ValueError for a missing column, a short row or a value that is
    not a finite number.
    """
    with open(path) as table:
        lines = [line.split() for line in table if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty table")

    names = lines[0]
    if names[0] != "frequency":
        raise ValueError(f"{path}: first column is {names[0]!r}, not frequency")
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
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows under the header")

    data = np.array(rows)
    vectors = {}
    for name in columns:
        places = [index for index, column in enumerate(names) if column == name]
        if len(places) != 2:
            raise ValueError(f"{path}: column {name!r} is not one complex pair")
        vectors[name] = data[:, places[0]] + 1j * data[:, places[1]]
    frequency = data[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequencies are not positive and rising")
    return frequency, vectors


def tian(v1, i1, v2, i2):
    """Return the loop gain from the two Tian probe runs.

    The probe is a voltage source `V x y` from the driving side y to the
    loaded side x, and a current source `I 0 x` into x. Run 1 drives the
    voltage source with 1 V AC, run 2 the current source with 1 A AC. v is
    the voltage at x and i the current through the voltage source, as
    ngspice reports it. A negative feedback loop has a positive real loop
    gain at low frequency.
    """
    v1, i1, v2, i2 = (np.asarray(part, dtype=complex) for part in (v1, i1, v2, i2))
    double = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    return double / (1 - double)


def differential(positive, negative):
    """Return the differential half of two probe quantities."""
    return (np.asarray(positive) - np.asarray(negative)) / 2


def common(positive, negative):
    """Return the common-mode half of two probe quantities."""
    return (np.asarray(positive) + np.asarray(negative)) / 2


def phase_deg(gain):
    """Return the unwrapped phase of a loop gain in degrees.

    The first point lies in (-270, 90], so a loop with negative feedback at
    low frequency starts near 0 and one with positive feedback near -180.
    """
    phase = np.degrees(np.unwrap(np.angle(gain)))
    start = phase[0]
    shift = 360 * math.floor((start + 270) / 360)
    if start - shift > 90:
        shift += 360
    return phase - shift


def _log_crossings(frequency, values, level):
    """Return the frequencies where values cross a level, in log frequency."""
    crossings = []
    for index in range(len(values) - 1):
        a, b = values[index] - level, values[index + 1] - level
        if a == 0:
            crossings.append(frequency[index])
        elif a * b < 0:
            share = a / (a - b)
            low, high = math.log(frequency[index]), math.log(frequency[index + 1])
            crossings.append(math.exp(low + share * (high - low)))
    if values[-1] - level == 0:
        crossings.append(frequency[-1])
    return crossings


def _interp_log(frequency, values, at):
    return float(np.interp(math.log(at), np.log(frequency), values))


def unity_crossings(frequency, gain):
    """Return every frequency where the loop gain magnitude crosses 1."""
    magnitude_db = 20 * np.log10(np.maximum(np.abs(gain), 1e-300))
    return _log_crossings(np.asarray(frequency), magnitude_db, 0.0)


def positive_at_dc(gain):
    """Tell whether the loop has positive feedback at its lowest frequency."""
    return bool(np.real(gain[0]) < 0)


def phase_margin(frequency, gain):
    """Return the worst phase margin in degrees and the crossing it was read at.

    The margin is 180 degrees plus the phase at each unity crossing, and the
    least one is returned. A loop with positive feedback at low frequency
    and a gain above 1 there is unstable, so its margin is at most 0 and
    reads negative past its crossing. A loop with positive feedback at low
    frequency that never reaches a gain of 1 does not regulate at all, and
    its margin is returned as 0 at the lowest frequency. Raises ValueError
    when a negative feedback loop never crosses 1, since then no margin can
    be read.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(frequency) != len(gain) or len(frequency) < 2:
        raise ValueError("frequency and gain must be equal arrays of two points or more")
    crossings = unity_crossings(frequency, gain)
    phase = phase_deg(gain)
    if not crossings:
        if positive_at_dc(gain):
            return 0.0, float(frequency[0])
        raise ValueError("the loop gain never crosses 1 in the swept range")

    margins = [(180 + _interp_log(frequency, phase, at), at) for at in crossings]
    worst = min(margins)
    if positive_at_dc(gain) and abs(gain[0]) > 1:
        worst = (min(worst[0], 0.0), worst[1])
    return worst


def gain_margin(frequency, gain):
    """Return the worst gain margin in dB and the frequency it was read at.

    The margin is -20 log10 |T| where the phase crosses -180 degrees (or
    any odd multiple of 180). Returns None when the phase never gets there
    in the swept range. A loop with positive feedback at low frequency
    starts at -180 degrees, so its margin is read at the lowest frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(frequency) != len(gain) or len(frequency) < 2:
        raise ValueError("frequency and gain must be equal arrays of two points or more")
    phase = phase_deg(gain)
    magnitude_db = 20 * np.log10(np.maximum(np.abs(gain), 1e-300))

    margins = []
    if positive_at_dc(gain):
        margins.append((-float(magnitude_db[0]), float(frequency[0])))
    low = math.floor(min(phase) / 360) - 1
    high = math.ceil(max(phase) / 360) + 1
    for turn in range(low, high + 1):
        for at in _log_crossings(frequency, phase, -180 + 360 * turn):
            margins.append((-_interp_log(frequency, magnitude_db, at), at))
    if not margins:
        return None
    return min(margins)
