"""Sequencer RTL beside a core run"""

import subprocess

import numpy as np

from adctools import core, runs

BENCH = runs.ROOT / "benches" / "fixture" / "sequencer_replay.sv"
SOURCES = [runs.ROOT / "rtl" / "sequencer.sv"]


# The replay bench's clock edges lie 0.5 ns into the deck's 1 ns clock edges
CLOCK_DELAY = 0.5e-9

# The enables are known from the reset 0.1 ns in, before the first clock edge
FIRST_KNOWN = 0.2e-9


def compile_bench(folder):
    """Compile the replay bench with the sequencer RTL into folder and return the image."""
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "replay"
    command = ["iverilog", "-g2012", "-Wall", "-s", "sequencer_replay", "-o", str(image),
               str(BENCH)] + [str(source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not image.exists():
        raise RuntimeError(f"iverilog failed on the replay bench: {result.stdout}{result.stderr}")
    return image


def parse(text):
    """Return the enable changes and the codes that a replay run printed, times in seconds.

    Every line must be an enable change, a code or the end line, and the
    end line must be there.
    """
    enables, codes, ended = [], [], False
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "enable" and len(fields) == 4:
            phi1, phi2 = fields[2], fields[3]
            if len(phi1) != len(core.PHI1) or len(phi2) != len(core.PHI2) or set(phi1 + phi2) - {"0", "1"}:
                raise ValueError(f"replay line {number}: enables {phi1} {phi2} are not all known")
            enables.append((float(fields[1]) * 1e-9, phi1, phi2))
        elif fields[0] == "code" and len(fields) == 3:
            codes.append((float(fields[1]) * 1e-9, int(fields[2])))
        elif fields[:2] == ["replay:", "end"] and len(fields) == 3:
            ended = True
        else:
            raise ValueError(f"replay line {number}: unparsed {line!r}")
    if not ended:
        raise ValueError("the replay run printed no end line")
    return enables, codes


def run(image, folder, stop, reset, decisions=None):
    """Run the replay bench up to stop with reset released at reset, and return its enables and codes.

    decisions names a file of comparator changes, "time_ns hi lo" a line;
    without it hi and lo stay low.
    """
    command = ["vvp", "-n", str(image), f"+stop_ns={stop * 1e9:.3f}", f"+reset_ns={reset * 1e9:.3f}"]
    if decisions is not None:
        command.append(f"+decisions={decisions}")
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "replay.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"the replay run failed in {folder} (exit {result.returncode})")
    return parse(result.stdout)


def enable_waves(enables, delay=core.ENABLE_DELAY - CLOCK_DELAY):
    """Return each enable's initial level and changes, as core.enable_waves does, from a replay's changes.

    The replay's clock edges lie at the clock's mid-rail crossings, so by
    default each change is applied at the same time after the edge's start
    as in the core benches. The first set stands from time zero.
    """
    if not enables or enables[0][0] > FIRST_KNOWN:
        raise ValueError(f"the replay gave no enables within {FIRST_KNOWN * 1e9:g} ns of time zero")
    names = core.PHI1 + core.PHI2
    waves_by_name = {}
    for index, name in enumerate(names):
        if index < len(core.PHI1):
            bits = [(time, phi1[len(core.PHI1) - 1 - index]) for time, phi1, _ in enables]
        else:
            bit = index - len(core.PHI1)
            bits = [(time, phi2[len(core.PHI2) - 1 - bit]) for time, _, phi2 in enables]
        changes = [(time + delay, core.logic(value == "1"))
                   for (time, value), (_, before) in zip(bits[1:], bits) if value != before]
        waves_by_name[name] = (core.logic(bits[0][1] == "1"), changes)
    return waves_by_name


def crossings(time, values, threshold):
    """Return (instant, level) for the start and every crossing of a threshold, level 1 above it."""
    above = values > threshold
    found = [(float(time[0]), int(above[0]))]
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = values[index], values[index + 1]
        found.append((float(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)), int(above[index + 1])))
    return found


def write_decisions(path, table, vdd):
    """Write the comparator changes of a core run for the replay bench, at half the supply."""
    events = []
    for name in ("v(hi)", "v(lo)"):
        events += [(instant, name, level) for instant, level in crossings(table["time"], table[name], vdd / 2)]
    events.sort()
    state = {"v(hi)": 0, "v(lo)": 0}
    lines = []
    for instant, name, level in events:
        state[name] = level
        lines.append(f"{instant * 1e9:.4f} {state['v(hi)']} {state['v(lo)']}")
    path.write_text("\n".join(lines) + "\n")
    return len(lines)
