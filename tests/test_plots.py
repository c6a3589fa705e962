"""Datasheet plot input tests"""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "doc" / "plots.py"


def load_plots():
    spec = importlib.util.spec_from_file_location("plots", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_trim_gains_in_code_order(tmp_path):
    log = tmp_path / "command.log"
    lines = [f"trim_sweep: code {code:2d} gain {2 + (15.5 - code) * 0.0008:.6f} (moves)" for code in reversed(range(32))]
    log.write_text("trim_sweep: AC deck\n" + "\n".join(lines) + "\ngain_step_max_pct = 0.04\n")
    gains = load_plots().trim_gains(log)
    assert gains[0] == pytest.approx(2.0124) and gains[31] == pytest.approx(1.9876)


def test_trim_gains_short_or_garbled_log_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("trim_sweep: code  0 gain 2.01\ntrim_sweep: code  1 gain x\n")
    with pytest.raises(ValueError):
        load_plots().trim_gains(log)
