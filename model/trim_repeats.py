"""Tester procedure repeats on the noisy model"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from adctools import model, trim  # noqa: E402

LIMIT_PCT = 0.08
YIELD = 0.99


def corner_errors(corners, gtrim):
    """Return the gain error in percent at each corner for one gain code."""
    return {name: trim.gain_error_pct(params["gain"][gtrim]) for name, params in corners.items()}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--typical", required=True, help="typical parameters, for the procedure")
    parser.add_argument("--corner", action="append", required=True,
                        help="parameters of a corner at which the chosen gain code is judged")
    parser.add_argument("--seeds", type=int, default=200)
    parser.add_argument("--repeats", type=int, nargs="+", default=[1, 2, 4, 8, 16, 32, 64])
    parser.add_argument("--output", default=str(ROOT / "build" / "model" / "trim_repeats"))
    parser.add_argument("--record", default=str(ROOT / "model" / "records" / "trim_repeats.txt"))
    arguments = parser.parse_args()

    typical = model.load_parameters(arguments.typical)
    corners = {}
    for path in arguments.corner:
        params = model.load_parameters(path)
        corners[params["corner"]] = params
    output = Path(arguments.output)
    image = model.compile_bench(output)
    print(f"trim_repeats: procedure on the typical model ({typical['source']}), "
          f"{arguments.seeds} seeds, judged at {', '.join(corners)}", flush=True)

    lines = [
        "# Tester procedure on the real-number model with noise",
        f"# Written by model/trim_repeats.py from {Path(arguments.typical).name} (procedure) and "
        + ", ".join(Path(path).name for path in arguments.corner) + " (judged).",
        f"# Each seed is one part's noise. A part passes when |gain/2 - 1| <= {LIMIT_PCT}% at every "
        "judged corner with the chosen gain code.",
        f"# noise of the typical model, estimates from .noise: {typical['noise_sample_mv']:.4f} mV rms "
        f"at the sample, {typical['noise_residue_mv']:.4f} mV rms on each residue",
        "repeats conversions seeds gtrim_min gtrim_max gtrim_mode otrim_min otrim_max "
        "worst_error_pct_99 pass_fraction",
    ]
    enough = None
    for repeats in arguments.repeats:
        conversions = [dict(conversion, ext=True) for conversion in trim.plan(repeats)]
        gains, offsets, worst = [], [], []
        for seed in range(1, arguments.seeds + 1):
            found = model.convert(typical, conversions, output / f"repeats_{repeats}", seed, image)
            chosen = trim.choose(trim.plan(repeats), found, repeats)
            gains.append(chosen["gtrim"])
            offsets.append(chosen["otrim"])
            worst.append(max(corner_errors(corners, chosen["gtrim"]).values()))
        worst = np.array(worst)
        passing = float(np.mean(worst <= LIMIT_PCT))
        values, counts = np.unique(gains, return_counts=True)
        line = (f"{repeats} {len(conversions)} {arguments.seeds} {min(gains)} {max(gains)} "
                f"{values[np.argmax(counts)]} {min(offsets)} {max(offsets)} "
                f"{np.percentile(worst, 99):.4f} {passing:.3f}")
        lines.append(line)
        print(f"trim_repeats: {repeats} repeats, {len(conversions)} conversions: gtrim "
              f"{min(gains)} to {max(gains)}, {passing * 100:.1f}% of parts within {LIMIT_PCT}%",
              flush=True)
        if enough is None and passing >= YIELD:
            enough = repeats
    if enough is None:
        lines.append(f"# no repeat count keeps {YIELD * 100:.0f}% of parts within {LIMIT_PCT}%")
    else:
        lines.append(f"# {enough} repeats of each setting keep {YIELD * 100:.0f}% of parts within "
                     f"{LIMIT_PCT}%: {6 * enough} conversions")

    record = Path(arguments.record)
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text("\n".join(lines) + "\n")
    print(f"trim_repeats: wrote {record}")


if __name__ == "__main__":
    main()
