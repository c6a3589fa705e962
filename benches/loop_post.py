"""Loop bench figures from the Tian probe runs"""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from adctools import loopgain  # noqa: E402

PROBES = {
    "amp": ("outp_a", "outn_a", "vpa", "vna"),
    "hold": ("outp_h", "outn_h", "vph", "vnh"),
    "reset": ("outp_r", "outn_r", "vpr", "vnr"),
    "positive": ("outp_q", "outn_q", "vpq", "vnq"),
}


class NoMargin(Exception):
    """A valid run whose loop shows no margin to read."""


def columns(config):
    outp, outn, probe_p, probe_n = PROBES[config]
    return [f"v({outp})", f"v({outn})", f"i({probe_p})", f"i({probe_n})"]


def loop_gain(folder, mode, config):
    """Return frequency and loop gain of one configuration, 'dm' or 'cm'."""
    names = columns(config)
    frequency, run1 = loopgain.read_complex_table(folder / f"loop_{mode}_v.txt", names)
    check, run2 = loopgain.read_complex_table(folder / f"loop_{mode}_i.txt", names)
    if len(check) != len(frequency) or np.any(check != frequency):
        raise ValueError(f"loop_{mode}: the two probe runs have different frequencies")
    half = loopgain.differential if mode == "dm" else loopgain.common
    vp, vn, ip, in_ = names
    gain = loopgain.tian(half(run1[vp], run1[vn]), half(run1[ip], run1[in_]),
                         half(run2[vp], run2[vn]), half(run2[ip], run2[in_]))
    return frequency, gain


def phase_figures(folder, figure, mode, config):
    frequency, gain = loop_gain(folder, mode, config)
    sign = "positive" if loopgain.positive_at_dc(gain) else "negative"
    print(f"loop_post: {config} {mode}: |T| at {frequency[0]:.3g} Hz is "
          f"{20 * math.log10(abs(gain[0])):.1f} dB, {sign} feedback")
    try:
        margin, crossing = loopgain.phase_margin(frequency, gain)
    except ValueError as error:
        raise NoMargin(error) from None
    print(f"loop_post: {config} {mode}: margin read at {crossing / 1e6:.4g} MHz")
    figures = {figure: margin}
    if figure == "pm_amp_deg":
        figures["ugf_amp_mhz"] = loopgain.unity_crossings(frequency, gain)[0] / 1e6
    return figures


def reset_margin(folder):
    """Gain margin of the reset common-mode loop, and its positive path against the CMFB."""
    frequency, gain = loop_gain(folder, "cm", "reset")
    result = loopgain.gain_margin(frequency, gain)
    if result is None:
        # No -180 degree crossing below the top of the sweep: read the margin where the
        # phase comes nearest to it, past the unity crossing. The true margin is larger
        # unless the gain rises again beyond the sweep.
        phase = loopgain.phase_deg(gain)
        crossing = loopgain.unity_crossings(frequency, gain)
        past = frequency >= (crossing[0] if crossing else frequency[0])
        at = int(np.argmin(np.where(past, phase, np.inf)))
        margin, where = -20 * math.log10(abs(gain[at])), frequency[at]
        print(f"loop_post: reset cm: phase stays above -180 degrees, nearest at {where / 1e6:.4g} MHz"
              f" ({phase[at]:.1f} degrees)")
    else:
        margin, where = result
        print(f"loop_post: reset cm: margin read at {where / 1e6:.4g} MHz")
    figures = {"cm_reset_margin_db": margin}

    _, positive = loop_gain(folder, "cm", "positive")
    cmfb = gain[0] - positive[0]
    figures["cm_positive_path_db"] = 20 * math.log10(abs(positive[0]) / abs(cmfb))
    print(f"loop_post: reset cm at {frequency[0]:.3g} Hz: positive path {20 * math.log10(abs(positive[0])):.1f} dB"
          f" ({'positive' if loopgain.positive_at_dc(positive) else 'negative'} feedback),"
          f" CMFB loop {20 * math.log10(abs(cmfb)):.1f} dB")
    return figures


def feedback_factor(folder):
    names = columns("amp") + ["v(xa.xamp.sump)", "v(xa.xamp.sumn)"]
    frequency, run1 = loopgain.read_complex_table(folder / "loop_dm_v.txt", names)
    at = int(np.argmin(abs(np.log(frequency / 1e6))))
    summing = run1["v(xa.xamp.sump)"][at] - run1["v(xa.xamp.sumn)"][at]
    output = run1[names[0]][at] - run1[names[1]][at]
    print(f"loop_post: feedback factor read at {frequency[at] / 1e6:.3g} MHz")
    return {"beta_amp": abs(summing / output)}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"loop_post: reading probe runs in {folder}")
    steps = [
        ("pm_amp_deg", lambda: phase_figures(folder, "pm_amp_deg", "dm", "amp")),
        ("pm_hold_deg", lambda: phase_figures(folder, "pm_hold_deg", "dm", "hold")),
        ("pm_reset_deg", lambda: phase_figures(folder, "pm_reset_deg", "dm", "reset")),
        ("pm_cm_deg", lambda: phase_figures(folder, "pm_cm_deg", "cm", "amp")),
        ("cm_reset_margin_db", lambda: reset_margin(folder)),
        ("beta_amp", lambda: feedback_factor(folder)),
    ]
    failed = 0
    for name, step in steps:
        try:
            figures = step()
        except NoMargin as error:
            # The row that needs this figure fails as not measured; the others stand.
            print(f"loop_post: {name} not read: {error}")
            continue
        except (OSError, ValueError) as error:
            print(f"loop_post: {name} not read, the probe runs are missing or garbled: {error}")
            failed += 1
            continue
        for figure, value in figures.items():
            if math.isfinite(value):
                print(f"{figure} = {value:.6g}")
            else:
                print(f"loop_post: {figure} is not a finite number")
                failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
