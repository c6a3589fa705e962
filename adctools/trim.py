"""Production trim procedure"""

import math
import re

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


def plan(repeats=1):
    """Return the fixed list of extended conversions that the procedure needs.

    Each of the six settings is converted repeats times in a row.
    """
    if isinstance(repeats, bool) or not isinstance(repeats, int) or repeats < 1:
        raise ValueError(f"repeats {repeats!r} is not a positive count")
    settings = []
    for gain_code in GAIN_ENDS:
        for forced in (0, 1):
            settings.append(dict(vin=GAIN_INPUT, gtrim=gain_code, otrim=OFFSET_ZERO, forced=forced))
    for offset_code in OFFSET_ENDS:
        settings.append(dict(vin=OFFSET_INPUT, gtrim=MID_GAIN, otrim=offset_code, forced=None))
    return [dict(setting) for setting in settings for _ in range(repeats)]


def _root(x0, y0, x1, y1, least_swing, what):
    swing = y1 - y0
    if abs(swing) < least_swing:
        raise ValueError(f"{what} code moves the result by only {swing:g} LSB from code {x0} to {x1}")
    return x0 - y0 * (x1 - x0) / swing


def choose(conversions, codes, repeats=1):
    """Choose the gain and offset codes from the extended codes of plan(repeats).

    The difference between a forced D1 of 0 and of +1 is zero when the
    residue gain is exactly 2, and grows in proportion to the gain error,
    so the gain code is the root of a line through the two ends. The
    offset code is the root of the line that the offset ends give against
    the ideal code of the probe input. The repeats of a setting are
    averaged first.
    """
    expected = plan(repeats)
    if conversions != expected:
        raise ValueError("conversions differ from the procedure's plan")
    if len(codes) != len(expected):
        raise ValueError(f"{len(codes)} codes for {len(expected)} conversions")
    for code in codes:
        if not isinstance(code, int) or not 0 <= code < 2**EXT_BITS:
            raise ValueError(f"{code!r} is not an extended code")
    codes = [sum(codes[start:start + repeats]) / repeats for start in range(0, len(codes), repeats)]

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


def report_and_choose(plan, codes, label):
    """Print each conversion of the plan with its code, choose both codes and print them."""
    for index, (code, conversion) in enumerate(zip(codes, plan)):
        print(f"{label}: conversion {index} (vin {conversion['vin'] * 1e3:.3f} mV, gtrim "
              f"{conversion['gtrim']}, otrim {conversion['otrim']}, D1 forced "
              f"{conversion['forced']}) gives extended code {code}")
    chosen = choose(plan, codes)
    print(f"{label}: procedure chose gtrim {chosen['gtrim']} (root {chosen['gain_root']:.2f}) "
          f"and otrim {chosen['otrim']} (root {chosen['offset_root']:.2f})")
    return chosen


def residue_gain(residue_zero, residue_plus, vref):
    """Return the residue gain from the first residues of D1 forced to 0 and to +1."""
    if vref <= 0:
        raise ValueError(f"reference of {vref} V")
    return 1 + (residue_zero - residue_plus) / vref


def gain_error_pct(gain):
    """Return |gain/2 - 1| in percent."""
    return abs(gain / 2 - 1) * 100


# Unbalanced capacitor of the recovery test: 0.4% of the 28 unit cells of Cs or Cf
UNBALANCE = 0.004
UNITS = 28
UNIT_SIDE = 2.0
MIM_EDGE = 0.15
UNBALANCED_NETS = {"cs": ("ctp", "bsp"), "cf": ("sump", "bfp")}


def unbalance_side(fraction=UNBALANCE, units=UNITS, unit_side=UNIT_SIDE, edge=MIM_EDGE):
    """Return the side in um of a square kit MIM capacitor worth fraction of units unit cells.

    The kit's MIM model is C = Ca (W + dW)(L + dW), so with one dW the
    area terms compare directly. edge is the typical dW in um.
    """
    if not 0 < fraction < 1 or units <= 0 or unit_side <= 0 or edge < 0:
        raise ValueError(f"no capacitor for {fraction} of {units} units of {unit_side} um")
    side = math.sqrt(fraction * units) * (unit_side + edge) - edge
    if side <= 0:
        raise ValueError(f"capacitor side {side:.4f} um is not positive")
    return side


def unbalanced_netlist(text, case, side, cell="residue_amp"):
    """Return a netlist with one extra kit MIM capacitor inside cell across the nets of case.

    Both nets must already be used inside the subcircuit, so a renamed
    net fails here rather than adding a floating capacitor.
    """
    if case not in UNBALANCED_NETS:
        raise ValueError(f"unbalanced case {case!r} is not one of {', '.join(UNBALANCED_NETS)}")
    top, bottom = UNBALANCED_NETS[case]
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"\.subckt\s+{cell}(\s|$)", line.strip(), re.IGNORECASE)]
    if len(starts) != 1:
        raise ValueError(f"netlist has {len(starts)} definitions of {cell}")
    end = next((index for index in range(starts[0] + 1, len(lines))
                if re.match(r"\.(ends|subckt)\b", lines[index].strip(), re.IGNORECASE)), None)
    if end is None or not re.fullmatch(rf"\.ends(\s+{cell})?", lines[end].strip(), re.IGNORECASE):
        raise ValueError(f"{cell} has no .ends of its own")
    body = {token.lower() for line in lines[starts[0] + 1:end] if not line.startswith("*")
            for token in line.split()}
    for net in (top, bottom):
        if net not in body:
            raise ValueError(f"net {net} is not used inside {cell}")
    extra = (f"XCUNBALANCED_{case.upper()} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 "
             f"W={side:.4f} L={side:.4f} MF=1 m=1")
    return "\n".join(lines[:end] + [extra] + lines[end:]) + "\n"
