"""Gain and offset trim sweep"""

import math

GAIN_CODES = 32
MID_CODES = (15, 16)
JOINT_CODE = 16
OFFSET_CODES = (0, 8, 15)
IDEAL_GAIN = 2.0
LSB = 1.5625e-3

# Smallest span between the DAC level and the input that still gives a gain
LEAST_SPAN = 0.05


def _number(value, what):
    """Return a value as a finite float, or raise naming what it was."""
    if isinstance(value, bool):
        raise ValueError(f"{what} is {value!r}, not a number")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{what} is {value!r}, not a number") from None
    if not math.isfinite(number):
        raise ValueError(f"{what} is {number}, not a finite number")
    return number


def gain_from_residue(residue, vin, vref, decision=1):
    """Return the residue gain G from a first residue r1 = G vin - (G - 1) D vref.

    The residue's own offset enters as offset / (D vref - vin), the same
    for every code at one input, so differences of these gains are free of
    offset. An input too close to the DAC level leaves no span to divide
    by and raises.
    """
    residue = _number(residue, "residue")
    vin = _number(vin, "input")
    vref = _number(vref, "reference")
    if decision not in (-1, 0, 1):
        raise ValueError(f"decision {decision!r} is not -1, 0 or +1")
    span = decision * vref - vin
    if abs(span) < LEAST_SPAN:
        raise ValueError(f"DAC level and input differ by only {span * 1e3:.1f} mV")
    return (decision * vref - residue) / span


def join_gains(low, high, joint=JOINT_CODE):
    """Return the 32 gains from two runs that share one code.

    low holds codes 0 to joint and high codes joint to 31. The high run is
    shifted so that its gain at the joint code equals the low run's, so
    every step, and each end's difference from the middle, comes from
    within one run.
    """
    if len(low) != joint + 1 or len(high) != GAIN_CODES - joint:
        raise ValueError(f"runs of {len(low)} and {len(high)} gains do not meet at code {joint}")
    low = [_number(gain, f"gain of code {code}") for code, gain in enumerate(low)]
    high = [_number(gain, f"gain of code {code}") for code, gain in enumerate(high, start=joint)]
    shift = low[joint] - high[0]
    return low + [gain + shift for gain in high[1:]]


def _checked_gains(gains):
    """Return 32 gains as positive finite floats, or raise."""
    if len(gains) != GAIN_CODES:
        raise ValueError(f"{len(gains)} gains for {GAIN_CODES} gain codes")
    gains = [_number(gain, f"gain of code {code}") for code, gain in enumerate(gains)]
    for code, gain in enumerate(gains):
        if gain <= 0:
            raise ValueError(f"gain of code {code} is {gain}, not positive")
    return gains


def steps_pct(gains):
    """Return |G(c+1) - G(c)| / 2 in percent for the 31 adjacent pairs."""
    gains = _checked_gains(gains)
    return [abs(upper - lower) / IDEAL_GAIN * 100 for lower, upper in zip(gains, gains[1:])]


def mid_gain(gains):
    """Return the mean gain of codes 15 and 16, which stands for the untrimmed gain."""
    gains = _checked_gains(gains)
    return sum(gains[code] for code in MID_CODES) / len(MID_CODES)


def range_pct(gains):
    """Return the largest gain error of either sign that some code brings within half a step of 2.

    Code 0 raises the gain by up = G(0)/Gm - 1 and code 31 lowers it by
    down = 1 - G(31)/Gm, Gm being the mean of codes 15 and 16. The smaller
    of the two sets the range, widened by half the step at that end. The
    part's own gain error cancels in these ratios. A trim that works the
    wrong way gives a negative range rather than an error.
    """
    gains = _checked_gains(gains)
    middle = mid_gain(gains)
    up = gains[0] / middle - 1
    down = 1 - gains[-1] / middle
    up_step = abs(gains[1] - gains[0]) / middle
    down_step = abs(gains[-1] - gains[-2]) / middle
    ends = [(up, up + up_step / 2), (down, down + down_step / 2)]
    _, widened = min(ends)
    return widened * 100


def offset_steps_lsb(residues):
    """Return the input-referred offset-trim step in LSB from first residues at vin 0.

    residues maps offset codes 0, 8 and 15 to their first residues in volts.
    The charge is injected once, in A1, so the step at the input is half
    the step on r1. Returns the steps over codes 0 to 15, 0 to 8 and 8 to
    15, each positive when r1 rises with the code.
    """
    missing = [code for code in OFFSET_CODES if code not in residues]
    if missing:
        raise ValueError(f"no residue for offset codes {missing}")
    low, middle, high = (_number(residues[code], f"residue of offset code {code}")
                         for code in OFFSET_CODES)

    def step(lower, upper, codes):
        return (upper - lower) / codes / 2 / LSB

    first, mid, last = OFFSET_CODES
    return dict(whole=step(low, high, last - first),
                low=step(low, middle, mid - first),
                high=step(middle, high, last - mid))


def gain_from_transfer(transfer):
    """Return the residue gain G from the amplify configuration's DAC transfer.

    A D = +1 step of the differential reference moves r1 by -(G - 1) Vref,
    so G is one plus the magnitude of the transfer from the differential
    reference to the differential output. A transfer of the wrong sign
    (positive real part) means the DAC path is not inverting and raises.
    """
    if isinstance(transfer, bool) or not isinstance(transfer, (int, float, complex)):
        raise ValueError(f"transfer is {transfer!r}, not a number")
    transfer = complex(transfer)
    if not (math.isfinite(transfer.real) and math.isfinite(transfer.imag)):
        raise ValueError(f"transfer is {transfer}, not finite")
    if transfer.real >= 0:
        raise ValueError(f"transfer {transfer:.6g} is not inverting")
    return 1 + abs(transfer)


def offset_residue(transfer_p, transfer_n, step_p, step_n):
    """Return the charge step of the offset units on r1 from their AC transfers.

    transfer_p and transfer_n are the output's response to each reference
    alone, step_p and step_n each reference's level less vcm, so the units'
    step from vcm to their references moves r1 by the sum of the products.
    """
    total = 0.0
    for transfer, step, what in ((transfer_p, step_p, "vrefp"), (transfer_n, step_n, "vrefn")):
        if isinstance(transfer, bool) or not isinstance(transfer, (int, float, complex)):
            raise ValueError(f"transfer from {what} is {transfer!r}, not a number")
        transfer = complex(transfer)
        if not (math.isfinite(transfer.real) and math.isfinite(transfer.imag)):
            raise ValueError(f"transfer from {what} is {transfer}, not finite")
        total += transfer.real * _number(step, f"{what} step")
    return total
