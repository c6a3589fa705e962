"""Codes of the nine DC inputs against the ideal ones"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from adctools import codes, frames, waves

FIRST_FRAME = 1.0e-6
FRAME = 4.0e-6
VALID_DELAY = 1 / 3e6
BIN_CODES = [12, 128, 261, 384, 517, 643, 768, 903, 1010]


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    names = ["vinp", "vinn", "valid"] + [f"dout{bit}" for bit in range(10)]
    table = waves.read_table(run / "adc_dc.txt", [f"v({name})" for name in names])
    table = {name.removeprefix("v(").removesuffix(")"): values for name, values in table.items()}

    # Code of each frame, by the time of its valid pulse
    by_frame = {}
    for instant, code in frames.codes_at_valid(table, vdd):
        frame = round((instant - FIRST_FRAME - VALID_DELAY) / FRAME) - 1
        by_frame[frame] = code

    # Frame n converts input n + 1
    found, inputs = [], []
    for frame, bin_code in enumerate(BIN_CODES):
        if frame not in by_frame:
            raise SystemExit(f"adc_dc: no code for input {frame + 1} (frames seen: {sorted(by_frame)})")
        vin = codes.bin_centre(bin_code)
        found.append(by_frame[frame])
        inputs.append(vin)
        error = by_frame[frame] - codes.ideal_code(vin)
        print(f"adc_dc input {frame + 1}: {vin * 1e3:+8.2f} mV gives code {by_frame[frame]:4d}, "
              f"ideal {codes.ideal_code(vin):4d}, error {error:+d} LSB")

    worst = codes.worst_error(codes.code_errors(found, inputs))
    print(f"code_error_max_lsb = {worst}")


if __name__ == "__main__":
    main()
