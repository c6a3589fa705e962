"""Typical header from a corner's header"""

import re

TYPICAL_TEMP = 27
TYPICAL_VDD = 1.8

_SWAPS = [
    (r"parameters_fet_(tt|ss|ff|sf|fs)\.spice", "parameters_fet_tt.spice"),
    (r"parameters_res_(nom|high|low)\.spice", "parameters_res_nom.spice"),
    (r"parameters_cap_(nom|high|low)\.spice", "parameters_cap_nom.spice"),
    (r"corners/(tt|ss|ff|sf|fs)\.spice", "corners/tt.spice"),
    (r"corners/(tt|ss|ff|sf|fs)/specialized_cells\.spice", "corners/tt/specialized_cells.spice"),
    (r"rescap/res_(typical|high|low)__cap_(typical|high|low)\.spice", "rescap/res_typical__cap_typical.spice"),
    (r"rescap/res_(typical|high|low)__cap_(typical|high|low)__lin\.spice", "rescap/res_typical__cap_typical__lin.spice"),
    (r"^\.temp\s+\S+", f".temp {TYPICAL_TEMP}"),
    (r"^\.param\s+vdd\s*=\s*\S+", f".param vdd={TYPICAL_VDD}"),
]


def typical_header(text):
    """Return a corner's simulation header with the typical corner's models, temperature and supply.

    Every swap must find its line, so a header of another shape raises
    rather than passing through unchanged.
    """
    for pattern, replacement in _SWAPS:
        text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
        if count != 1:
            raise ValueError(f"header has {count} lines matching {pattern!r}, expected one")
    return text


def same_conditions(first, second):
    """Return whether two headers give the same models, temperature and supply, comments aside."""

    def statements(text):
        return [line.strip() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]

    return statements(first) == statements(second)
