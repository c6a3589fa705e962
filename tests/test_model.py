"""Real-number model tests"""

import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from adctools import codes, model, trim

ROOT = Path(__file__).resolve().parent.parent
IDEAL = ROOT / "tests" / "cases" / "model_ideal.json"
HITS = 4
IDEAL_SNDR = 6.02 * 10 + 1.76


def ideal():
    return json.loads(IDEAL.read_text())


def static_counts(params, hits=HITS):
    found = model.static_codes(params, 16, 8, model.ramp_inputs(hits))
    return np.bincount(found, minlength=1024)


# Parameter file

def test_example_file_is_ideal():
    params = model.load_parameters(IDEAL)
    assert params["gain"][16] == 2.0
    steps = np.diff(params["gain"]) / np.array(params["gain"][:-1]) * 100
    assert np.all(steps > 0.03) and np.all(steps < 0.04)
    assert params["first_offset_mv"][8] == 0.0
    assert params["threshold_hi_mv"] == 200.0 and params["threshold_lo_mv"] == -200.0


def test_missing_key_fails(tmp_path):
    for key in ("gain", "noise_residue_mv", "corner", "decision_window_ns"):
        params = ideal()
        del params[key]
        path = tmp_path / "params.json"
        path.write_text(json.dumps(params))
        with pytest.raises(ValueError, match=key):
            model.load_parameters(path)


def test_bad_values_fail(tmp_path):
    cases = [("vref", "0.8"), ("cycle_offset_mv", None), ("settling_linear", True),
             ("noise_sample_mv", float("nan")), ("gain", [2.0] * 31),
             ("hold_step_mv", [0.0, "x", 0.0]), ("decision_window_ns", 400.0),
             ("noise_comparator_mv", -1.0)]
    for key, value in cases:
        params = ideal()
        params[key] = value
        with pytest.raises(ValueError, match=key):
            model.load_parameters(params)
    params = ideal()
    params["spare"] = 1.0
    with pytest.raises(ValueError, match="spare"):
        model.load_parameters(params)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text(IDEAL.read_text()[:200])
    with pytest.raises(ValueError, match="not JSON"):
        model.load_parameters(path)
    with pytest.raises(ValueError, match="does not exist"):
        model.load_parameters(tmp_path / "absent.json")


def test_model_refuses_a_short_parameter_file(tmp_path):
    image = model.compile_bench(tmp_path)
    flat = tmp_path / "flat.txt"
    model.write_parameters(ideal(), flat)
    lines = flat.read_text().splitlines()
    flat.write_text("\n".join(lines[:40]) + "\n")
    listing = tmp_path / "list.txt"
    listing.write_text("conversions 1\n0.1 16 8 0 0 0\n")
    result = subprocess.run(["vvp", "-n", str(image), f"+model_parameters={flat}", "+model_seed=1",
                             f"+conversions={listing}", f"+codes={tmp_path / 'codes.txt'}"],
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "missing or not a number" in result.stdout + result.stderr


# Driver failures

def test_bad_conversions_fail(tmp_path):
    good = dict(vin=0.1, gtrim=16, otrim=8, ext=False, forced=None)
    for key, value in (("gtrim", 32), ("otrim", -1), ("ext", 1), ("forced", 2), ("vin", "0.1")):
        with pytest.raises(ValueError, match=key):
            model.convert(ideal(), [dict(good, **{key: value})], tmp_path, 1)
    with pytest.raises(ValueError, match="seed"):
        model.convert(ideal(), [good], tmp_path, 0)


def test_compile_error_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module adc_model_bench; initial x = ; endmodule\n")
    monkeypatch.setattr(model, "SOURCES", [broken])
    with pytest.raises(RuntimeError, match="iverilog failed"):
        model.convert(ideal(), [dict(vin=0.1, gtrim=16, otrim=8, ext=False, forced=None)],
                      tmp_path, 1)


def test_code_file_faults_fail(tmp_path):
    path = tmp_path / "codes.txt"
    with pytest.raises(RuntimeError, match="no code file"):
        model._parse_codes(path, 1)
    path.write_text("code 0 512 16384\nconversions 1\n")
    assert model._parse_codes(path, 1) == [(512, 16384)]
    with pytest.raises(RuntimeError, match="1 codes for 2"):
        model._parse_codes(path, 2)
    path.write_text("code 0 512 16384\n")
    with pytest.raises(RuntimeError, match="did not finish"):
        model._parse_codes(path, 1)
    path.write_text("code 0 512 16384\ncode 0 x 1\nconversions 2\n")
    with pytest.raises(RuntimeError, match="unparsed"):
        model._parse_codes(path, 2)


# Conversions on the model

def test_conversions_match_the_reference(tmp_path):
    conversions = []
    for vin in (codes.bin_centre(3), -0.31, 0.0, 0.123, 0.77, 0.85, -0.85):
        conversions.append(dict(vin=vin, gtrim=16, otrim=8, ext=False, forced=None))
    for vin, forced in ((0.15, 0), (0.15, 1), (-0.2, -1), (0.3, None)):
        conversions.append(dict(vin=vin, gtrim=16, otrim=8, ext=True, forced=forced))
    found = model.convert(ideal(), conversions, tmp_path, 1)
    print(found, flush=True)
    for conversion, code in zip(conversions, found):
        bits = codes.EXT_BITS if conversion["ext"] else codes.BITS
        decisions = codes.convert(conversion["vin"], bits=bits, forced=conversion["forced"])
        assert code == codes.assemble(decisions, bits=bits), conversion
    assert found[5] == 1023 and found[6] == 0


def test_offset_trim_moves_the_extended_code(tmp_path):
    # Code 15 adds 7 x 0.78125 mV on r1, which is 7 quarter LSB at the input, 56 extended LSB.
    conversions = [dict(vin=0.0001, gtrim=16, otrim=otrim, ext=True, forced=None)
                   for otrim in (8, 15, 0)]
    middle, high, low = model.convert(ideal(), conversions, tmp_path, 1)
    print(middle, high, low, flush=True)
    assert high - middle == pytest.approx(56, abs=1)
    assert middle - low == pytest.approx(64, abs=1)


def test_tester_procedure_runs_on_the_model(tmp_path):
    plan = trim.plan()
    found = model.convert(ideal(), [dict(conversion, ext=True) for conversion in plan], tmp_path, 1)
    chosen = trim.choose(plan, found)
    print(f"codes {found}, chosen {chosen}", flush=True)
    assert chosen["otrim"] == 8
    assert abs(chosen["gain_root"] - 16) <= 1


# Code density

def test_code_density_known_histogram():
    # Inner codes hold 90 hits, 10 on average
    counts = np.array([50, 10, 10, 15, 10, 5, 10, 13, 2, 15, 40])
    dnl, inl = model.code_density(counts)
    assert dnl.size == 9 and inl.size == 10
    assert dnl[0] == pytest.approx(0.0)
    assert dnl[2] == pytest.approx(0.5)
    assert dnl[7] == pytest.approx(-0.8)
    assert inl[0] == 0 and inl[-1] == 0
    assert inl[3] == pytest.approx(0.5)
    assert inl[8] == pytest.approx(-0.5)
    assert model.worst(dnl) == pytest.approx(0.8)
    assert model.worst(inl) == pytest.approx(0.5)
    reversed_dnl, _ = model.code_density(counts[::-1])
    assert model.worst(reversed_dnl) == pytest.approx(0.8)
    assert model.worst([0.3, -0.7]) == model.worst([-0.7, 0.3]) == pytest.approx(0.7)


def test_code_density_bad_input_fails():
    with pytest.raises(ValueError):
        model.code_density([1, 2, 3])
    with pytest.raises(ValueError):
        model.code_density([5, 0, 0, 5])
    with pytest.raises(ValueError):
        model.code_density([1.5, 2, 3, 4])
    with pytest.raises(ValueError):
        model.worst([])


def test_ideal_histogram(tmp_path):
    result = model.histogram(ideal(), 16, 8, tmp_path, 1, HITS)
    print(f"ideal: DNL {result['dnl_max']:.3f}, INL {result['inl_max']:.3f} LSB, "
          f"{result['missing_codes']} missing", flush=True)
    assert result["conversions"] >= HITS * 1024
    assert result["missing_codes"] == 0
    assert result["dnl_max"] < 0.01
    assert result["inl_max"] < 0.01


def test_low_gain_misses_a_code(tmp_path):
    # At G = 1.99 the first residue falls 0.5% short, so the major transition at mid scale
    # loses a code (DNL -1), as the static analysis says.
    params = ideal()
    params["gain"] = [1.99] * 32
    result = model.histogram(params, 16, 8, tmp_path, 1, HITS)
    print(f"gain 1.99: DNL {result['dnl_max']:.3f} LSB, {result['missing_codes']} missing",
          flush=True)
    assert np.array_equal(result["counts"], static_counts(params))
    assert result["missing_codes"] >= 1
    assert result["dnl_max"] >= 0.8


def test_threshold_inside_redundancy(tmp_path):
    # Thresholds of +-0.35 V keep every residue within +-Vref, so no code is missing. Only
    # the last decision has no later cycle to correct it, which leaves about 0.31 LSB of DNL.
    params = ideal()
    params["threshold_hi_mv"], params["threshold_lo_mv"] = 350.0, -350.0
    result = model.histogram(params, 16, 8, tmp_path, 1, HITS)
    print(f"thresholds 0.35 V: DNL {result['dnl_max']:.3f} LSB, {result['missing_codes']} missing",
          flush=True)
    assert np.array_equal(result["counts"], static_counts(params))
    assert result["missing_codes"] == 0
    assert 0.2 < result["dnl_max"] < 0.8


def test_threshold_beyond_redundancy(tmp_path):
    # Above Vref/2 the residue of a zero decision leaves +-Vref and codes go missing.
    params = ideal()
    params["threshold_hi_mv"], params["threshold_lo_mv"] = 450.0, -450.0
    result = model.histogram(params, 16, 8, tmp_path, 1, HITS)
    print(f"thresholds 0.45 V: {result['missing_codes']} missing", flush=True)
    assert np.array_equal(result["counts"], static_counts(params))
    assert result["missing_codes"] > 100


def test_non_ideal_figures_match_the_analysis(tmp_path):
    params = ideal()
    params.update(sample_gain=0.999, cycle_offset_mv=0.4, hold_step_mv=[0.1, -0.02, -0.1],
                  settling_linear=1e-3, settling_quadratic=2e-3, threshold_hi_mv=-30.0,
                  threshold_lo_mv=20.0, decision_tau_ns=1.0, decision_offset_ns=1.5,
                  decision_window_ns=3.0)
    found = model.convert(params, [dict(vin=float(vin), gtrim=3, otrim=14, ext=False, forced=None)
                                   for vin in model.ramp_inputs(1)], tmp_path, 1)
    expected = model.static_codes(params, 3, 14, model.ramp_inputs(1))
    assert np.array_equal(found, expected)


# Spectrum

def test_sndr_of_two_tones():
    count = 4096
    phase = 2 * np.pi * np.arange(count) / count
    signal = np.sin(17 * phase + 0.3) + 0.01 * np.sin(51 * phase)
    assert model.sndr(signal, 17) == pytest.approx(40.0, abs=1e-6)
    signal = 0.5 * np.sin(17 * phase) + 0.01 * np.sin(51 * phase)
    assert model.sndr(signal, 17) == pytest.approx(20 * math.log10(50), abs=1e-6)
    with pytest.raises(ValueError):
        model.sndr(signal, 2048)
    with pytest.raises(ValueError):
        model.sndr(np.sin(17 * phase), 17.0)


def test_sndr_of_sine_and_noise():
    count = 2**16
    rng = np.random.default_rng(7)
    amplitude, sigma = 0.75, 1.0e-3
    signal = amplitude * np.sin(2 * np.pi * 263 * np.arange(count) / count) + rng.normal(0, sigma, count)
    expected = 10 * math.log10(amplitude**2 / 2 / sigma**2)
    assert model.sndr(signal, 263) == pytest.approx(expected, abs=0.1)


def test_tone_is_prime_and_coherent():
    assert model.tone_cycles(4096) == 17
    assert model.tone_cycles(65536) == 263
    inputs, cycles, amplitude = model.tone_inputs(4096)
    assert cycles == 17 and np.max(np.abs(inputs)) <= amplitude < model.VREF
    with pytest.raises(ValueError):
        model.tone_inputs(2048)


def test_ideal_spectrum(tmp_path):
    result = model.spectrum(ideal(), 16, 8, tmp_path, 1, 4096)
    print(f"ideal: SNDR {result['sndr_db']:.2f} dB at {result['frequency']:.1f} Hz", flush=True)
    expected = IDEAL_SNDR - model.TONE_BACKOFF_DB
    assert result["sndr_db"] == pytest.approx(expected, abs=0.3)


def test_sample_noise_lowers_sndr(tmp_path):
    # One LSB rms at the sample adds 12 times the quantization noise power.
    params = ideal()
    params["noise_sample_mv"] = codes.LSB * 1e3
    first = model.spectrum(params, 16, 8, tmp_path / "first", 3, 4096)
    again = model.spectrum(params, 16, 8, tmp_path / "again", 3, 4096)
    other = model.spectrum(params, 16, 8, tmp_path / "other", 4, 4096)
    expected = IDEAL_SNDR - model.TONE_BACKOFF_DB - 10 * math.log10(13)
    print(f"1 LSB sample noise: SNDR {first['sndr_db']:.2f} dB, expected {expected:.2f}",
          flush=True)
    assert first["sndr_db"] == pytest.approx(expected, abs=0.5)
    assert np.array_equal(first["codes"], again["codes"])
    assert not np.array_equal(first["codes"], other["codes"])


# Logic bench

def test_logic_bench(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py")],
                            capture_output=True, text=True, env={"SIGNOFF_DIR": str(tmp_path),
                                                                 "PATH": "/usr/local/bin:/usr/bin:/bin"})
    print(result.stdout, result.stderr, flush=True)
    assert result.returncode == 0
    assert "\nfailures = 0\n" in result.stdout
    assert "\nunknown_outputs = 0\n" in result.stdout
    log = (tmp_path / "model_bench.log").read_text()
    assert log.count("\ncode ") >= 50
