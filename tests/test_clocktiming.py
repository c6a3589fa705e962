"""Switch drive timing tests"""

import numpy as np
import pytest

from adctools import clocktiming

VDD = 1.8
NS = 1e-9
RAMP = 1 * NS


def trapezoid(time, pulses):
    """A drive with 1 ns ramps; each pulse is (rise start, fall start) in seconds."""
    values = np.zeros_like(time)
    for rise, fall in pulses:
        up = np.clip((time - rise) / RAMP, 0, 1)
        down = np.clip((time - fall) / RAMP, 0, 1)
        values = np.maximum(values, VDD * (up - down))
    return values


def table_of(drives, stop=400 * NS):
    time = np.arange(0, stop, 0.01 * NS)
    table = {"time": time}
    for name, pulses in drives.items():
        table[name] = trapezoid(time, [(a * NS, b * NS) for a, b in pulses])
    return table


def one_boundary():
    """ctop falls at 150.5 ns, dacp at 153 ns, chold rises at 155.5 ns; chold falls 2.5 ns before cso."""
    return {
        "ctop": [(10, 150)],
        "dacp": [(12, 152.5)],
        "chold": [(155, 300)],
        "cso": [(157, 302.5)],
    }


def test_known_boundary():
    print("one boundary with known edges")
    table = table_of(one_boundary())
    figures = clocktiming.measure(table, VDD, 0, 390 * NS, drives=tuple(one_boundary()))
    assert figures["top_bottom_gap_min"] == pytest.approx(2.5 * NS, abs=0.01 * NS)
    assert figures["gap_min"] == pytest.approx(2.5 * NS, abs=0.01 * NS)
    assert figures["gap_max"] == pytest.approx(2.5 * NS, abs=0.01 * NS)
    assert figures["min_pulse"] == pytest.approx(140 * NS, abs=0.01 * NS)
    assert figures["overlap"] == 0.0


def test_swapped_edges_give_negative_lead():
    print("bottom plate falling first")
    drives = one_boundary()
    drives["ctop"] = [(10, 152.5)]
    drives["dacp"] = [(12, 150)]
    table = table_of(drives)
    figures = clocktiming.measure(table, VDD, 0, 390 * NS, drives=tuple(drives))
    assert figures["top_bottom_gap_min"] == pytest.approx(-2.5 * NS, abs=0.01 * NS)


@pytest.mark.parametrize("order", [(1.5, 3.0), (3.0, 1.5)])
def test_worst_gap_in_either_order(order):
    print(f"gaps {order[0]} and {order[1]} ns")
    first, second = order
    drives = {
        "ctop": [(10, 100), (202.5 + second, 300)],
        "dacp": [(12, 102.5)],
        "chold": [(102.5 + first, 200)],
        "cso": [(110, 202.5)],
    }
    table = table_of(drives)
    figures = clocktiming.measure(table, VDD, 0, 390 * NS, drives=tuple(drives))
    assert figures["gap_min"] == pytest.approx(min(order) * NS, abs=0.01 * NS)
    assert figures["gap_max"] == pytest.approx(max(order) * NS, abs=0.01 * NS)


@pytest.mark.parametrize("order", [(2.0, 5.0), (5.0, 2.0)])
def test_worst_overlap_in_either_order(order):
    print(f"overlaps {order[0]} and {order[1]} ns")
    first, second = order
    drives = {
        "ctop": [(10, 100)],
        "dacp": [(12, 101)],
        "chold": [(100 - first, 180)],
        "trk": [(20, 250)],
        "flip": [(250 - second, 350)],
    }
    table = table_of(drives)
    figures = clocktiming.measure(table, VDD, 0, 390 * NS, drives=tuple(drives))
    # Conducting from 20% of the rise to 80% of the fall: 0.6 ns more than the start gap
    assert figures["overlap"] == pytest.approx((max(order) + 0.6) * NS, abs=0.01 * NS)


@pytest.mark.parametrize("order", [(1.2, 2.4), (2.4, 1.2)])
def test_least_lead_in_either_order(order):
    print(f"leads {order[0]} and {order[1]} ns")
    drives = {
        "ctop": [(10, 100), (150, 200)],
        "dacp": [(12, 100 + order[0])],
        "dacn": [(190, 200 + order[1])],
    }
    table = table_of(drives)
    figures = clocktiming.measure(table, VDD, 0, 390 * NS, drives=tuple(drives))
    assert figures["top_bottom_gap_min"] == pytest.approx(min(order) * NS, abs=0.01 * NS)


def test_bad_input_raises():
    print("missing, garbled and idle waveforms")
    good = table_of(one_boundary())
    names = tuple(one_boundary())

    missing = dict(good)
    del missing["cso"]
    with pytest.raises(ValueError):
        clocktiming.measure(missing, VDD, 0, 390 * NS, drives=names)

    garbled = dict(good)
    garbled["dacp"] = good["dacp"].copy()
    garbled["dacp"][500] = np.nan
    with pytest.raises(ValueError):
        clocktiming.measure(garbled, VDD, 0, 390 * NS, drives=names)

    idle = dict(good)
    idle["chold"] = np.zeros_like(good["time"])
    with pytest.raises(ValueError):
        clocktiming.measure(idle, VDD, 0, 390 * NS, drives=names)

    with pytest.raises(ValueError):
        clocktiming.measure(good, VDD, 0, 900 * NS, drives=names)

    no_pairs = table_of({"ctop": [(10, 100)], "chold": [(103, 200)]})
    with pytest.raises(ValueError):
        clocktiming.measure(no_pairs, VDD, 0, 390 * NS, drives=("ctop", "chold"))


def test_complement_skew():
    print("complement 0.2 ns late")
    drives = {"cso": [(10, 100)]}
    table = table_of(drives)
    time = table["time"]
    table["cso_b"] = VDD - trapezoid(time, [(10.2 * NS, 100.2 * NS)])
    skew = clocktiming.complement_skew(table, VDD, 0, 390 * NS, drives=("cso",))
    assert skew == pytest.approx(0.2 * NS, abs=0.01 * NS)

    table["cso_b"] = VDD - trapezoid(time, [(10.2 * NS, 100.2 * NS), (200 * NS, 250 * NS)])
    with pytest.raises(ValueError):
        clocktiming.complement_skew(table, VDD, 0, 390 * NS, drives=("cso",))


def dac_table(decisions, selected):
    """Two amplify phases of 10 ns half phases; selected names the drive in each."""
    half = 10
    drives = {"hi": [], "lo": [], "dacp": [], "dacz": [], "dacn": []}
    for k, decision in enumerate(decisions, start=1):
        phase = 2 * k + 5
        comparator = "hi" if decision == 1 else ("lo" if decision == -1 else None)
        if comparator:
            drives[comparator].append((half * (phase - 1) + 1, half * phase + 1))
    for k, name in enumerate(selected, start=1):
        phase = 2 * k + 5
        drives[name].append((half * phase + 1, half * (phase + 1) - 1))
    return table_of(drives, stop=200 * NS), half * NS


def test_dac_selection():
    print("DAC drives against decisions")
    table, half = dac_table([1, -1], ["dacp", "dacn"])
    assert clocktiming.dac_errors(table, VDD, 0, half, amplify_phases=2) == 0

    table, half = dac_table([1, 0], ["dacp", "dacp"])
    assert clocktiming.dac_errors(table, VDD, 0, half, amplify_phases=2) == 1

    table, half = dac_table([1, 0], ["dacn", "dacz"])
    assert clocktiming.dac_errors(table, VDD, 0, half, amplify_phases=2, forced=-1) == 0
    assert clocktiming.dac_errors(table, VDD, 0, half, amplify_phases=2) == 1

    del table["dacz"]
    with pytest.raises(ValueError):
        clocktiming.dac_errors(table, VDD, 0, half, amplify_phases=2)


def isolation_table(true_fall, complement_rise, bottom_fall, strobe_rise):
    """One amplify-to-hold boundary; each argument starts a 1 ns ramp, in ns."""
    time = np.arange(0, 300 * NS, 0.01 * NS)

    def ramp(begin, rising):
        up = np.clip((time - begin * NS) / NS, 0, 1)
        return VDD * (up if rising else 1 - up)

    table = {"time": time}
    closed = time < 50 * NS
    table["ctop"] = np.where(closed, ramp(10, True), ramp(true_fall, False))
    table["ctop_b"] = np.where(closed, ramp(10, False), ramp(complement_rise, True))
    table["dacp"] = np.where(closed, ramp(12, True), ramp(bottom_fall, False))
    table["dacp_b"] = VDD - table["dacp"]
    table["strobe"] = np.where(time < (strobe_rise + 40) * NS, ramp(strobe_rise, True), 0.0)
    return table


# A 1 ns ramp that starts at t crosses 10% of its swing at t + 0.1, mid-rail
# at t + 0.5 and 90% at t + 0.9.
@pytest.mark.parametrize("late", ["true", "complement"])
def test_isolation_margin(late):
    print(f"isolation margin with the {late} drive last off")
    if late == "true":
        table = isolation_table(true_fall=103, complement_rise=101, bottom_fall=105, strobe_rise=110)
    else:
        table = isolation_table(true_fall=100, complement_rise=103, bottom_fall=105, strobe_rise=110)
    off = 103.5
    margin, count = clocktiming.isolation_margin(
        table, VDD, 0, 290 * NS, top_plate=("ctop",), bottom_plate=("dacp",))
    assert count == 1
    assert margin == pytest.approx((105.1 - off) * NS, abs=0.02 * NS)


def test_isolation_margin_sees_the_strobe_first():
    print("strobe before the bottom plate")
    table = isolation_table(true_fall=100, complement_rise=101, bottom_fall=108, strobe_rise=104)
    margin, _ = clocktiming.isolation_margin(
        table, VDD, 0, 290 * NS, top_plate=("ctop",), bottom_plate=("dacp",))
    assert margin == pytest.approx((104.1 - 101.5) * NS, abs=0.02 * NS)


def test_isolation_margin_negative_when_late():
    print("bottom plate leaves before the top plate is off")
    table = isolation_table(true_fall=100, complement_rise=106, bottom_fall=103, strobe_rise=120)
    margin, _ = clocktiming.isolation_margin(
        table, VDD, 0, 290 * NS, top_plate=("ctop",), bottom_plate=("dacp",))
    assert margin == pytest.approx((103.1 - 106.5) * NS, abs=0.02 * NS)
    del table["strobe"]
    with pytest.raises(ValueError):
        clocktiming.isolation_margin(table, VDD, 0, 290 * NS, top_plate=("ctop",), bottom_plate=("dacp",))


def test_amplify_glitches():
    print("DAC edge inside an amplify phase")
    half = 10
    clean = {"dacp": [(half * 7 + 1, half * 8 + 1)], "dacz": [(half * 9 + 1, half * 10 + 1)],
             "dacn": [(half * 11 + 1, half * 12 + 1)]}
    table = table_of(clean, stop=200 * NS)
    for name in clean:
        table[name + "_b"] = VDD - table[name]
    assert clocktiming.amplify_glitches(table, VDD, 0, half * NS, amplify_phases=3) == 0

    glitch = dict(clean)
    glitch["dacz"] = [(half * 9 + 1, half * 9 + 5), (half * 9 + 7, half * 10 + 1)]
    table = table_of(glitch, stop=200 * NS)
    for name in glitch:
        table[name + "_b"] = VDD - table[name]
    assert clocktiming.amplify_glitches(table, VDD, 0, half * NS, amplify_phases=3) == 4

    del table["dacn_b"]
    with pytest.raises(ValueError):
        clocktiming.amplify_glitches(table, VDD, 0, half * NS, amplify_phases=3)
