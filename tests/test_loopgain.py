"""Tian loop gain and margin tests"""

import math

import numpy as np
import pytest

from adctools import loopgain


def probe_runs(gain, driver, load):
    """Return the two Tian probe runs of a loop with a known return ratio.

    The loop is a transconductance that senses the loaded node x and drives
    the node y with -gm v(x), y having the admittance `driver` and x the
    admittance `load`. Its return ratio is gm / (driver + load), so gm is
    chosen to give the wanted loop gain. Solved by nodal analysis for the
    probe `V x y` and `I 0 x` of the bench.
    """
    gm = gain * (driver + load)
    total = driver + load + gm
    v1 = driver / total
    i1 = -load * driver / total
    v2 = 1 / total
    i2 = (driver + gm) / total
    return v1, i1, v2, i2


def poles(frequency, dc_gain, *corners):
    gain = dc_gain * np.ones_like(frequency, dtype=complex)
    for corner in corners:
        gain = gain / (1 + 1j * frequency / corner)
    return gain


FREQUENCY = np.logspace(3, 10, 1401)
DRIVER = 1 / 20e3 + 1j * 2 * np.pi * FREQUENCY * 50e-15
LOAD = 1j * 2 * np.pi * FREQUENCY * 300e-15


def test_tian_recovers_the_return_ratio():
    print("checking Tian's formula on a loaded loop with a known return ratio")
    expected = poles(FREQUENCY, 3000, 10e3, 80e6)
    measured = loopgain.tian(*probe_runs(expected, DRIVER, LOAD))
    assert np.allclose(measured, expected, rtol=1e-9, atol=0)


def test_differential_and_common_halves():
    print("checking the differential and common-mode halves of two probes")
    differential = poles(FREQUENCY, 2000, 5e3, 60e6)
    common = poles(FREQUENCY, 10, 1e6)
    dm = probe_runs(differential, DRIVER, LOAD)
    cm = probe_runs(common, DRIVER, LOAD)
    # A symmetric pair driven by +1 and -1: each side holds the common part of the common
    # injection plus or minus the differential part.
    positive = [d + c for d, c in zip(dm, cm)]
    negative = [c - d for d, c in zip(dm, cm)]
    halves = [loopgain.differential(p, n) for p, n in zip(positive, negative)]
    assert np.allclose(loopgain.tian(*halves), differential, rtol=1e-9)
    halves = [loopgain.common(p, n) for p, n in zip(positive, negative)]
    assert np.allclose(loopgain.tian(*halves), common, rtol=1e-9)


def test_single_pole_margin():
    print("checking a single-pole loop: margin 180 - atan(sqrt(A^2 - 1))")
    dc_gain, corner = 10.0, 1e6
    gain = loopgain.tian(*probe_runs(poles(FREQUENCY, dc_gain, corner), DRIVER, LOAD))
    margin, crossing = loopgain.phase_margin(FREQUENCY, gain)
    assert crossing == pytest.approx(corner * math.sqrt(dc_gain**2 - 1), rel=1e-3)
    assert margin == pytest.approx(180 - math.degrees(math.atan(math.sqrt(dc_gain**2 - 1))), abs=0.05)


def two_pole_margin(dc_gain, first, second):
    # |T| = 1 where (1 + x/first^2)(1 + x/second^2) = A^2, x = f^2
    a = 1 / (first * second) ** 2
    b = 1 / first**2 + 1 / second**2
    x = (-b + math.sqrt(b * b - 4 * a * (1 - dc_gain**2))) / (2 * a)
    crossing = math.sqrt(x)
    lag = math.degrees(math.atan(crossing / first) + math.atan(crossing / second))
    return 180 - lag, crossing


@pytest.mark.parametrize("second", [20e6, 40e6, 120e6])
def test_two_pole_margin(second):
    print(f"checking a two-pole loop with its second pole at {second / 1e6:g} MHz")
    dc_gain, first = 5000.0, 4e3
    expected, crossing = two_pole_margin(dc_gain, first, second)
    gain = loopgain.tian(*probe_runs(poles(FREQUENCY, dc_gain, first, second), DRIVER, LOAD))
    margin, at = loopgain.phase_margin(FREQUENCY, gain)
    assert at == pytest.approx(crossing, rel=2e-3)
    assert margin == pytest.approx(expected, abs=0.1)


def test_factor_of_two_and_sign_are_caught():
    print("checking that a doubled loop gain or a swapped sign moves the margin")
    dc_gain, first, second = 5000.0, 4e3, 40e6
    expected, _ = two_pole_margin(dc_gain, first, second)
    gain = poles(FREQUENCY, dc_gain, first, second)
    doubled, _ = loopgain.phase_margin(FREQUENCY, 2 * gain)
    assert abs(doubled - expected) > 5
    swapped, _ = loopgain.phase_margin(FREQUENCY, -gain)
    assert swapped <= 0
    assert loopgain.positive_at_dc(-gain)
    assert not loopgain.positive_at_dc(gain)


def test_positive_feedback_below_unity_reads_zero():
    print("checking a positive feedback loop that never reaches a gain of 1")
    margin, at = loopgain.phase_margin(FREQUENCY, poles(FREQUENCY, -0.5, 1e6))
    assert margin == 0 and at == FREQUENCY[0]
    margin, at = loopgain.gain_margin(FREQUENCY, poles(FREQUENCY, -0.5, 1e6))
    assert margin == pytest.approx(20 * math.log10(2), abs=1e-4)


def test_gain_margin_of_three_poles():
    print("checking the gain margin of three equal poles: 20 log(8 / A)")
    dc_gain, corner = 2.0, 1e6
    # Three equal poles reach -180 degrees at sqrt(3) times the corner, where |T| = A / 8
    margin, at = loopgain.gain_margin(FREQUENCY, poles(FREQUENCY, dc_gain, corner, corner, corner))
    assert at == pytest.approx(math.sqrt(3) * corner, rel=1e-3)
    assert margin == pytest.approx(20 * math.log10(8 / dc_gain), abs=0.01)


def shaped(magnitude_db, phase_deg):
    """A loop gain with a given magnitude and phase at each point of FREQUENCY."""
    return 10 ** (np.asarray(magnitude_db) / 20) * np.exp(1j * np.radians(phase_deg))


@pytest.mark.parametrize("worst_first", [True, False])
def test_worst_of_several_unity_crossings(worst_first):
    print(f"checking the worst of three unity crossings, worst first: {worst_first}")
    log_f = np.log10(FREQUENCY)
    # Crossings at 1e5 (down), 1e6 (up) and 1e7 Hz (down)
    magnitude = 20 * np.where(log_f < 5.5, 5 - log_f, np.where(log_f < 6.5, log_f - 6, 7 - log_f))
    margins = (35.0, 80.0, 55.0) if worst_first else (80.0, 55.0, 35.0)
    phase = np.interp(log_f, [3, 5, 6, 7, 10], [0, margins[0] - 180, margins[1] - 180,
                                                   margins[2] - 180, -200])
    margin, at = loopgain.phase_margin(FREQUENCY, shaped(magnitude, phase))
    assert margin == pytest.approx(35.0, abs=0.01)
    assert at == pytest.approx(1e5 if worst_first else 1e7, rel=1e-3)


@pytest.mark.parametrize("worst_first", [True, False])
def test_worst_of_several_phase_crossings(worst_first):
    print(f"checking the worst of two -180 degree crossings, worst first: {worst_first}")
    log_f = np.log10(FREQUENCY)
    magnitude = np.interp(log_f, [3, 6, 8, 10], [40, 0, -20, -40])
    # Phase crosses -180 at 1e7 Hz (|T| -10 dB) and again, back up, at 1e9 Hz (|T| -30 dB)
    phase = np.interp(log_f, [3, 7, 8, 9, 10], [-90, -180, -200, -180, -170])
    if not worst_first:
        magnitude = np.interp(log_f, [3, 6, 7, 9, 10], [40, 0, -25, -12, -40])
    margin, at = loopgain.gain_margin(FREQUENCY, shaped(magnitude, phase))
    if worst_first:
        assert margin == pytest.approx(10.0, abs=0.01) and at == pytest.approx(1e7, rel=1e-3)
    else:
        assert margin == pytest.approx(12.0, abs=0.01) and at == pytest.approx(1e9, rel=1e-3)


def test_no_crossing_raises():
    print("checking that a loop that never reaches a gain of 1 raises")
    with pytest.raises(ValueError):
        loopgain.phase_margin(FREQUENCY, poles(FREQUENCY, 0.5, 1e6))
    with pytest.raises(ValueError):
        loopgain.phase_margin(FREQUENCY[:10], poles(FREQUENCY, 10, 1e6))
    assert loopgain.gain_margin(FREQUENCY, poles(FREQUENCY, 10, 1e6)) is None


HEADER = "frequency v(x) v(x) i(v) i(v)\n"


def write(path, text):
    path.write_text(text)
    return path


def test_reads_complex_pairs(tmp_path):
    print("checking the complex table reader")
    table = write(tmp_path / "t.txt", HEADER + "1e3 1 2 3 4\n1e4 5 6 7 8\n")
    frequency, vectors = loopgain.read_complex_table(table, ["v(x)", "i(v)"])
    assert list(frequency) == [1e3, 1e4]
    assert vectors["v(x)"][1] == 5 + 6j and vectors["i(v)"][0] == 3 + 4j


@pytest.mark.parametrize("text", [
    "",
    HEADER,
    HEADER + "1e3 1 2 3 4\n",
    "time v(x) v(x) i(v) i(v)\n1 1 2 3 4\n2 1 2 3 4\n",
    HEADER + "1e3 1 2 3 4\n1e4 5 6 7\n",
    HEADER + "1e3 1 2 3 4\n1e4 5 x 7 8\n",
    HEADER + "1e3 1 2 3 4\n1e4 5 nan 7 8\n",
    HEADER + "1e4 1 2 3 4\n1e3 5 6 7 8\n",
    "frequency v(x) v(x) i(v)\n1e3 1 2 3\n1e4 5 6 7\n",
])
def test_garbled_tables_raise(tmp_path, text):
    print(f"checking that a garbled table raises: {text[:40]!r}")
    with pytest.raises(ValueError):
        loopgain.read_complex_table(write(tmp_path / "g.txt", text), ["v(x)", "i(v)"])


def test_missing_table_raises(tmp_path):
    print("checking that a missing table raises")
    with pytest.raises(OSError):
        loopgain.read_complex_table(tmp_path / "absent.txt", ["v(x)"])
