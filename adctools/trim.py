"""Production trim procedure"""

from adctools.codes import EXT_BITS, VREF

GAIN_CODES = 32
OFFSET_CODES = 16
OFFSET_ZERO = 8

# Gain probe input and its forced first decisions
GAIN_INPUT = 0.15
GAIN_ENDS = (0, GAIN_CODES - 1)

# Offset probe input: the middle of extended code 2^14
EXT_LSB = 2 * VREF / 2**EXT_BITS
OFFSET_INPUT = 0.5 * EXT_LSB
OFFSET_TARGET = 2 ** (EXT_BITS - 1)
OFFSET_ENDS = (0, OFFSET_CODES - 1)
MID_GAIN = 16

# Least effect of a whole code range, in extended LSB
LEAST_GAIN_SWING = 20
LEAST_OFFSET_SWING = 30


def plan():
    """Return the fixed list of extended conversions that the procedure needs."""
    conversions = []
    for gain_code in GAIN_ENDS:
        for forced in (0, 1):
            conversions.append(dict(vin=GAIN_INPUT, gtrim=gain_code, otrim=OFFSET_ZERO, forced=forced))
    for offset_code in OFFSET_ENDS:
        conversions.append(dict(vin=OFFSET_INPUT, gtrim=MID_GAIN, otrim=offset_code, forced=None))
    return conversions


def _root(x0, y0, x1, y1, least_swing, what):
    swing = y1 - y0
    if abs(swing) < least_swing:
        raise ValueError(f"{what} code moves the result by only {swing} LSB from code {x0} to {x1}")
    return x0 - y0 * (x1 - x0) / swing


def choose(conversions, codes):
    """Choose the gain and offset codes from the extended codes of plan().

    The difference between a forced D1 of 0 and of +1 is zero when the
    residue gain is exactly 2, and grows in proportion to the gain error,
    so the gain code is the root of a line through the two ends. The
    offset code is the root of the line that the offset ends give against
    the ideal code of the probe input.
    """
    expected = plan()
    if conversions != expected:
        raise ValueError("conversions differ from the procedure's plan")
    if len(codes) != len(expected):
        raise ValueError(f"{len(codes)} codes for {len(expected)} conversions")
    for code in codes:
        if not isinstance(code, int) or not 0 <= code < 2**EXT_BITS:
            raise ValueError(f"{code!r} is not an extended code")

    gain_low_zero, gain_low_plus, gain_high_zero, gain_high_plus = codes[:4]
    difference_low = gain_low_zero - gain_low_plus
    difference_high = gain_high_zero - gain_high_plus
    gain_root = _root(GAIN_ENDS[0], difference_low, GAIN_ENDS[1], difference_high,
                      LEAST_GAIN_SWING, "gain")
    gain_code = min(max(round(gain_root), 0), GAIN_CODES - 1)

    offset_low, offset_high = codes[4:6]
    offset_root = _root(OFFSET_ENDS[0], offset_low - OFFSET_TARGET,
                        OFFSET_ENDS[1], offset_high - OFFSET_TARGET,
                        LEAST_OFFSET_SWING, "offset")
    offset_code = min(max(round(offset_root), 0), OFFSET_CODES - 1)

    return dict(gtrim=gain_code, otrim=offset_code, gain_root=gain_root, offset_root=offset_root)


def residue_gain(residue_zero, residue_plus, vref):
    """Return the residue gain from the first residues of D1 forced to 0 and to +1."""
    if vref <= 0:
        raise ValueError(f"reference of {vref} V")
    return 1 + (residue_zero - residue_plus) / vref


def gain_error_pct(gain):
    """Return |gain/2 - 1| in percent."""
    return abs(gain / 2 - 1) * 100
