"""Model parameter measurement tests"""

import math

import pytest

from adctools import codes, core, modelparams

# Figures of a made-up part, chosen unequal so that a swap shows
GAIN = 1.9994
VREF = 0.8
VIN = 0.3
SAMPLE_GAIN = 1.0002
FIRST = 0.02e-3
CYCLE = -0.2e-3
HOLD = dict(minus=0.05e-3, zero=-0.06e-3, plus=-0.08e-3)
SHARE = 4e-6


def affine_gains(base=0.98, weight=0.0008):
    """Return gains whose 1/(G - 1) rises by weight for each code step."""
    return [1 + 1 / (base + weight * code) for code in range(32)]


def readings(share=SHARE, cycle=CYCLE):
    """Return the transient's residues for the made-up part, from the model's equations."""
    dac = (GAIN - 1) * VREF
    held = SAMPLE_GAIN * VIN
    settled = GAIN * held - dac + FIRST
    early = settled - (settled - held) * share
    hold1 = settled + HOLD["plus"]
    target2 = GAIN * hold1 + cycle
    amplify2 = target2 - (target2 - hold1) * share
    hold2 = amplify2 + HOLD["zero"]
    target3 = GAIN * hold2 + dac + cycle
    amplify3 = target3 - (target3 - hold2) * share
    hold3 = amplify3 + HOLD["minus"]
    return dict(held=held, early=early, settled=settled, hold1=hold1, amplify2=amplify2,
                hold2=hold2, amplify3=amplify3, hold3=hold3, vref=VREF)


# Gain and offset codes from their bits

def test_gains_from_every_code():
    gains = affine_gains()
    probes = {code: gains[code] for code in modelparams.GAIN_PROBES}
    found = modelparams.gains_from_probes(probes)
    assert found == pytest.approx(gains, rel=1e-12)
    assert found[0] > found[31]


def test_every_gain_code_is_probed():
    assert modelparams.GAIN_PROBES == tuple(range(32))
    assert modelparams.OFFSET_PROBES == tuple(range(16))


def test_bad_gain_probes_fail():
    gains = affine_gains()
    probes = {code: gains[code] for code in modelparams.GAIN_PROBES}
    for change in ({4: None}, {4: "2.0"}, {4: 0.9}, {4: math.nan}):
        with pytest.raises(ValueError):
            modelparams.gains_from_probes({**probes, **change})
    del probes[8]
    with pytest.raises(ValueError, match="8"):
        modelparams.gains_from_probes(probes)


def test_offset_steps_from_every_code():
    # -0.77 mV a code on r1, zero at code 8
    steps = {code: (8 - code) * 0.77e-3 for code in modelparams.OFFSET_PROBES}
    found = modelparams.injections_from_probes(steps)
    assert found[8] == pytest.approx(0.0, abs=1e-15)
    assert found[0] == pytest.approx(6.16e-3)
    assert found[11] == pytest.approx(-2.31e-3)
    assert found[15] == pytest.approx(-5.39e-3)


def test_bad_offset_steps_fail():
    steps = {code: (8 - code) * 0.77e-3 for code in modelparams.OFFSET_PROBES}
    with pytest.raises(ValueError, match="code 3"):
        modelparams.injections_from_probes({**steps, 3: math.inf})
    del steps[2]
    with pytest.raises(ValueError, match="2"):
        modelparams.injections_from_probes(steps)


# Transient figures

def test_transient_figures_known_part():
    found = modelparams.transient_figures(readings(), GAIN, VIN)
    assert found["sample_gain"] == pytest.approx(SAMPLE_GAIN, rel=1e-12)
    assert found["first_offset"] == pytest.approx(FIRST, abs=1e-12)
    assert found["cycle_offset_zero"] == pytest.approx(CYCLE, abs=1e-12)
    assert found["cycle_offset_minus"] == pytest.approx(CYCLE, abs=1e-12)
    assert found["cycle_offset"] == pytest.approx(CYCLE, abs=1e-12)
    for name, value in HOLD.items():
        assert found[f"hold_{name}"] == pytest.approx(value, abs=1e-12)
    assert found["settling_share"] == pytest.approx(SHARE, rel=1e-6)
    assert found["vref"] == VREF


def test_transient_cycle_offsets_apart():
    # An offset that differs by D shows in the two estimates, and the model takes their mean
    table = readings()
    table["amplify3"] += 0.1e-3
    table["hold3"] += 0.1e-3
    found = modelparams.transient_figures(table, GAIN, VIN)
    assert found["cycle_offset_minus"] - found["cycle_offset_zero"] == pytest.approx(0.1e-3, rel=1e-3)
    assert found["cycle_offset"] == pytest.approx(CYCLE + 0.05e-3, rel=1e-3)


def test_transient_overshoot_is_negative():
    found = modelparams.transient_figures(readings(share=-2e-5), GAIN, VIN)
    assert found["settling_share"] == pytest.approx(-2e-5, rel=1e-6)


def test_bad_transient_readings_fail():
    table = readings()
    del table["hold2"]
    with pytest.raises(ValueError, match="hold2"):
        modelparams.transient_figures(table, GAIN, VIN)
    with pytest.raises(ValueError, match="settled"):
        modelparams.transient_figures(dict(readings(), settled="x"), GAIN, VIN)
    with pytest.raises(ValueError, match="input"):
        modelparams.transient_figures(readings(), GAIN, 0.001)
    with pytest.raises(ValueError, match="decisions"):
        modelparams.transient_figures(readings(), GAIN, VIN, decisions=(-1, 0, 1))


# Comparator figures

def test_decision_fit_both_orders():
    tau, offset = 0.36, 0.65
    overdrives = [10e-3, 2e-3]
    times = [offset + tau * math.log(1 / overdrive) for overdrive in overdrives]
    for order in (slice(None), slice(None, None, -1)):
        found = modelparams.decision_fit(overdrives[order], times[order])
        assert found == pytest.approx((tau, offset))


def test_bad_decisions_fail():
    with pytest.raises(ValueError, match="not slower"):
        modelparams.decision_fit([10e-3, 2e-3], [3.0, 2.5])
    with pytest.raises(ValueError, match="unequal"):
        modelparams.decision_fit([2e-3, 2e-3], [3.0, 2.5])
    with pytest.raises(ValueError, match="two"):
        modelparams.decision_fit([2e-3], [3.0])


COMPARATOR_RESULTS = """comparator threshold hi 193.281 mV
comparator threshold lo -193.125 mV
comparator decision 10 mV hi 2.31 ns lo 2.35 ns
comparator decision 2 mV hi 2.89 ns lo 2.93 ns
"""


def test_comparator_results():
    found = modelparams.parse_comparator(COMPARATOR_RESULTS)
    assert found["threshold_hi"] == pytest.approx(0.193281)
    assert found["threshold_lo"] == pytest.approx(-0.193125)
    assert found["overdrives"] == pytest.approx([10e-3, 2e-3])
    assert found["decision_lo"] == pytest.approx([2.35, 2.93])


def test_bad_comparator_results_fail():
    lines = COMPARATOR_RESULTS.splitlines()
    with pytest.raises(ValueError, match="lo thresholds"):
        modelparams.parse_comparator("\n".join(lines[:1] + lines[2:]))
    with pytest.raises(ValueError, match="decision lines"):
        modelparams.parse_comparator("\n".join(lines[:3]))
    with pytest.raises(ValueError, match="did not decide"):
        modelparams.parse_comparator(COMPARATOR_RESULTS.replace("lo 2.93", "lo -1"))
    with pytest.raises(ValueError):
        modelparams.parse_comparator(COMPARATOR_RESULTS.replace("193.281", "x"))


# Noise

def test_input_noise():
    assert modelparams.input_noise(0.3e-3, 0.0) == pytest.approx(0.3e-3)
    # Residue noise reaches the input through 1/4 + 1/16 + ..., nearly one third of its power
    assert modelparams.input_noise(0.0, 0.6e-3) == pytest.approx(0.6e-3 * math.sqrt((1 - 4.0**-9) / 3))
    with pytest.raises(ValueError):
        modelparams.input_noise(-0.1e-3, 0.1e-3)


def test_read_scalar(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" onoise_total    sample_total\n 2.6e-04  2.6e-04\n")
    assert modelparams.read_scalar(path, "sample_total") == pytest.approx(2.6e-4)
    path.write_text(" onoise_total    sample_total\n 2.6e-04  2.6e-04\n 1e-4 1e-4\n")
    with pytest.raises(ValueError, match="not one"):
        modelparams.read_scalar(path, "sample_total")
    with pytest.raises(ValueError):
        modelparams.read_scalar(path, "hold_total")


# Core schedule with forced decisions and stretched half phases

def test_forced_decisions_in_later_amplify_phases():
    values = {half: core.phi2_set(half, None, (1, 0, -1)) for half in (5, 7, 9, 11, 13)}
    assert not values[5]["en2_amp"]
    assert values[7]["en2_forcep"] and not values[7]["en2_cmp"]
    assert not values[9]["en2_forcep"] and not values[9]["en2_forcen"] and not values[9]["en2_cmp"]
    assert values[11]["en2_forcen"] and not values[11]["en2_cmp"]
    assert values[13]["en2_cmp"] and not values[13]["en2_forcep"]
    assert core.phi2_set(9, 1) == core.phi2_set(9)
    assert core.phi2_set(7, -1)["en2_forcen"]


def test_stretched_half_phases():
    starts = core.half_starts(4, [1, 2, 1, 1])
    assert starts == pytest.approx([0, core.HALF, 3 * core.HALF, 4 * core.HALF, 5 * core.HALF])
    clock = core.clock_source(starts)
    assert clock.startswith("vclock clock_source 0 PWL(0 0 1.0000n {vdd}")
    assert "+ 166.6667n {vdd} 167.6667n 0" in clock
    assert "+ 500.0000n 0 501.0000n {vdd}" in clock
    assert "333.3333n" not in clock
    assert "PULSE" in core.clock_source(core.half_starts(4))
    with pytest.raises(ValueError):
        core.half_starts(3, [1, 1])
    with pytest.raises(ValueError):
        core.half_starts(2, [1, 0])


# Model against transistors

def test_worst_difference_both_orders():
    assert codes.worst_difference([12, 128, 261], [12, 130, 260]) == 2
    assert codes.worst_difference([12, 130, 260], [12, 128, 261]) == 2
    with pytest.raises(ValueError):
        codes.worst_difference([1, 2], [1])
    with pytest.raises(ValueError):
        codes.worst_difference([], [])
