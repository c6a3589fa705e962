"""Extracted load sums of residue_amp"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location(
    "residue_amp_loads", ROOT / "design" / "residue_amp" / "residue_amp_loads.py")
loads_module = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loads_module)


def test_totals_and_partners():
    couplings = loads_module.read_couplings(CASES / "residue_amp_loads.spice")
    loads = loads_module.net_loads(couplings, ["sump", "sumn"])
    total, ranked = loads["sump"]
    assert total == pytest.approx(17.5, abs=1e-9)
    assert ranked[0] == ("vss", pytest.approx(15.0))
    assert ranked[1] == ("sumn", pytest.approx(2.5))
    assert loads["sumn"][0] == pytest.approx(12.5, abs=1e-9)


def test_partners_ranked_in_either_order():
    couplings = {("a", "b"): 1.0, ("a", "c"): 3.0}
    assert [name for name, _ in loads_module.net_loads(couplings, ["a"])["a"][1]] == ["c", "b"]
    couplings = {("a", "b"): 3.0, ("a", "c"): 1.0}
    assert [name for name, _ in loads_module.net_loads(couplings, ["a"])["a"][1]] == ["b", "c"]


def test_missing_net_fails():
    couplings = loads_module.read_couplings(CASES / "residue_amp_loads.spice")
    with pytest.raises(loads_module.LoadError):
        loads_module.net_loads(couplings, ["gbp"])


def test_garbled_line_fails():
    with pytest.raises(loads_module.LoadError):
        loads_module.read_couplings(CASES / "residue_amp_loads_garbled.spice")


def test_missing_file_fails():
    assert loads_module.main(["residue_amp_loads.py", str(CASES / "absent.spice")]) == 1


def test_netlist_without_capacitance_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt case a b\n.ends\n")
    with pytest.raises(loads_module.LoadError):
        loads_module.read_couplings(empty)
