"""Datasheet plots from sign-off runs"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import loop_post  # noqa: E402
from adctools import loopgain  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
GAIN_LINE = re.compile(r"^trim_sweep: code\s+(\d+) gain ([0-9.]+)")


def trim_gains(log):
    """Return the residue gain of every gain code from a trim_sweep command log."""
    gains = {}
    for line in log.read_text().splitlines():
        match = GAIN_LINE.match(line)
        if match:
            gains[int(match.group(1))] = float(match.group(2))
    if sorted(gains) != list(range(32)):
        raise ValueError(f"{log} gives the gain of {len(gains)} codes, not 32")
    return [gains[code] for code in range(32)]


def plot_trim(runs, label, target):
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    found = 0
    for corner in CORNERS:
        log = runs / "trim_sweep" / corner / "command.log"
        if not log.exists():
            continue
        gains = np.array(trim_gains(log))
        axis.plot(range(32), (gains / 2 - 1) * 100, marker=".", label=corner)
        found += 1
    if not found:
        raise FileNotFoundError(f"no trim_sweep runs under {runs}")
    axis.axhline(0, color="grey", linewidth=0.5)
    axis.set_xlabel("gtrim code")
    axis.set_ylabel("gain error (%)")
    axis.set_title(f"Residue gain against gain code ({label})", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


def plot_loop(runs, label, target):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=100, sharex=True)
    found = 0
    for corner in CORNERS:
        folder = runs / "loop" / corner
        if not (folder / "loop_dm_v.txt").exists():
            continue
        frequency, gain = loop_post.loop_gain(folder, "dm", "amp")
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=corner)
        phase.semilogx(frequency, loopgain.phase_deg(gain), label=corner)
        found += 1
    if not found:
        raise FileNotFoundError(f"no loop runs under {runs}")
    magnitude.set_ylabel("|T| (dB)")
    magnitude.set_title(f"Loop gain in amplify ({label})", fontsize=9)
    magnitude.axhline(0, color="grey", linewidth=0.5)
    magnitude.legend(fontsize=7)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="the spec folder of a signoff run (BENCH/CORNER below it)")
    parser.add_argument("label", help="the run's name, printed on every plot")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "img")
    options = parser.parse_args()
    options.out.mkdir(parents=True, exist_ok=True)

    # Curves of the transistor-level runs
    plot_trim(options.runs, options.label, options.out / "gain_trim.png")
    plot_loop(options.runs, options.label, options.out / "loop_gain.png")


if __name__ == "__main__":
    main()
