"""Trim procedure tests on the algorithmic converter"""

import pytest

from adctools import codes, trim

BRIDGED_UNIT = 1 / (93 * 28)


def gain_of(code, cs_over_cf=1.0):
    """Residue gain of a bipolar bridged trim, in units of Cf."""
    return 1 + cs_over_cf / (1 + (2 * code - 31) * BRIDGED_UNIT)


def converter(cs_over_cf=1.0, offset_step=0.78e-3, offset=0.0, thresholds=(0.2, -0.2)):
    """Extended conversion of the algorithm with a trimmable gain and offset."""

    def run(vin, gtrim, otrim, forced):
        gain = gain_of(gtrim, cs_over_cf)
        residue = vin
        decisions = []
        for k in range(codes.EXT_BITS):
            decision = 1 if residue > thresholds[0] else -1 if residue < thresholds[1] else 0
            if k == 0 and forced is not None:
                decision = forced
            decisions.append(decision)
            injected = offset - (otrim - 8) * offset_step if k == 0 else offset / 2
            residue = gain * residue - (gain - 1) * decision * codes.VREF + injected
        return codes.assemble(decisions, bits=codes.EXT_BITS)

    return run


def run_procedure(run):
    plan = trim.plan()
    results = [run(c["vin"], c["gtrim"], c["otrim"], c["forced"]) for c in plan]
    return trim.choose(plan, results)


def best_gain_code(cs_over_cf):
    return min(range(32), key=lambda code: abs(gain_of(code, cs_over_cf) / 2 - 1))


@pytest.mark.parametrize("cs_over_cf", [1.0, 1.004, 1 / 1.004, 1.009, 0.991])
def test_gain_code_is_the_best_one(cs_over_cf):
    chosen = run_procedure(converter(cs_over_cf))
    best = best_gain_code(cs_over_cf)
    assert abs(chosen["gtrim"] - best) <= 1
    assert trim.gain_error_pct(gain_of(chosen["gtrim"], cs_over_cf)) < 0.04


def test_gain_code_moves_the_right_way():
    low = run_procedure(converter(1.004))["gtrim"]
    high = run_procedure(converter(1 / 1.004))["gtrim"]
    assert low >= 20 and high <= 11


@pytest.mark.parametrize("offset", [0.0, 1.5e-3, -2.5e-3])
def test_offset_code_cancels_offset(offset):
    run = converter(offset=offset)
    chosen = run_procedure(run)
    expected = min(range(16), key=lambda code: abs(
        run(trim.OFFSET_INPUT, 16, code, None) - trim.OFFSET_TARGET))
    assert abs(chosen["otrim"] - expected) <= 1
    assert expected != 8 or offset == 0.0


def test_repeats_are_averaged():
    single = trim.plan()
    repeated = trim.plan(3)
    assert len(repeated) == 18
    assert repeated[0] == repeated[2] == single[0] and repeated[3] == single[1]
    codes_once = [19453, 19403, 19453, 19514, 16444, 16326]
    # Spread each setting's repeats unequally about the single code, in both orders
    spread = []
    for index, code in enumerate(codes_once):
        group = [code - 3, code + 1, code + 2] if index % 2 else [code + 2, code + 1, code - 3]
        spread += group
    once = trim.choose(single, codes_once)
    averaged = trim.choose(repeated, spread, repeats=3)
    assert averaged["gain_root"] == pytest.approx(once["gain_root"])
    assert averaged["offset_root"] == pytest.approx(once["offset_root"])
    with pytest.raises(ValueError):
        trim.choose(repeated, spread)
    with pytest.raises(ValueError):
        trim.plan(0)


def test_dead_codes_raise():
    plan = trim.plan()
    with pytest.raises(ValueError):
        trim.choose(plan, [16384, 16384, 16384, 16384, 16000, 16400])
    with pytest.raises(ValueError):
        trim.choose(plan, [16384, 16300, 16384, 16470, 16300, 16300])
    with pytest.raises(ValueError):
        trim.choose(plan, [1, 2, 3])
    with pytest.raises(ValueError):
        trim.choose(plan[1:], [1, 2, 3, 4, 5])
    with pytest.raises(ValueError):
        trim.choose(plan, [1, 2, 3, 4, 5, 1 << 15])


def test_residue_gain_from_forced_pair():
    assert trim.residue_gain(0.6, -0.2, 0.8) == pytest.approx(2.0)
    assert trim.residue_gain(0.6016, -0.2, 0.8) == pytest.approx(2.002)
    assert trim.gain_error_pct(2.002) == pytest.approx(0.1)
    assert trim.gain_error_pct(1.998) == pytest.approx(0.1)
    with pytest.raises(ValueError):
        trim.residue_gain(0.6, -0.2, 0.0)


NETLIST = """* cells
.subckt residue_amp vdd vss sump bfp ctp bsp
XCSP[0] ctp bsp sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XCFP[0] sump bfp sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
.ends residue_amp

.subckt sampler vdd vss bsp
.ends sampler
"""


def test_unbalance_side_matches_the_kit_formula():
    side = trim.unbalance_side()
    unit_area = (trim.UNIT_SIDE + trim.MIM_EDGE) ** 2
    extra_area = (side + trim.MIM_EDGE) ** 2
    assert extra_area / (28 * unit_area) == pytest.approx(0.004, rel=1e-9)
    assert 0.5 < side < 0.65
    # Twice the share needs a larger capacitor, not half of it
    assert trim.unbalance_side(fraction=0.008) > side * 1.3


def test_unbalance_side_rejects_nonsense():
    for arguments in (dict(fraction=0), dict(fraction=-0.004), dict(units=0), dict(edge=-0.1),
                      dict(fraction=1e-6, edge=5.0)):
        with pytest.raises(ValueError):
            trim.unbalance_side(**arguments)


def test_unbalanced_netlist_adds_one_capacitor_inside_the_amplifier():
    for case, nets in (("cs", "ctp bsp"), ("cf", "sump bfp")):
        text = trim.unbalanced_netlist(NETLIST, case, 0.5695)
        lines = text.splitlines()
        added = [line for line in lines if line.startswith("XCUNBALANCED")]
        assert len(added) == 1
        assert f" {nets} sky130_fd_pr__cap_mim_m3_1 W=0.5695 L=0.5695" in added[0]
        position = lines.index(added[0])
        assert lines[position + 1] == ".ends residue_amp"
        assert lines.index(".subckt sampler vdd vss bsp") > position


def test_unbalanced_netlist_fails_on_other_shapes():
    with pytest.raises(ValueError):
        trim.unbalanced_netlist(NETLIST, "cx", 0.5)
    with pytest.raises(ValueError):
        trim.unbalanced_netlist(NETLIST.replace("residue_amp", "ota"), "cs", 0.5)
    with pytest.raises(ValueError):
        trim.unbalanced_netlist(NETLIST.replace(".ends residue_amp", ""), "cf", 0.5)
    with pytest.raises(ValueError):
        trim.unbalanced_netlist(NETLIST.replace("ctp", "ctop_p"), "cs", 0.5)
    with pytest.raises(ValueError):
        trim.unbalanced_netlist(NETLIST + NETLIST, "cs", 0.5)
