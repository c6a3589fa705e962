"""Converter and model on nine DC inputs"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from adctools import codes, frames, model, modelparams, runs, waves  # noqa: E402

DECK = Path(__file__).resolve().parent / "adc_dc.sp"
FIRST_FRAME = 1.0e-6
FRAME = 4.0e-6
VALID_DELAY = 1 / 3e6
BIN_CODES = [12, 128, 261, 384, 517, 643, 768, 903, 1010]
MID_GAIN = 16
OFFSET_ZERO = 8
SEED = 1

# The model runs against transistors at the corner whose row asks for it
MODEL_CORNERS = ("tt",)


def write_deck(folder, header, netlist):
    """Write the nine-input deck with this run's header and cells into folder."""
    title, body = DECK.read_text().split("\n", 1)
    text = f"{title}\n{header}\n.include {netlist}\n{body}".replace("$ROOT", str(runs.ROOT))
    return runs.write_run(folder, text)


def frame_codes(folder, vdd):
    """Return the code of each of the nine frames, by the time of its valid pulse."""
    names = ["vinp", "vinn", "valid"] + [f"dout{bit}" for bit in range(10)]
    table = waves.read_table(folder / "adc_dc.txt", [f"v({name})" for name in names])
    table = {name.removeprefix("v(").removesuffix(")"): values for name, values in table.items()}
    by_frame = {}
    for instant, code in frames.codes_at_valid(table, vdd):
        frame = round((instant - FIRST_FRAME - VALID_DELAY) / FRAME) - 1
        by_frame[frame] = code

    # Frame n converts input n + 1
    missing = [frame for frame in range(len(BIN_CODES)) if frame not in by_frame]
    if missing:
        raise RuntimeError(f"no code for inputs {[frame + 1 for frame in missing]} "
                           f"(frames seen: {sorted(by_frame)})")
    return [by_frame[frame] for frame in range(len(BIN_CODES))]


def noiseless(params):
    """Return parameters without noise, as transistors are silent in a transient."""
    return dict(params, noise_sample_mv=0.0, noise_residue_mv=0.0, noise_comparator_mv=0.0)


def main():
    sys.stdout.reconfigure(line_buffering=True)
    header, netlist, folder, vdd = runs.spice_environment()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")

    # Transistors
    path = write_deck(folder / "transistors", header, netlist)
    print(f"adc_dc: nine DC inputs on the converter's transistors at {corner}")
    runs.run_decks([path], table="adc_dc.txt")
    inputs = [codes.bin_centre(code) for code in BIN_CODES]
    found = frame_codes(path.parent, vdd)
    for index, (vin, code) in enumerate(zip(inputs, found), start=1):
        error = code - codes.ideal_code(vin)
        print(f"adc_dc input {index}: {vin * 1e3:+8.2f} mV gives code {code:4d}, "
              f"ideal {codes.ideal_code(vin):4d}, error {error:+d} LSB")
    print(f"code_error_max_lsb = {codes.worst_error(codes.code_errors(found, inputs))}")

    if corner not in MODEL_CORNERS:
        print(f"adc_dc: the model is compared with transistors at {', '.join(MODEL_CORNERS)} only")
        return

    # Model with this corner's block parameters, on the same inputs and codes
    print("adc_dc: model with parameters from this corner's block benches, noise off")
    params, _ = modelparams.measure(header, netlist, folder / "model", vdd, corner, f"adc_dc {corner}")
    conversions = [dict(vin=vin, gtrim=MID_GAIN, otrim=OFFSET_ZERO, ext=False, forced=None)
                   for vin in inputs]
    predicted = model.convert(noiseless(params), conversions, folder / "model" / "codes", SEED)
    for index, (vin, code, estimate) in enumerate(zip(inputs, found, predicted), start=1):
        print(f"adc_dc input {index}: {vin * 1e3:+8.2f} mV gives code {code:4d} on transistors "
              f"and {estimate:4d} on the model")
    print(f"model_error_max_lsb = {codes.worst_difference(predicted, found)}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"adc_dc: failed: {error}", file=sys.stderr)
        sys.exit(1)
