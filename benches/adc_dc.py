"""Converter and model on nine DC inputs"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from adctools import codes, core, model, modelparams, replay, runs, waves  # noqa: E402

FIRST_FRAME = 1.0e-6
FRAME = 4.0e-6
RESET = 0.9e-6
INPUT_LEAD = 50e-9
VALID_DELAY = 1 / 3e6
BIN_CODES = [12, 128, 261, 384, 517, 643, 768, 903, 1010]
MID_GAIN = 16
OFFSET_ZERO = 8
SEED = 1

# Codes need no tighter tolerance once the strobe windows have their time points
RELTOL = 1e-3

# The model runs against transistors at the corner whose row asks for it
MODEL_CORNERS = ("tt",)


def input_levels(inputs):
    """Return the input and trim levels: input n + 1 is applied 50 ns before frame n starts."""
    changes = [(FIRST_FRAME + index * FRAME - INPUT_LEAD, vin) for index, vin in enumerate(inputs) if index]

    def side(sign):
        return f"{0.85 + sign * inputs[0] / 2:.6f}", [(time, f"{0.85 + sign * vin / 2:.6f}")
                                                      for time, vin in changes]

    levels = dict(vinp=side(1), vinn=side(-1))
    for bit in range(5):
        levels[f"gtrim{bit}"] = (core.logic(MID_GAIN >> bit & 1), [])
    for bit in range(4):
        levels[f"otrim{bit}"] = (core.logic(OFFSET_ZERO >> bit & 1), [])
    return levels


def frame_codes(found):
    """Return the code of each of the nine frames, by the time of its valid pulse."""
    by_frame = {}
    for instant, code in found:
        frame = round((instant - FIRST_FRAME - VALID_DELAY) / FRAME) - 1
        by_frame[frame] = code

    # Frame n converts input n + 1
    missing = [frame for frame in range(len(BIN_CODES)) if frame not in by_frame]
    if missing:
        raise RuntimeError(f"no code for inputs {[frame + 1 for frame in missing]} "
                           f"(frames seen: {sorted(by_frame)})")
    return [by_frame[frame] for frame in range(len(BIN_CODES))]


def convert(header, netlist, folder, vdd, inputs):
    """Convert the inputs on the core's transistors with the sequencer RTL beside it, and return the codes.

    The sequencer's enables do not depend on the decisions, so its RTL runs
    first without them to drive the core, and again with the core's
    decisions to assemble the codes. Both runs must give the same enables.
    """
    # The last code comes a period after the last frame
    stop = FIRST_FRAME + len(inputs) * FRAME + FRAME / 8
    image = replay.compile_bench(folder / "replay")
    enables, _ = replay.run(image, folder / "replay", stop, RESET)
    print(f"adc_dc: sequencer RTL gave {len(enables)} enable changes without decisions")

    starts = core.half_starts(round(stop / core.HALF))
    deck = core.write_core_deck(folder / "core", header, netlist, starts, input_levels(inputs),
                                replay.enable_waves(enables), f".option reltol={RELTOL:g}",
                                core.DECISION_SAVES, "converter core on nine DC inputs", marks=True)
    runs.run_decks([deck])
    table = waves.read_table(deck.parent / "run.txt", core.DECISION_SAVES)
    changes = replay.write_decisions(folder / "replay" / "decisions.txt", table, vdd)

    again, found = replay.run(image, folder / "replay", stop, RESET, "decisions.txt")
    print(f"adc_dc: sequencer RTL read {changes} comparator changes and gave {len(found)} codes")
    if again != enables:
        raise RuntimeError("the sequencer's enables changed with the decisions")
    return frame_codes(found)


def noiseless(params):
    """Return parameters without noise, as transistors are silent in a transient."""
    return dict(params, noise_sample_mv=0.0, noise_residue_mv=0.0, noise_comparator_mv=0.0)


def main():
    sys.stdout.reconfigure(line_buffering=True)
    header, netlist, folder, vdd = runs.spice_environment()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")

    # Transistors
    inputs = [codes.bin_centre(code) for code in BIN_CODES]
    print(f"adc_dc: nine DC inputs on the converter's transistors at {corner}")
    found = convert(header, netlist, folder / "transistors", vdd, inputs)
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
