"""Trim sweep measure tests"""

import math

import pytest

from adctools import trimsweep

BRIDGED_UNIT = 1 / (93 * 28)
VIN = 0.4
VREF = 0.8


def model_gain(code):
    """Residue gain of the bipolar bridged trim with Cs equal to Cf."""
    return 1 + 1 / (1 + (2 * code - 31) * BRIDGED_UNIT)


def split_gains(low_step, high_step):
    """Gains falling by low_step per code up to code 15, and by high_step from code 16."""
    gains = []
    for code in range(32):
        if code <= 15:
            gains.append(2 + (15.5 - code) * low_step)
        else:
            gains.append(2 - (code - 15.5) * high_step)
    return gains


def test_gain_from_residue_known_values():
    assert trimsweep.gain_from_residue(0.0, VIN, VREF) == pytest.approx(2.0, abs=1e-12)
    assert trimsweep.gain_from_residue(0.004, VIN, VREF) == pytest.approx(1.99, abs=1e-12)
    assert trimsweep.gain_from_residue(-0.004, VIN, VREF) == pytest.approx(2.01, abs=1e-12)
    assert trimsweep.gain_from_residue(0.3, 0.15, VREF, decision=0) == pytest.approx(2.0)
    assert trimsweep.gain_from_residue(0.0, -VIN, VREF, decision=-1) == pytest.approx(2.0)


def test_offset_cancels_in_gain_differences():
    offset = 3e-3
    residues = [VREF - VIN * model_gain(code) + offset for code in range(32)]
    gains = [trimsweep.gain_from_residue(residue, VIN, VREF) for residue in residues]
    for code in range(31):
        measured = gains[code] - gains[code + 1]
        assert measured == pytest.approx(model_gain(code) - model_gain(code + 1), rel=1e-9)


def test_model_steps_and_range():
    gains = [model_gain(code) for code in range(32)]
    steps = trimsweep.steps_pct(gains)
    assert len(steps) == 31
    first = 2 * BRIDGED_UNIT / ((1 - 31 * BRIDGED_UNIT) * (1 - 29 * BRIDGED_UNIT)) / 2 * 100
    assert max(steps) == pytest.approx(first, rel=1e-9)
    assert max(steps) == pytest.approx(0.0393, abs=0.0002)
    assert trimsweep.range_pct(gains) == pytest.approx(0.607, abs=0.002)


def test_largest_step_in_either_order():
    gains = split_gains(0.0008, 0.0006)
    assert max(trimsweep.steps_pct(gains)) == pytest.approx(0.04, rel=1e-9)
    assert max(trimsweep.steps_pct(gains[::-1])) == pytest.approx(0.04, rel=1e-9)
    gains = split_gains(0.0006, 0.0008)
    assert max(trimsweep.steps_pct(gains)) == pytest.approx(0.04, rel=1e-9)


def test_range_takes_the_smaller_end_with_its_own_step():
    # Gains: code 0 2.0124, codes 15 and 16 2.0004 and 1.9997, code 31 1.9907
    gains = split_gains(0.0008, 0.0006)
    middle = (2.0004 + 1.9997) / 2
    assert trimsweep.mid_gain(gains) == pytest.approx(middle, rel=1e-12)
    expected = (1 - 1.9907 / middle + 0.0006 / middle / 2) * 100
    assert trimsweep.range_pct(gains) == pytest.approx(expected, rel=1e-9)
    assert trimsweep.range_pct(gains) == pytest.approx(0.4825, abs=1e-4)

    # Mirrored: the upper end is now the smaller one
    mirrored = [4 - gain for gain in gains[::-1]]
    middle = (2.0003 + 1.9996) / 2
    expected = (2.0093 / middle - 1 + 0.0006 / middle / 2) * 100
    assert trimsweep.range_pct(mirrored) == pytest.approx(expected, rel=1e-9)
    assert trimsweep.range_pct(mirrored) == pytest.approx(0.4825, abs=1e-4)


def test_wrong_way_trim_gives_a_negative_range():
    gains = [model_gain(code) for code in range(32)][::-1]
    assert trimsweep.range_pct(gains) < 0


def test_offset_steps_with_sign():
    residues = {0: -3.0e-3, 8: 0.1e-3, 15: 2.9e-3}
    steps = trimsweep.offset_steps_lsb(residues)
    assert steps["whole"] == pytest.approx(5.9e-3 / 15 / 2 / 1.5625e-3, rel=1e-12)
    assert steps["whole"] == pytest.approx(0.12587, abs=1e-5)
    assert steps["low"] == pytest.approx(0.124, rel=1e-9)
    assert steps["high"] == pytest.approx(0.128, rel=1e-9)

    falling = {code: -value for code, value in residues.items()}
    steps = trimsweep.offset_steps_lsb(falling)
    assert steps["whole"] == pytest.approx(-0.12587, abs=1e-5)
    assert steps["low"] == pytest.approx(-0.124, rel=1e-9)
    assert steps["high"] == pytest.approx(-0.128, rel=1e-9)


@pytest.mark.parametrize("bad", [None, "x", math.nan, math.inf, True])
def test_garbled_residue_raises(bad):
    with pytest.raises(ValueError):
        trimsweep.gain_from_residue(bad, VIN, VREF)
    gains = [2.0] * 32
    gains[7] = bad
    with pytest.raises(ValueError):
        trimsweep.steps_pct(gains)
    with pytest.raises(ValueError):
        trimsweep.join_gains(gains[:17], gains[16:])
    with pytest.raises(ValueError):
        trimsweep.offset_steps_lsb({0: 0.0, 8: bad, 15: 0.0})


def test_missing_inputs_raise():
    with pytest.raises(ValueError):
        trimsweep.steps_pct([2.0] * 31)
    with pytest.raises(ValueError):
        trimsweep.steps_pct([2.0] * 33)
    with pytest.raises(ValueError):
        trimsweep.range_pct([])
    with pytest.raises(ValueError):
        trimsweep.offset_steps_lsb({0: 0.0, 15: 0.0})


def test_unusable_inputs_raise():
    with pytest.raises(ValueError):
        trimsweep.gain_from_residue(0.0, VREF, VREF)
    with pytest.raises(ValueError):
        trimsweep.gain_from_residue(0.0, VIN, VREF, decision=2)
    gains = [2.0] * 32
    gains[3] = -1.0
    with pytest.raises(ValueError):
        trimsweep.steps_pct(gains)


def test_join_keeps_each_run_s_own_differences():
    gains = [model_gain(code) for code in range(32)]
    low = gains[:17]
    high = [gain + 0.001 for gain in gains[16:]]
    joined = trimsweep.join_gains(low, high)
    assert len(joined) == 32
    assert joined == pytest.approx(gains, abs=1e-12)
    assert trimsweep.join_gains(low, gains[16:]) == pytest.approx(gains, abs=1e-12)


def test_join_refuses_runs_that_do_not_meet():
    gains = [model_gain(code) for code in range(32)]
    with pytest.raises(ValueError):
        trimsweep.join_gains(gains[:16], gains[16:])
    with pytest.raises(ValueError):
        trimsweep.join_gains(gains[:17], gains[17:])
    with pytest.raises(ValueError):
        trimsweep.join_gains(gains[:17], gains[16:-1] + [math.nan])


def test_gain_from_transfer_known_values():
    assert trimsweep.gain_from_transfer(-1.0) == pytest.approx(2.0, abs=1e-12)
    assert trimsweep.gain_from_transfer(complex(-0.98, 0.0)) == pytest.approx(1.98, abs=1e-12)
    assert trimsweep.gain_from_transfer(complex(-0.6, 0.8)) == pytest.approx(2.0, abs=1e-12)
    assert trimsweep.gain_from_transfer(-2.0) == pytest.approx(3.0, abs=1e-12)


def test_gain_from_transfer_rejects_garbage():
    for transfer in (1.0, 0.0, complex(0.5, -0.5), float("nan"), complex(-1, float("inf")), "x", None, True):
        with pytest.raises(ValueError):
            trimsweep.gain_from_transfer(transfer)


def test_transfer_gains_give_model_steps():
    gains = [trimsweep.gain_from_transfer(-(model_gain(code) - 1)) for code in range(32)]
    steps = trimsweep.steps_pct(gains)
    assert steps[0] == pytest.approx((model_gain(0) - model_gain(1)) / 2 * 100, rel=1e-9)
    assert 0.0375 < max(steps) < 0.0400


def test_offset_residue_known_values():
    # Units on vrefp alone: 0.4 V step times the transfer
    assert trimsweep.offset_residue(-0.01, 0.0, 0.4, -0.4) == pytest.approx(-0.004)
    # Units split between the references add both products
    assert trimsweep.offset_residue(-0.01, 0.005, 0.4, -0.4) == pytest.approx(-0.006)
    assert trimsweep.offset_residue(0.01, -0.005, 0.4, -0.4) == pytest.approx(0.006)
    assert trimsweep.offset_residue(0.0, 0.0, 0.4, -0.4) == 0.0


def test_offset_residue_rejects_garbage():
    with pytest.raises(ValueError):
        trimsweep.offset_residue("a", 0.0, 0.4, -0.4)
    with pytest.raises(ValueError):
        trimsweep.offset_residue(0.0, float("nan"), 0.4, -0.4)
    with pytest.raises(ValueError):
        trimsweep.offset_residue(0.0, 0.0, None, -0.4)
