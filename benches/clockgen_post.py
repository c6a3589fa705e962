"""Clockgen timing figures"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from adctools import clocktiming  # noqa: E402
from adctools.waves import read_table, rising_edges  # noqa: E402

HALF_PHASE = 1 / 6e6
FRAME_HALF_PHASES = 24

# The deck forces D1 to -1
FORCED_D1 = -1

# Read past the frame's end into the next RST-a, so that the last amplify
# phase's edges and its strobe are measured too.
TAIL = 120e-9


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    path = run / "clockgen_timing.txt"
    print(f"reading {path}", flush=True)
    raw = read_table(path)
    table = {"time": raw["time"]}
    for name, column in raw.items():
        if name.startswith("v(") and name.endswith(")"):
            table[name[2:-1]] = column
    names = ["clk", "rst_n", "hi", "lo", "strobe"] + [n for d in clocktiming.DRIVES for n in (d, d + "_b")]
    for name in names:
        if name not in table:
            raise ValueError(f"{path}: no column for {name}")

    # Frame start: first rising clock edge after reset is released
    release = rising_edges(table["time"], table["rst_n"], vdd / 2)
    if not release:
        raise ValueError("reset is never released")
    starts = [t for t in rising_edges(table["time"], table["clk"], vdd / 2) if t > release[0]]
    if not starts:
        raise ValueError("no clock edge after reset")
    start = starts[0]
    stop = start + FRAME_HALF_PHASES * HALF_PHASE + TAIL
    print(f"frame from {start * 1e9:.1f} ns to {stop * 1e9:.1f} ns", flush=True)

    figures = clocktiming.measure(table, vdd, start - 20e-9, stop)
    skew = clocktiming.complement_skew(table, vdd, start - 20e-9, stop)
    time = table["time"]
    keep = (time >= start) & (time <= stop)
    strobes = clocktiming.pulse_widths(time[keep], table["strobe"][keep], vdd / 2)
    if len(strobes) != 10:
        raise ValueError(f"{len(strobes)} strobe pulses in the frame, expected 10")
    print(f"{figures['boundaries']} phase boundaries measured", flush=True)
    errors = clocktiming.dac_errors(table, vdd, start, HALF_PHASE, forced=FORCED_D1)
    glitches = clocktiming.amplify_glitches(table, vdd, start, HALF_PHASE)
    isolation, edges = clocktiming.isolation_margin(table, vdd, start - 20e-9, stop)
    print(f"{edges} top-plate openings with a bottom-plate or strobe event near them", flush=True)

    print(f"min_pulse_ns = {figures['min_pulse'] * 1e9:.3f}")
    print(f"top_bottom_gap_min_ns = {figures['top_bottom_gap_min'] * 1e9:.3f}")
    print(f"overlap_ns = {figures['overlap'] * 1e9:.3f}")
    print(f"nonoverlap_gap_min_ns = {figures['gap_min'] * 1e9:.3f}")
    print(f"nonoverlap_gap_max_ns = {figures['gap_max'] * 1e9:.3f}")
    print(f"complement_skew_max_ns = {skew * 1e9:.3f}")
    print(f"strobe_min_ns = {min(strobes) * 1e9:.3f}")
    print(f"strobe_max_ns = {max(strobes) * 1e9:.3f}")
    print(f"dac_errors = {errors}")
    print(f"dac_glitches = {glitches}")
    print(f"isolation_min_ns = {isolation * 1e9:.3f}")


if __name__ == "__main__":
    main()
