"""Datasheet plot input tests"""

import importlib.util
from pathlib import Path

import numpy as np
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


def test_model_plots_from_record_files(tmp_path):
    plots = load_plots()
    records = plots.records
    info = dict(run="test run", parameters="parameters_tt.json", corner="tt", source="test",
                seed=1, gtrim=11, otrim=8)
    records.write_linearity(tmp_path / records.LINEARITY_FILE, dict(
        info, hits=64, conversions=66560, inl_fit="end-point", dnl_max_lsb="0.0000",
        inl_max_lsb="0.0000", missing_codes=0), [0.0] * 1022, [0.0] * 1023)
    tone = 512 + 512 * np.sin(2 * np.pi * 17 * np.arange(4096) / 4096)
    records.write_spectrum(tmp_path / records.SPECTRUM_FILE, dict(
        info, samples=4096, sample_rate_hz="250000", tone_bin=17, tone_hz="1037.60",
        sndr_db="99.00"), records.spectrum_dbfs(tone))
    plots.plot_linearity(tmp_path, "test label", tmp_path / "dnl.png", tmp_path / "inl.png")
    plots.plot_spectrum(tmp_path, "test label", tmp_path / "spectrum.png")
    for name in ("dnl.png", "inl.png", "spectrum.png"):
        assert (tmp_path / name).stat().st_size > 1000


def test_model_plots_without_records_fail(tmp_path):
    plots = load_plots()
    with pytest.raises(ValueError, match="does not exist"):
        plots.plot_linearity(tmp_path, "test label", tmp_path / "dnl.png", tmp_path / "inl.png")
    with pytest.raises(ValueError, match="does not exist"):
        plots.plot_spectrum(tmp_path, "test label", tmp_path / "spectrum.png")
