"""Datasheet plots from sign-off runs"""

import argparse
import re
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import loop_post  # noqa: E402
import records  # noqa: E402
from adctools import loopgain  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]

# Limits drawn on the model plots, in LSB
DNL_LIMIT = 0.8
INL_STRETCH = 0.5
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


def model_title(axis, what, info, label):
    axis.set_title(f"{what}, {info['run']}\n{textwrap.fill(label, 72)}\n"
                   f"{info['parameters']}, seed {info['seed']}, gtrim {info['gtrim']}, "
                   f"otrim {info['otrim']}", fontsize=7)


def plot_linearity(folder, label, dnl_target, inl_target):
    info, codes, dnl, inl = records.read_linearity(folder / records.LINEARITY_FILE)
    for values, limit, span, what, note, target in (
            (dnl, DNL_LIMIT, 1.2, "DNL", f"largest {info['dnl_max_lsb']} LSB, "
             f"{info['missing_codes']} missing codes, {info['hits']} hits a code", dnl_target),
            (inl, INL_STRETCH, 1.0, "End-point INL", f"largest {info['inl_max_lsb']} LSB, "
             f"stretch limit {INL_STRETCH} LSB", inl_target)):
        figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
        axis.plot(codes, values, linewidth=0.6)
        for level in (limit, -limit):
            axis.axhline(level, color="red", linewidth=0.6, linestyle="--")
        axis.set_xlim(0, 1023)
        axis.set_ylim(-span, span)
        axis.set_xlabel("code")
        axis.set_ylabel(f"{what.split()[-1]} (LSB)")
        axis.text(0.01, 0.96, note, transform=axis.transAxes, fontsize=7,
                  verticalalignment="top")
        model_title(axis, what, info, label)
        axis.grid(alpha=0.3)
        figure.tight_layout()
        figure.savefig(target)
        plt.close(figure)
        print(f"wrote {target}")


def plot_spectrum(folder, label, target):
    info, frequency, dbfs = records.read_spectrum(folder / records.SPECTRUM_FILE)
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.semilogx(frequency, dbfs, linewidth=0.4)
    axis.set_xlim(frequency[0], frequency[-1])
    axis.set_ylim(-160, 10)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("power (dBFS)")
    axis.text(0.98, 0.96, f"{info['tone_hz']} Hz tone, {info['samples']} samples\n"
              f"SNDR {info['sndr_db']} dB", transform=axis.transAxes, fontsize=7,
              horizontalalignment="right", verticalalignment="top")
    model_title(axis, "Spectrum", info, label)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)
    print(f"wrote {target}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, nargs="?",
                        help="the spec folder of a signoff run (BENCH/CORNER below it)")
    parser.add_argument("label", nargs="?", help="the run's name, printed on every plot")
    parser.add_argument("--records", type=Path, help="the output folder of make model-records")
    parser.add_argument("--records-label", help="where the records' parameters come from, "
                        "printed on every model plot")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "img")
    options = parser.parse_args()
    if (options.runs is None) != (options.label is None):
        parser.error("give a signoff run folder together with its label")
    if (options.records is None) != (options.records_label is None):
        parser.error("give --records together with --records-label")
    if options.runs is None and options.records is None:
        parser.error("give a signoff run folder, --records, or both")
    options.out.mkdir(parents=True, exist_ok=True)

    # Curves of the transistor-level runs
    if options.runs is not None:
        plot_trim(options.runs, options.label, options.out / "gain_trim.png")
        plot_loop(options.runs, options.label, options.out / "loop_gain.png")

    # Long records of the model
    if options.records is not None:
        plot_linearity(options.records, options.records_label, options.out / "model_dnl.png",
                       options.out / "model_inl.png")
        plot_spectrum(options.records, options.records_label, options.out / "model_spectrum.png")


if __name__ == "__main__":
    main()
