"""Real-number model driver"""

import json
import math
import re
import subprocess
from pathlib import Path

import numpy as np

from adctools.codes import BITS, LSB, VREF

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "sequencer.sv",
           ROOT / "model" / "adc_core_model.sv",
           ROOT / "model" / "adc_model_bench.sv"]
TOP = "adc_model_bench"

CLOCK = 3.0e6
SAMPLE_RATE = 250.0e3
HALF_PERIOD_NS = 0.5e9 / CLOCK
CODES = 2**BITS
GAIN_CODES = 32
OFFSET_CODES = 16

# Parameter keys: scalars, and lists with their lengths
TEXT_KEYS = ("corner", "source")
SCALAR_KEYS = ("vref", "sample_gain", "cycle_offset_mv", "threshold_hi_mv", "threshold_lo_mv",
               "settling_linear", "settling_quadratic", "noise_sample_mv", "noise_residue_mv",
               "noise_comparator_mv", "decision_tau_ns", "decision_offset_ns", "decision_window_ns")
LIST_KEYS = {"gain": GAIN_CODES, "first_offset_mv": OFFSET_CODES, "hold_step_mv": 3}
NOISE_KEYS = ("noise_sample_mv", "noise_residue_mv", "noise_comparator_mv")
HOLD_NAMES = ("minus", "zero", "plus")

# Histogram ramp beyond full scale, in LSB on each side
RAMP_MARGIN = 8
# Tone of the spectrum
TONE = 1.0e3
TONE_BACKOFF_DB = 0.1
TONE_PHASE = 0.3
LEAST_SAMPLES = 4096


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"model parameter {where} is {value!r}, not a number")
    if not math.isfinite(value):
        raise ValueError(f"model parameter {where} is {value!r}, not a finite number")
    return float(value)


def check_parameters(params):
    """Return a checked copy of a parameter dict, raising ValueError with the reason."""
    if not isinstance(params, dict):
        raise ValueError(f"model parameters are a {type(params).__name__}, not a JSON object")
    known = set(TEXT_KEYS) | set(SCALAR_KEYS) | set(LIST_KEYS)
    missing = [key for key in (*TEXT_KEYS, *SCALAR_KEYS, *LIST_KEYS) if key not in params]
    if missing:
        raise ValueError(f"model parameters lack {', '.join(missing)}")
    unknown = sorted(set(params) - known)
    if unknown:
        raise ValueError(f"model parameters have unknown keys {', '.join(unknown)}")

    checked = {}
    for key in TEXT_KEYS:
        if not isinstance(params[key], str) or not params[key].strip():
            raise ValueError(f"model parameter {key} is {params[key]!r}, not a name")
        checked[key] = params[key]
    for key in SCALAR_KEYS:
        checked[key] = _number(params[key], key)
    for key, length in LIST_KEYS.items():
        values = params[key]
        if not isinstance(values, list) or len(values) != length:
            raise ValueError(f"model parameter {key} must be a list of {length} numbers")
        checked[key] = [_number(value, f"{key}[{index}]") for index, value in enumerate(values)]

    # Values that the model's equations cannot take
    if checked["vref"] <= 0 or checked["sample_gain"] <= 0:
        raise ValueError("model parameters vref and sample_gain must be positive")
    if min(checked["gain"]) <= 1:
        raise ValueError("every residue gain must be above 1")
    for key in NOISE_KEYS + ("decision_tau_ns", "decision_offset_ns", "settling_linear",
                             "settling_quadratic"):
        if checked[key] < 0:
            raise ValueError(f"model parameter {key} is negative")
    if not 0 < checked["decision_window_ns"] < HALF_PERIOD_NS:
        raise ValueError(f"decision_window_ns must lie between 0 and the {HALF_PERIOD_NS:.1f} ns "
                         "of phi1, where the decision drives the next amplify phase")
    return checked


def load_parameters(source):
    """Return checked parameters from a JSON file path or from a dict."""
    if isinstance(source, dict):
        return check_parameters(source)
    path = Path(source)
    try:
        params = json.loads(path.read_text())
    except FileNotFoundError:
        raise ValueError(f"model parameter file {path} does not exist") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"model parameter file {path} is not JSON: {error}") from None
    try:
        return check_parameters(params)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


def write_parameters(params, path):
    """Write the flat parameter file that adc_core_model reads, in its order."""
    params = check_parameters(params)
    lines = [f"vref {params['vref']!r}", f"sample_gain {params['sample_gain']!r}"]
    lines += [f"gain_{code} {value!r}" for code, value in enumerate(params["gain"])]
    lines += [f"first_offset_mv_{code} {value!r}"
              for code, value in enumerate(params["first_offset_mv"])]
    lines.append(f"cycle_offset_mv {params['cycle_offset_mv']!r}")
    lines += [f"hold_step_mv_{name} {value!r}"
              for name, value in zip(HOLD_NAMES, params["hold_step_mv"])]
    for key in ("threshold_hi_mv", "threshold_lo_mv", "settling_linear", "settling_quadratic",
                *NOISE_KEYS, "decision_tau_ns", "decision_offset_ns", "decision_window_ns"):
        lines.append(f"{key} {params[key]!r}")
    lines.append("end")
    Path(path).write_text("\n".join(lines) + "\n")


def _conversion_line(index, conversion):
    if not isinstance(conversion, dict):
        raise ValueError(f"conversion {index} is not a dict")
    missing = [key for key in ("vin", "gtrim", "otrim", "ext", "forced") if key not in conversion]
    if missing:
        raise ValueError(f"conversion {index} lacks {', '.join(missing)}")
    vin = _number(conversion["vin"], f"vin of conversion {index}")
    gtrim, otrim = conversion["gtrim"], conversion["otrim"]
    if not isinstance(gtrim, int) or isinstance(gtrim, bool) or not 0 <= gtrim < GAIN_CODES:
        raise ValueError(f"conversion {index} has gtrim {gtrim!r}")
    if not isinstance(otrim, int) or isinstance(otrim, bool) or not 0 <= otrim < OFFSET_CODES:
        raise ValueError(f"conversion {index} has otrim {otrim!r}")
    if not isinstance(conversion["ext"], bool):
        raise ValueError(f"conversion {index} has ext {conversion['ext']!r}, not a bool")
    forced = conversion["forced"]
    force_pins = {None: (0, 0), 1: (1, 1), 0: (1, 0), -1: (1, 3)}
    if isinstance(forced, bool) or forced not in force_pins:
        raise ValueError(f"conversion {index} has forced {forced!r}, not None, -1, 0 or +1")
    force_en, force_d = force_pins[forced]
    return f"{vin!r} {gtrim} {otrim} {int(conversion['ext'])} {force_en} {force_d}"


def compile_bench(folder):
    """Compile the model bench with Icarus into folder and return the image path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / TOP
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", str(image),
                             *map(str, SOURCES)], capture_output=True, text=True)
    (folder / "compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.exists():
        raise RuntimeError(f"iverilog failed ({result.returncode}):\n{result.stdout}{result.stderr}")
    return image


def _parse_codes(path, count):
    if not path.exists():
        raise RuntimeError(f"the model bench wrote no code file {path}")
    pairs = []
    closing = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        code = re.fullmatch(r"code (\d+) (\d+) (\d+)", line)
        end = re.fullmatch(r"conversions (\d+)", line)
        if code and closing is None:
            if int(code.group(1)) != len(pairs):
                raise RuntimeError(f"{path}:{number}: code {code.group(1)} out of order")
            pairs.append((int(code.group(2)), int(code.group(3))))
        elif end and closing is None:
            closing = int(end.group(1))
        else:
            raise RuntimeError(f"{path}:{number}: unparsed line {line!r}")
    if closing is None:
        raise RuntimeError(f"{path} has no closing count: the bench did not finish")
    if closing != len(pairs) or len(pairs) != count:
        raise RuntimeError(f"the model gave {len(pairs)} codes for {count} conversions")
    return pairs


def run(params, conversions, folder, seed, image=None):
    """Run conversions in one Icarus run and return (dout, dout_ext) pairs.

    image is a bench that compile_bench has already made, which saves the
    compile when many short runs share one.
    """
    folder = Path(folder)
    if isinstance(seed, bool) or not isinstance(seed, int) or not 0 < seed < 2**31:
        raise ValueError(f"seed {seed!r} is not a positive 32-bit integer")
    if not conversions:
        raise ValueError("no conversions to run")
    lines = [_conversion_line(index, conversion) for index, conversion in enumerate(conversions)]

    if image is None:
        image = compile_bench(folder)
    folder.mkdir(parents=True, exist_ok=True)
    parameter_path = folder / "model_parameters.txt"
    list_path = folder / "conversions.txt"
    codes_path = folder / "codes.txt"
    write_parameters(load_parameters(params), parameter_path)
    list_path.write_text(f"conversions {len(lines)}\n" + "\n".join(lines) + "\n")
    codes_path.unlink(missing_ok=True)

    result = subprocess.run(["vvp", "-n", str(image), f"+model_parameters={parameter_path}",
                             f"+model_seed={seed}", f"+conversions={list_path}",
                             f"+codes={codes_path}"], capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"fatal|error", result.stdout + result.stderr, re.I):
        raise RuntimeError(f"vvp failed ({result.returncode}):\n{result.stdout}{result.stderr}")
    if not re.search(rf"^adc_model_bench: {len(lines)} conversions", result.stdout, re.M):
        raise RuntimeError(f"the model bench did not report its {len(lines)} conversions")
    return _parse_codes(codes_path, len(lines))


def convert(params, conversions, folder, seed, image=None):
    """Return the code of each conversion: dout, or dout_ext for an extended one."""
    pairs = run(params, conversions, folder, seed, image)
    return [extended if conversion["ext"] else code
            for conversion, (code, extended) in zip(conversions, pairs)]


def static_codes(params, gtrim, otrim, inputs):
    """Return the codes of normal conversions from the model's equations without noise.

    This is the analysis that the Icarus model must agree with: the same
    residues, offsets, settling, hold steps, thresholds and decision window,
    worked out in numpy for many inputs at once.
    """
    params = check_parameters(params)
    gain = params["gain"][gtrim]
    vref = params["vref"]
    hold = np.array(params["hold_step_mv"]) * 1e-3
    high, low = params["threshold_hi_mv"] * 1e-3, params["threshold_lo_mv"] * 1e-3
    tau, delay, window = (params["decision_tau_ns"], params["decision_offset_ns"],
                          params["decision_window_ns"])

    def decided(overdrive):
        with np.errstate(divide="ignore"):
            time = np.maximum(delay + tau * np.log(1.0 / np.where(overdrive > 0, overdrive, 0.0)), 0)
        return (overdrive > 0) & (time <= window)

    residue = params["sample_gain"] * np.asarray(inputs, dtype=float)
    total = np.zeros(residue.shape, dtype=np.int64)
    level = None
    for cycle in range(BITS):
        # Decision at the end of the amplify phase, before its hold step
        plus, minus = decided(residue - high), decided(low - residue)
        decision = np.where(plus & ~minus, 1, 0) - np.where(minus & ~plus, 1, 0)
        total = 2 * total + decision
        if cycle == BITS - 1:
            break

        # Hold step of the last amplify phase, then amplify and settle
        if level is not None:
            residue = residue + hold[level + 1]
        offset = params["first_offset_mv"][otrim] if cycle == 0 else params["cycle_offset_mv"]
        target = gain * residue - decision * (gain - 1.0) * vref + offset * 1e-3
        step = target - residue
        residue = target - step * (params["settling_linear"]
                                   + params["settling_quadratic"] * np.abs(step))
        level = decision
    return np.clip((total + CODES) >> 1, 0, CODES - 1)


def code_density(counts):
    """Return DNL and end-point INL in LSB from the hits of each code of a ramp.

    The end codes take the over-range and are left out. dnl[k] belongs to code
    k + 1, and inl[k] to the transition into code k + 1, from code 1 to code
    2^N - 1, so the first and last INL are zero by the end-point line.
    """
    counts = np.asarray(counts)
    if counts.ndim != 1 or counts.size < 4:
        raise ValueError("a code histogram needs at least four codes")
    if not np.issubdtype(counts.dtype, np.integer) or np.any(counts < 0):
        raise ValueError("code hits must be counts")
    inner = counts[1:-1].astype(float)
    mean = inner.mean()
    if mean <= 0:
        raise ValueError("no hits inside the end codes")
    dnl = inner / mean - 1
    inl = np.concatenate(([0.0], np.cumsum(dnl)))
    inl[-1] = 0.0
    return dnl, inl


def worst(values):
    """Return the largest magnitude of an array."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("nothing to judge")
    return float(np.max(np.abs(values)))


def ramp_inputs(hits):
    """Return the slow ramp inputs that give about hits per code."""
    if isinstance(hits, bool) or not isinstance(hits, int) or hits < 1:
        raise ValueError(f"hits {hits!r} is not a positive count")
    span = (CODES + 2 * RAMP_MARGIN) * LSB
    count = hits * (CODES + 2 * RAMP_MARGIN)
    return -span / 2 + (np.arange(count) + 0.5) * span / count


def histogram(params, gtrim, otrim, folder, seed, hits):
    """Run a code-density test and return end-point DNL and INL in LSB."""
    inputs = ramp_inputs(hits)
    conversions = [dict(vin=float(vin), gtrim=gtrim, otrim=otrim, ext=False, forced=None)
                   for vin in inputs]
    found = np.array(convert(params, conversions, folder, seed))
    counts = np.bincount(found, minlength=CODES)
    if counts.size != CODES:
        raise RuntimeError(f"a code above {CODES - 1} came out of the model")
    dnl, inl = code_density(counts)
    return dict(dnl=dnl, inl=inl, inl_fit="end-point", dnl_max=worst(dnl), inl_max=worst(inl),
                missing_codes=int(np.count_nonzero(counts == 0)), counts=counts,
                conversions=len(conversions), hits=hits)


def _is_prime(number):
    return number > 1 and all(number % factor for factor in range(2, math.isqrt(number) + 1))


def tone_cycles(samples, frequency=TONE, rate=SAMPLE_RATE):
    """Return the prime number of cycles nearest to frequency in a record of samples."""
    target = frequency * samples / rate
    candidates = [n for n in range(2, samples // 2) if _is_prime(n)]
    if not candidates:
        raise ValueError(f"no prime cycle count below {samples // 2}")
    return min(candidates, key=lambda n: (abs(n - target), n))


def sndr(signal, cycles):
    """Return the SNDR in dB of a coherent tone of cycles periods in a record."""
    signal = np.asarray(signal, dtype=float)
    if signal.ndim != 1 or signal.size < 8 or not np.all(np.isfinite(signal)):
        raise ValueError("a spectrum needs a finite record of at least 8 samples")
    count = signal.size
    if isinstance(cycles, bool) or not isinstance(cycles, int) or not 0 < cycles < count // 2:
        raise ValueError(f"tone of {cycles!r} cycles in {count} samples")

    # One-sided power, each bin weighted so that the sum is the record's power
    power = np.abs(np.fft.rfft(signal - signal.mean())) ** 2
    weight = np.full(power.size, 2.0)
    weight[0] = 0.0
    if count % 2 == 0:
        weight[-1] = 1.0
    power *= weight
    tone = power[cycles]
    rest = power.sum() - tone
    if tone <= 0 or rest <= 0:
        raise ValueError("the record has no tone or no noise to compare")
    return float(10 * math.log10(tone / rest))


def tone_inputs(samples):
    """Return the inputs and cycle count of the spectrum's tone."""
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < LEAST_SAMPLES:
        raise ValueError(f"a spectrum needs at least {LEAST_SAMPLES} samples, not {samples!r}")
    cycles = tone_cycles(samples)
    amplitude = VREF * 10 ** (-TONE_BACKOFF_DB / 20)
    inputs = amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples + TONE_PHASE)
    return inputs, cycles, amplitude


def spectrum(params, gtrim, otrim, folder, seed, samples):
    """Run a coherent tone and return its SNDR in dB."""
    inputs, cycles, amplitude = tone_inputs(samples)
    conversions = [dict(vin=float(vin), gtrim=gtrim, otrim=otrim, ext=False, forced=None)
                   for vin in inputs]
    found = np.array(convert(params, conversions, folder, seed))
    return dict(sndr_db=sndr(found.astype(float), cycles), cycles=cycles,
                frequency=cycles * SAMPLE_RATE / samples, amplitude=amplitude, samples=samples,
                codes=found)
