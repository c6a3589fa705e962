"""Long records on the model"""

import argparse
import math
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from adctools import model, modelparams, trim  # noqa: E402

FULL_SCALE_CODES = model.CODES / 2
LINEARITY_FILE = "linearity.txt"
SPECTRUM_FILE = "spectrum.txt"

# Header keys that every record file must carry
LINEARITY_KEYS = ("run", "parameters", "corner", "source", "seed", "gtrim", "otrim", "hits",
                  "conversions", "inl_fit", "dnl_max_lsb", "inl_max_lsb", "missing_codes")
SPECTRUM_KEYS = ("run", "parameters", "corner", "source", "seed", "gtrim", "otrim", "samples",
                 "sample_rate_hz", "tone_bin", "tone_hz", "sndr_db")
HEADER_LINE = re.compile(r"# ([a-z_]+) = (.+)")


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_name():
    """Return the default run name from the checked-out commit."""
    try:
        commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--", "model",
                                  "adctools", "rtl"], capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise RuntimeError(f"no commit to name the run by ({error}); give --run") from None
    return f"model records of {commit}" + (" with local changes" if changes else "")


def spectrum_dbfs(codes):
    """Return the one-sided power of each bin from 1 to N/2 in dBFS.

    0 dBFS is the power of a sine of 512 codes peak, and the bins add up to
    the power of the record less its mean. Bins with no power at all are
    given -300 dBFS so that the file holds finite numbers only.
    """
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 8 or codes.size % 2 or not np.all(np.isfinite(codes)):
        raise ValueError("a spectrum needs a finite record of an even count of at least 8 samples")
    count = codes.size
    power = np.abs(np.fft.rfft(codes - codes.mean()))[1:] ** 2 / count**2
    power[:-1] *= 2
    full_scale = FULL_SCALE_CODES**2 / 2
    return 10 * np.log10(np.maximum(power / full_scale, 1e-30))


def sndr_from_dbfs(dbfs, tone_bin):
    """Return the SNDR in dB of bins 1 to N/2 in dBFS with the tone at tone_bin."""
    dbfs = np.asarray(dbfs, dtype=float)
    if not 1 <= tone_bin <= dbfs.size:
        raise ValueError(f"tone bin {tone_bin} outside bins 1 to {dbfs.size}")
    power = 10 ** (dbfs / 10)
    tone = power[tone_bin - 1]
    return float(10 * math.log10(tone / (power.sum() - tone)))


def sfdr_from_dbfs(dbfs, tone_bin):
    """Return the tone over the largest other bin in dB."""
    dbfs = np.asarray(dbfs, dtype=float)
    others = np.delete(dbfs, tone_bin - 1)
    return float(dbfs[tone_bin - 1] - others.max())


def _header(info, keys):
    missing = [key for key in keys if key not in info]
    if missing:
        raise ValueError(f"record header lacks {', '.join(missing)}")
    return [f"# {key} = {info[key]}" for key in keys]


def write_linearity(path, info, dnl, inl):
    """Write per-code DNL and INL, codes 1 to 1022, under a header of run facts."""
    dnl, inl = np.asarray(dnl, dtype=float), np.asarray(inl, dtype=float)
    if dnl.size != model.CODES - 2 or inl.size != model.CODES - 1:
        raise ValueError(f"{dnl.size} DNL and {inl.size} INL values for {model.CODES} codes")
    lines = ["# DNL and end-point INL on the real-number model, in LSB"]
    lines += _header(info, LINEARITY_KEYS)
    lines.append("# inl_lsb belongs to the transition into the code; that into 1023 is zero")
    lines.append("code dnl_lsb inl_lsb")
    lines += [f"{code} {dnl[code - 1]:.5f} {inl[code - 1]:.5f}" for code in range(1, model.CODES - 1)]
    Path(path).write_text("\n".join(lines) + "\n")


def write_spectrum(path, info, dbfs):
    """Write the power of bins 1 to N/2 in dBFS under a header of run facts."""
    dbfs = np.asarray(dbfs, dtype=float)
    if dbfs.size != int(info.get("samples", -1)) // 2:
        raise ValueError(f"{dbfs.size} bins for {info.get('samples')} samples")
    lines = ["# One-sided spectrum on the real-number model, bin width sample_rate_hz / samples"]
    lines += _header(info, SPECTRUM_KEYS)
    lines.append("bin dbfs")
    lines += [f"{index} {value:.2f}" for index, value in enumerate(dbfs, start=1)]
    Path(path).write_text("\n".join(lines) + "\n")


def _read(path, keys, columns):
    path = Path(path)
    if not path.exists():
        raise ValueError(f"record file {path} does not exist")
    info, rows, heading = {}, [], None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = HEADER_LINE.fullmatch(line)
        if heading is None and match:
            info[match.group(1)] = match.group(2)
        elif heading is None and line.startswith("#"):
            continue
        elif heading is None:
            heading = line.split()
            if heading != columns:
                raise ValueError(f"{path}:{number}: columns {line!r}, not {' '.join(columns)}")
        else:
            fields = line.split()
            try:
                values = [float(field) for field in fields]
            except ValueError:
                values = []
            if len(values) != len(columns) or not all(math.isfinite(value) for value in values):
                raise ValueError(f"{path}:{number}: unparsed line {line!r}")
            rows.append(values)
    missing = [key for key in keys if key not in info]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)} in its header")
    if heading is None or not rows:
        raise ValueError(f"{path} has no rows")
    return info, np.array(rows)


def read_linearity(path):
    """Return (header dict, codes, DNL, INL) from a linearity file."""
    info, rows = _read(path, LINEARITY_KEYS, ["code", "dnl_lsb", "inl_lsb"])
    codes = rows[:, 0].astype(int)
    if not np.array_equal(codes, np.arange(1, model.CODES - 1)):
        raise ValueError(f"{path} does not hold codes 1 to {model.CODES - 2} in order")
    return info, codes, rows[:, 1], rows[:, 2]


def read_spectrum(path):
    """Return (header dict, frequencies in Hz, dBFS) from a spectrum file."""
    info, rows = _read(path, SPECTRUM_KEYS, ["bin", "dbfs"])
    try:
        samples, rate = int(info["samples"]), float(info["sample_rate_hz"])
    except ValueError:
        raise ValueError(f"{path} has samples {info['samples']!r} and sample_rate_hz "
                         f"{info['sample_rate_hz']!r}") from None
    bins = rows[:, 0].astype(int)
    if not np.array_equal(bins, np.arange(1, samples // 2 + 1)):
        raise ValueError(f"{path} does not hold bins 1 to {samples // 2} in order")
    return info, bins * rate / samples, rows[:, 1]


def tester_codes(params, folder, seed):
    """Run the tester procedure's conversions on the model and return its chosen codes."""
    plan = trim.plan()
    conversions = [dict(conversion, ext=True) for conversion in plan]
    found = model.convert(params, conversions, folder, seed)
    return trim.report_and_choose(plan, found, "records")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", default=str(ROOT / "model" / "records" / "parameters_tt.json"))
    parser.add_argument("--output", default=str(ROOT / "build" / "model"))
    parser.add_argument("--summary", help="also write the summary to this file")
    parser.add_argument("--run", help="run name for the files and plots (default from the commit)")
    parser.add_argument("--gtrim", type=int, help="gain code instead of the procedure's")
    parser.add_argument("--otrim", type=int, help="offset code instead of the procedure's")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--hits", type=int, default=64)
    parser.add_argument("--samples", type=int, default=65536)
    arguments = parser.parse_args()
    sys.stdout.reconfigure(line_buffering=True)

    output = Path(arguments.output)
    output.mkdir(parents=True, exist_ok=True)
    params = model.load_parameters(arguments.parameters)
    run = arguments.run or run_name()
    parameter_name = Path(arguments.parameters).name
    print(f"records: {run}, parameters {arguments.parameters} (corner {params['corner']}, "
          f"source {params['source']}), seed {arguments.seed}")
    noise = modelparams.input_noise(params["noise_sample_mv"], params["noise_residue_mv"])
    print(f"records: input-referred thermal noise {noise:.3f} mV rms, an estimate from .noise")

    # Trim codes
    start = child_seconds()
    if arguments.gtrim is None and arguments.otrim is None:
        print("records: tester procedure on the model with these parameters and their noise")
        chosen = tester_codes(params, output / "tester", arguments.seed)
        gtrim, otrim, origin = chosen["gtrim"], chosen["otrim"], "tester procedure on this model"
    elif arguments.gtrim is not None and arguments.otrim is not None:
        gtrim, otrim, origin = arguments.gtrim, arguments.otrim, "given"
    else:
        parser.error("give both --gtrim and --otrim, or neither")
    tester_seconds = child_seconds() - start
    print(f"records: gtrim {gtrim}, otrim {otrim} ({origin}), gain {params['gain'][gtrim]:.6f}")

    # Code density
    print(f"records: histogram of {arguments.hits} hits a code")
    start = child_seconds()
    density = model.histogram(params, gtrim, otrim, output / "histogram", arguments.seed,
                              arguments.hits)
    histogram_seconds = child_seconds() - start
    np.savetxt(output / "histogram" / "counts.txt", density["counts"], fmt="%d")

    # Spectrum
    print(f"records: spectrum of {arguments.samples} samples")
    start = child_seconds()
    tone = model.spectrum(params, gtrim, otrim, output / "spectrum", arguments.seed,
                          arguments.samples)
    spectrum_seconds = child_seconds() - start
    np.savetxt(output / "spectrum" / "output_codes.txt", tone["codes"], fmt="%d")
    dbfs = spectrum_dbfs(tone["codes"])
    sfdr = sfdr_from_dbfs(dbfs, tone["cycles"])

    # Record files
    common = dict(run=run, parameters=parameter_name, corner=params["corner"],
                  source=params["source"], seed=arguments.seed, gtrim=gtrim, otrim=otrim)
    write_linearity(output / LINEARITY_FILE, dict(
        common, hits=arguments.hits, conversions=density["conversions"],
        inl_fit=density["inl_fit"], dnl_max_lsb=f"{density['dnl_max']:.4f}",
        inl_max_lsb=f"{density['inl_max']:.4f}", missing_codes=density["missing_codes"]),
        density["dnl"], density["inl"])
    write_spectrum(output / SPECTRUM_FILE, dict(
        common, samples=tone["samples"], sample_rate_hz=f"{model.SAMPLE_RATE:.0f}",
        tone_bin=tone["cycles"], tone_hz=f"{tone['frequency']:.2f}",
        sndr_db=f"{tone['sndr_db']:.2f}"), dbfs)
    print(f"records: wrote {output / LINEARITY_FILE} and {output / SPECTRUM_FILE}")

    lines = [
        f"run = {run}",
        f"parameters = {parameter_name}",
        f"corner = {params['corner']}",
        f"source = {params['source']}",
        f"seed = {arguments.seed}",
        f"noise_input_mv = {noise:.4f}",
        f"gtrim = {gtrim}",
        f"otrim = {otrim}",
        f"codes_from = {origin}",
        f"gain_error_pct = {trim.gain_error_pct(params['gain'][gtrim]):.4f}",
        f"histogram_conversions = {density['conversions']}",
        f"hits_per_code = {arguments.hits}",
        f"dnl_max_lsb = {density['dnl_max']:.4f}",
        f"inl_max_lsb = {density['inl_max']:.4f}",
        f"inl_fit = {density['inl_fit']}",
        f"missing_codes = {density['missing_codes']}",
        f"spectrum_samples = {tone['samples']}",
        f"tone_hz = {tone['frequency']:.2f}",
        f"tone_cycles = {tone['cycles']}",
        f"tone_amplitude_v = {tone['amplitude']:.4f}",
        f"sndr_db = {tone['sndr_db']:.2f}",
        f"sfdr_db = {sfdr:.2f}",
        f"tester_cpu_s = {tester_seconds:.1f}",
        f"histogram_cpu_s = {histogram_seconds:.1f}",
        f"spectrum_cpu_s = {spectrum_seconds:.1f}",
    ]
    (output / "records.txt").write_text("\n".join(lines) + "\n")
    for line in lines:
        print(line)

    # Committed summary
    if arguments.summary:
        summary = Path(arguments.summary)
        summary.parent.mkdir(parents=True, exist_ok=True)
        comment = [
            "# Long records on the real-number model",
            f"# Generated by `make model-records` (model/records.py) from {parameter_name}, "
            f"seed {arguments.seed}.",
            f"# The parameter file names its source as '{params['source']}'. Its noise figures "
            "are estimates from .noise.",
            "# The CPU seconds are those of the Icarus runs.",
        ]
        summary.write_text("\n".join(comment + lines) + "\n")
        print(f"records: wrote {summary}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"records: failed: {error}", file=sys.stderr)
        sys.exit(1)
