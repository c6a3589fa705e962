"""Long records on the model"""

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from adctools import model  # noqa: E402


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", default=str(ROOT / "tests" / "cases" / "model_ideal.json"))
    parser.add_argument("--output", default=str(ROOT / "build" / "model"))
    parser.add_argument("--gtrim", type=int, default=16)
    parser.add_argument("--otrim", type=int, default=8)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--hits", type=int, default=64)
    parser.add_argument("--samples", type=int, default=65536)
    arguments = parser.parse_args()

    output = Path(arguments.output)
    output.mkdir(parents=True, exist_ok=True)
    params = model.load_parameters(arguments.parameters)
    print(f"records: parameters {arguments.parameters} (corner {params['corner']}, "
          f"source {params['source']}), gtrim {arguments.gtrim}, otrim {arguments.otrim}, "
          f"seed {arguments.seed}", flush=True)

    # Code density
    print(f"records: histogram of {arguments.hits} hits a code", flush=True)
    start = child_seconds()
    histogram = model.histogram(params, arguments.gtrim, arguments.otrim, output / "histogram",
                                arguments.seed, arguments.hits)
    histogram_seconds = child_seconds() - start
    np.savetxt(output / "histogram" / "counts.txt", histogram["counts"], fmt="%d")
    np.savetxt(output / "histogram" / "dnl.txt", histogram["dnl"], fmt="%.5f")
    np.savetxt(output / "histogram" / "inl.txt", histogram["inl"], fmt="%.5f")

    # Spectrum
    print(f"records: spectrum of {arguments.samples} samples", flush=True)
    start = child_seconds()
    spectrum = model.spectrum(params, arguments.gtrim, arguments.otrim, output / "spectrum",
                              arguments.seed, arguments.samples)
    spectrum_seconds = child_seconds() - start
    np.savetxt(output / "spectrum" / "output_codes.txt", spectrum["codes"], fmt="%d")

    lines = [
        f"parameters = {arguments.parameters}",
        f"corner = {params['corner']}",
        f"source = {params['source']}",
        f"histogram_conversions = {histogram['conversions']}",
        f"dnl_max_lsb = {histogram['dnl_max']:.4f}",
        f"inl_max_lsb = {histogram['inl_max']:.4f}",
        f"inl_fit = {histogram['inl_fit']}",
        f"missing_codes = {histogram['missing_codes']}",
        f"histogram_cpu_s = {histogram_seconds:.1f}",
        f"spectrum_samples = {spectrum['samples']}",
        f"tone_hz = {spectrum['frequency']:.2f}",
        f"tone_cycles = {spectrum['cycles']}",
        f"sndr_db = {spectrum['sndr_db']:.2f}",
        f"spectrum_cpu_s = {spectrum_seconds:.1f}",
    ]
    (output / "records.txt").write_text("\n".join(lines) + "\n")
    for line in lines:
        print(line)


if __name__ == "__main__":
    main()
