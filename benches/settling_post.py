"""Settling error of A1 and H1 against their stretched ends"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from adctools import settling, waves

HALF = 1 / 3e6 / 2
STRETCH = 500e-9
FRAME = 2 * HALF
A1_START = FRAME + 7 * HALF
H1_START = A1_START + HALF + STRETCH
RSTB_END = FRAME + 5 * HALF
JUDGED = 150e-9
BEFORE_EDGE = 3e-9


def differential(table, instant):
    time = table["time"]
    return (waves.value_at(time, table["v(xcore.outp)"], instant)
            - waves.value_at(time, table["v(xcore.outn)"], instant))


def common_mode(table, instant):
    time = table["time"]
    return (waves.value_at(time, table["v(xcore.outp)"], instant)
            + waves.value_at(time, table["v(xcore.outn)"], instant)) / 2


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    outputs = ["v(xcore.outp)", "v(xcore.outn)"]
    # One frame with A1 and H1 each held longer
    table = waves.read_table(run / "settling.txt", outputs + ["v(vrefp)", "v(vrefn)", "v(vcm)"])

    # A1: from the held input to the first residue
    held_input = differential(table, A1_START - BEFORE_EDGE)
    a1_final = differential(table, H1_START - BEFORE_EDGE)
    a1_sampled = differential(table, A1_START + JUDGED)
    error_a1 = settling.settling_error_pct(held_input, a1_sampled, a1_final)
    print(f"settling A1: step {(a1_final - held_input) * 1e3:+.1f} mV, "
          f"error {(a1_sampled - a1_final) * 1e6:+.1f} uV at 150 ns")

    # H1: Cs bottom plates step from the DAC level (D1 = +1) to the output
    time = table["time"]
    dac_level = (waves.value_at(time, table["v(vrefp)"], A1_START + JUDGED)
                 - waves.value_at(time, table["v(vrefn)"], A1_START + JUDGED))
    h1_final = differential(table, H1_START + HALF + STRETCH - BEFORE_EDGE)
    h1_sampled = differential(table, H1_START + JUDGED)
    error_h1 = settling.settling_error_pct(dac_level, h1_sampled, h1_final)
    print(f"settling H1: step {(h1_final - dac_level) * 1e3:+.1f} mV, "
          f"error {(h1_sampled - h1_final) * 1e6:+.1f} uV at 150 ns")

    print(f"error_a1_pct = {error_a1:.5f}")
    print(f"error_h1_pct = {error_h1:.5f}")
    print(f"error_pct = {settling.worst([error_a1, error_h1]):.5f}")

    # Output common mode for the reset review
    print(f"cm_rstb_v = {common_mode(table, RSTB_END - BEFORE_EDGE):.4f}")
    print(f"cm_a1_v = {common_mode(table, A1_START + HALF - BEFORE_EDGE):.4f}")
    print(f"vcm_v = {waves.value_at(time, table['v(vcm)'], A1_START):.4f}")


if __name__ == "__main__":
    main()
