"""Redundant code assembly"""

import math

VREF = 0.8
BITS = 10
EXT_BITS = 15
LSB = 2 * VREF / 2**BITS


def decide(residue, vref=VREF):
    """Return the 1.5-bit decision of one residue."""
    if residue > vref / 4:
        return 1
    if residue < -vref / 4:
        return -1
    return 0


def assemble(decisions, bits=BITS):
    """Return the output code of a list of decisions D1, D2, ..."""
    if len(decisions) != bits:
        raise ValueError(f"expected {bits} decisions, got {len(decisions)}")
    total = 0
    for k, decision in enumerate(decisions, start=1):
        if decision not in (-1, 0, 1):
            raise ValueError(f"decision {k} is {decision!r}, not -1, 0 or 1")
        total += decision * 2 ** (bits - k)
    code = (total + 2**bits) >> 1
    return min(max(code, 0), 2**bits - 1)


def convert(vin, gain=2.0, vref=VREF, bits=BITS, forced=None, offset=0.0):
    """Return the decisions of the cyclic algorithm for one input.

    gain is the residue gain, offset a constant added to every residue.
    forced replaces D1 when it is not None.
    """
    decisions = []
    residue = vin
    for k in range(bits):
        decision = decide(residue, vref)
        if k == 0 and forced is not None:
            decision = forced
        decisions.append(decision)
        residue = gain * residue - (gain - 1) * decision * vref + offset
    return decisions


def ideal_code(vin, vref=VREF, bits=BITS):
    """Return the ideal code of a differential input."""
    if not math.isfinite(vin):
        raise ValueError(f"input {vin!r} is not a finite voltage")
    lsb = 2 * vref / 2**bits
    code = math.floor(vin / lsb + 2 ** (bits - 1))
    return min(max(code, 0), 2**bits - 1)


def bin_centre(code, vref=VREF, bits=BITS):
    """Return the input at the middle of a code's bin."""
    lsb = 2 * vref / 2**bits
    return (code - 2 ** (bits - 1) + 0.5) * lsb


def code_errors(codes, inputs, vref=VREF, bits=BITS):
    """Return each code's error against the ideal code, in LSB."""
    if len(codes) != len(inputs):
        raise ValueError(f"{len(codes)} codes for {len(inputs)} inputs")
    if not codes:
        raise ValueError("no codes to judge")
    return [code - ideal_code(vin, vref, bits) for code, vin in zip(codes, inputs)]


def worst_error(errors):
    """Return the largest magnitude of a list of code errors."""
    if not errors:
        raise ValueError("no code errors to judge")
    return max(abs(error) for error in errors)


def worst_difference(first, second):
    """Return the largest difference between two lists of codes for the same inputs."""
    if len(first) != len(second):
        raise ValueError(f"{len(first)} codes against {len(second)}")
    if not first:
        raise ValueError("no codes to compare")
    return max(abs(one - other) for one, other in zip(first, second))
