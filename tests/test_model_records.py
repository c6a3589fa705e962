"""Model record file tests"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from adctools import model

SCRIPT = Path(__file__).resolve().parent.parent / "model" / "records.py"
SAMPLES = 4096
TONE_BIN = 17


def load_records():
    spec = importlib.util.spec_from_file_location("records", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def common(**extra):
    return dict(run="test run", parameters="parameters_tt.json", corner="tt",
                source="test figures", seed=1, gtrim=11, otrim=8, **extra)


def linearity_info():
    return common(hits=64, conversions=66560, inl_fit="end-point", dnl_max_lsb="0.3000",
                  inl_max_lsb="0.6000", missing_codes=0)


def spectrum_info():
    return common(samples=SAMPLES, sample_rate_hz="250000", tone_bin=TONE_BIN,
                  tone_hz="1037.60", sndr_db="58.00")


def sine(amplitude, samples=SAMPLES, cycles=TONE_BIN):
    return 512 + amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples + 0.3)


# Spectrum in dBFS

def test_full_scale_sine_is_zero_dbfs():
    records = load_records()
    full = records.spectrum_dbfs(sine(512))
    half = records.spectrum_dbfs(sine(256))
    assert full.size == SAMPLES // 2
    assert full[TONE_BIN - 1] == pytest.approx(0.0, abs=1e-6)
    assert half[TONE_BIN - 1] == pytest.approx(-6.0206, abs=1e-3)
    assert np.argmax(full) == TONE_BIN - 1


def test_bins_give_the_model_sndr():
    records = load_records()
    generator = np.random.default_rng(3)
    signal = np.round(sine(500) + generator.normal(0, 0.5, SAMPLES))
    dbfs = records.spectrum_dbfs(signal)
    expected = model.sndr(signal, TONE_BIN)
    assert records.sndr_from_dbfs(dbfs, TONE_BIN) == pytest.approx(expected, abs=1e-6)
    assert 50 < expected < 65
    assert records.sndr_from_dbfs(dbfs, 2 * TONE_BIN) < 0


def test_sfdr_of_a_second_harmonic():
    records = load_records()
    signal = sine(512) + 0.512 * np.sin(2 * np.pi * 2 * TONE_BIN * np.arange(SAMPLES) / SAMPLES)
    assert records.sfdr_from_dbfs(records.spectrum_dbfs(signal), TONE_BIN) == pytest.approx(60, abs=0.01)


def test_bad_record_for_a_spectrum_fails():
    records = load_records()
    for signal in (np.ones(6), np.ones(4095), np.array([1.0, np.nan] * 8)):
        with pytest.raises(ValueError):
            records.spectrum_dbfs(signal)


# Writer and reader

def test_linearity_round_trip(tmp_path):
    records = load_records()
    dnl = np.linspace(-0.3, 0.3, 1022)
    inl = np.concatenate(([0.0], np.cumsum(dnl)))
    inl[-1] = 0.0
    path = tmp_path / "linearity.txt"
    records.write_linearity(path, linearity_info(), dnl, inl)
    info, codes, dnl_read, inl_read = records.read_linearity(path)
    assert info["run"] == "test run" and info["gtrim"] == "11"
    assert codes[0] == 1 and codes[-1] == 1022
    assert np.allclose(dnl_read, dnl, atol=1e-5) and np.allclose(inl_read, inl[:-1], atol=1e-5)


def test_spectrum_round_trip(tmp_path):
    records = load_records()
    dbfs = records.spectrum_dbfs(sine(512))
    path = tmp_path / "spectrum.txt"
    records.write_spectrum(path, spectrum_info(), dbfs)
    info, frequency, dbfs_read = records.read_spectrum(path)
    assert info["tone_bin"] == str(TONE_BIN)
    assert frequency[TONE_BIN - 1] == pytest.approx(TONE_BIN * 250e3 / SAMPLES)
    assert np.argmax(dbfs_read) == TONE_BIN - 1
    assert np.allclose(dbfs_read, dbfs, atol=0.005)


def test_writer_refuses_wrong_sizes_and_headers(tmp_path):
    records = load_records()
    with pytest.raises(ValueError):
        records.write_linearity(tmp_path / "l.txt", linearity_info(), np.zeros(1023), np.zeros(1023))
    info = linearity_info()
    del info["seed"]
    with pytest.raises(ValueError, match="seed"):
        records.write_linearity(tmp_path / "l.txt", info, np.zeros(1022), np.zeros(1023))
    with pytest.raises(ValueError):
        records.write_spectrum(tmp_path / "s.txt", spectrum_info(), np.zeros(SAMPLES))


def test_missing_or_garbled_files_fail(tmp_path):
    records = load_records()
    path = tmp_path / "linearity.txt"
    with pytest.raises(ValueError, match="does not exist"):
        records.read_linearity(path)

    records.write_linearity(path, linearity_info(), np.zeros(1022), np.zeros(1023))
    text = path.read_text()
    cases = {
        "header": text.replace("# run = test run\n", ""),
        "unparsed": text.replace("\n500 0.00000 0.00000\n", "\n500 0.00000 x\n"),
        "not finite": text.replace("\n500 0.00000 0.00000\n", "\n500 nan 0.00000\n"),
        "short": "\n".join(text.splitlines()[:-1]) + "\n",
        "order": text.replace("\n500 0.00000", "\n501 0.00000", 1),
        "columns": text.replace("code dnl_lsb inl_lsb", "code dnl_lsb"),
        "no rows": text[:text.index("code dnl_lsb inl_lsb")],
    }
    for name, garbled in cases.items():
        path.write_text(garbled)
        with pytest.raises(ValueError):
            records.read_linearity(path)
            pytest.fail(f"case {name} was read")

    spectrum = tmp_path / "spectrum.txt"
    records.write_spectrum(spectrum, spectrum_info(), records.spectrum_dbfs(sine(512)))
    lines = spectrum.read_text().splitlines()
    spectrum.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ValueError, match="bins"):
        records.read_spectrum(spectrum)
