"""Charge across Cf at the amplify-to-hold edges"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from adctools import codes, holdcharge, waves  # noqa: E402

HALF = 1 / 3e6 / 2
FRAME_START = 2 * HALF
VIN = -391.40625e-3

# Read just before ctop starts to open, so that the settling of the amplify
# phase is left out, and late in the hold phase, once the amplifier has
# restored the summing nodes.
BEFORE = 0.5e-9
AFTER = 150e-9

COLUMNS = {
    "clk": "v(clk)",
    "sump": "v(xcore.xamp.sump)",
    "sumn": "v(xcore.xamp.sumn)",
    "outp": "v(xcore.outp)",
    "outn": "v(xcore.outn)",
    "ctop": "v(xcore.ctop)",
    "hi": "v(hi)",
    "lo": "v(lo)",
    "dacp": "v(xcore.dacp)",
    "dacz": "v(xcore.dacz)",
    "dacn": "v(xcore.dacn)",
}


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    path = run / "hold_charge.txt"
    print(f"reading {path}", flush=True)
    raw = waves.read_table(path, list(COLUMNS.values()))
    table = {"time": raw["time"]}
    table.update({name: raw[column] for name, column in COLUMNS.items()})

    edges = holdcharge.amplify_ends(table["time"], table["clk"], vdd, FRAME_START, HALF)
    befores = [t - BEFORE for t in holdcharge.releases(table, vdd, edges)]
    steps = holdcharge.cf_steps(table, befores, [edge + AFTER for edge in edges])
    levels = holdcharge.dac_levels(table, vdd, edges, HALF)
    for k, (edge, step, level) in enumerate(zip(edges, steps, levels), start=1):
        print(f"A{k} ends at {edge * 1e9:7.1f} ns with DAC level {level:+d}: "
              f"Cf voltage moves {step * 1e3:+.4f} mV", flush=True)

    found = holdcharge.decisions(table, vdd, FRAME_START, HALF)
    code = codes.assemble(found)
    print(f"decisions {' '.join(f'{d:+d}' for d in found)} give code {code}, "
          f"ideal {codes.ideal_code(VIN)}")

    print(f"cf_step_max_mv = {abs(holdcharge.worst(steps)) * 1e3:.4f}")
    print(f"code_error_lsb = {abs(code - codes.ideal_code(VIN))}")


if __name__ == "__main__":
    main()
