"""Cf charge step tests"""

import numpy as np
import pytest

from adctools import holdcharge

VDD = 1.8
HALF = 1 / 3e6 / 2
START = 2 / 3e6


def frame_table(steps, levels=None, drift=0.0):
    """A frame whose Cf voltage steps by each value 14 ns after the end of each amplify phase.

    drift is a settling ramp that ends 1 ns before ctop starts to fall, 12 ns after the edge.
    """
    time = np.arange(0, START + 26 * HALF, 0.5e-9)
    clock = np.where(np.floor(time / HALF) % 2 == 0, VDD, 0.0)
    cf = np.zeros_like(time)
    ctop = np.zeros_like(time)
    edges = [START + (2 * k + 6) * HALF for k in range(1, 9)]
    for edge, step in zip(edges, steps):
        cf = cf + np.where(time > edge + 14e-9, step, 0.0)
        cf = cf + drift * np.clip((time - edge + 20e-9) / 31e-9, 0, 1)
        ctop = np.where((time > edge - HALF + 12e-9) & (time < edge + 12e-9), VDD, ctop)
    table = {"time": time, "clk": clock, "sump": 0.85 + cf / 2, "sumn": 0.85 - cf / 2,
             "outp": np.full_like(time, 1.0), "outn": np.full_like(time, 0.7), "ctop": ctop}
    levels = levels or [0] * 8
    for name, value in (("dacp", 1), ("dacz", 0), ("dacn", -1)):
        drive = np.zeros_like(time)
        for edge, level in zip(edges, levels):
            if level == value:
                drive[(time > edge - HALF + 10e-9) & (time < edge + 10e-9)] = VDD
        table[name] = drive
    return table, edges


def test_known_steps_and_signs():
    print("nine edges with known Cf steps")
    steps = [0.3e-3, -0.5e-3, 0, 0, 0.02e-3, 0, -0.1e-3, 0.05e-3]
    table, edges = frame_table(steps, drift=0.2e-3)
    found_edges = holdcharge.amplify_ends(table["time"], table["clk"], VDD, START, HALF)
    assert found_edges == pytest.approx(edges, abs=1e-9)
    befores = [t - 0.5e-9 for t in holdcharge.releases(table, VDD, found_edges)]
    assert befores[0] == pytest.approx(edges[0] + 11.5e-9, abs=0.6e-9)
    found = holdcharge.cf_steps(table, befores, [edge + 150e-9 for edge in found_edges])
    assert found == pytest.approx(steps, abs=1e-7)
    assert holdcharge.worst(found) == pytest.approx(-0.5e-3, abs=1e-7)


def test_worst_in_both_orders():
    print("worst step picked in both orders")
    assert holdcharge.worst([0.1, -0.3, 0.2]) == -0.3
    assert holdcharge.worst([-0.3, 0.1, 0.2]) == -0.3
    assert holdcharge.worst([0.4, -0.3]) == 0.4
    assert holdcharge.worst([-0.3, 0.4]) == 0.4


def test_dac_levels_read_in_each_phase():
    print("DAC level of each amplify phase")
    levels = [-1, 0, 0, 0, 0, 1, -1, 1]
    table, edges = frame_table([0] * 8, levels)
    assert holdcharge.dac_levels(table, VDD, edges, HALF) == levels


def test_decisions_from_hi_and_lo():
    print("decisions read before each falling clock edge")
    time = np.arange(0, START + 26 * HALF, 1e-9)
    hi = np.zeros_like(time)
    lo = np.zeros_like(time)
    wanted = [-1, 0, 1, 0, -1, 1, -1, 1, 0, -1]
    for k, decision in enumerate(wanted, start=1):
        window = (time > START + (2 * k + 4) * HALF) & (time < START + (2 * k + 5) * HALF)
        if decision == 1:
            hi[window] = VDD
        elif decision == -1:
            lo[window] = VDD
    table = {"time": time, "hi": hi, "lo": lo}
    assert holdcharge.decisions(table, VDD, START, HALF) == wanted


def test_missing_or_garbled_input_fails():
    print("missing column, no clock and bad timing must fail")
    table, edges = frame_table([0] * 8)
    del table["sump"]
    with pytest.raises(ValueError):
        holdcharge.cf_steps(table, edges, [edge + 150e-9 for edge in edges])
    table, edges = frame_table([0] * 8)
    with pytest.raises(ValueError):
        holdcharge.cf_steps(table, edges, edges)
    with pytest.raises(ValueError):
        holdcharge.releases(table, VDD, [edge + 60e-9 for edge in edges])
    flat = np.zeros_like(table["time"])
    with pytest.raises(ValueError):
        holdcharge.amplify_ends(table["time"], flat, VDD, START, HALF)
    with pytest.raises(ValueError):
        holdcharge.amplify_ends(table["time"], table["clk"], VDD, START + 0.5 * HALF, HALF)
    with pytest.raises(ValueError):
        holdcharge.cf_steps(table, [table["time"][-1]], [table["time"][-1] + 150e-9])
    with pytest.raises(ValueError):
        holdcharge.worst([])
