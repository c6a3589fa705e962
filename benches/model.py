"""Model bench"""

import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from adctools import model, modelparams, runs, trim  # noqa: E402
from adctools.corner import TYPICAL_VDD, typical_header  # noqa: E402

# Records: a histogram of 64 hits a code and a coherent tone of 4096 samples
HITS = 64
SAMPLES = 4096
SEED = 1


def tester_procedure(params, folder, label):
    """Run the procedure's extended conversions on the model and return the chosen codes."""
    plan = trim.plan()
    conversions = [dict(conversion, ext=True) for conversion in plan]
    found = model.convert(params, conversions, folder, SEED)
    return trim.report_and_choose(plan, found, label)


def main():
    sys.stdout.reconfigure(line_buffering=True)
    header, netlist, folder, vdd = runs.spice_environment()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")

    # Parameters of this corner
    print(f"model: block benches at {corner}")
    params, figures = modelparams.measure(header, netlist, folder / "corner", vdd, corner,
                                          f"model {corner}")
    (folder / "parameters_corner.json").write_text(json.dumps(params, indent=1) + "\n")

    # Parameters of the typical corner, for the tester procedure
    typical = typical_header(header)
    if typical == header:
        print("model: this run is the typical corner, so its parameters serve the procedure too")
        typical_params = params
    else:
        print("model: typical header made from this corner's by swapping models, temperature "
              "and supply")
        typical_params, _ = modelparams.measure(typical, netlist, folder / "typical", TYPICAL_VDD,
                                                "tt", "model typical")
    (folder / "parameters_typical.json").write_text(json.dumps(typical_params, indent=1) + "\n")

    # Codes chosen on the typical model, applied at this corner
    print("model: tester procedure on the model with the typical parameters")
    chosen = tester_procedure(typical_params, folder / "tester", "model")
    quiet = tester_procedure(dict(typical_params, noise_sample_mv=0.0, noise_residue_mv=0.0,
                                  noise_comparator_mv=0.0),
                             folder / "tester_noiseless", "model without noise")
    print(f"model: without noise the procedure would choose gtrim {quiet['gtrim']} and otrim "
          f"{quiet['otrim']}; the figures below use the codes chosen with noise")
    error = trim.gain_error_pct(params["gain"][chosen["gtrim"]])
    print(f"model: gain {params['gain'][chosen['gtrim']]:.6f} at gtrim {chosen['gtrim']} here, "
          f"{error:.4f}% from 2")

    print(f"model: code density of {HITS} hits a code at gtrim {chosen['gtrim']}, "
          f"otrim {chosen['otrim']}")
    start = modelparams.cpu_seconds()
    density = model.histogram(params, chosen["gtrim"], chosen["otrim"], folder / "histogram",
                              SEED, HITS)
    print(f"model: {density['conversions']} conversions in "
          f"{modelparams.cpu_seconds() - start:.1f} CPU seconds")

    print(f"model: spectrum of {SAMPLES} samples")
    tone = model.spectrum(params, chosen["gtrim"], chosen["otrim"], folder / "spectrum", SEED,
                          SAMPLES)
    print(f"model: tone of {tone['frequency']:.1f} Hz ({tone['cycles']} cycles), "
          f"{tone['amplitude'] * 1e3:.1f} mV peak; the model's thermal noise, "
          f"{figures['noise_input'] * 1e3:.3f} mV rms at the input, is an estimate from .noise")
    print(f"model: the simulators took {modelparams.cpu_seconds():.1f} CPU seconds in all")

    print(f"gtrim = {chosen['gtrim']}")
    print(f"otrim = {chosen['otrim']}")
    print(f"gain_error_pct = {error:.4f}")
    print(f"noise_input_mv = {figures['noise_input'] * 1e3:.4f}")
    print(f"dnl_max_lsb = {density['dnl_max']:.4f}")
    print(f"missing_codes = {density['missing_codes']}")
    print(f"inl_max_lsb = {density['inl_max']:.4f}")
    print(f"sndr_db = {tone['sndr_db']:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"model: failed: {error}", file=sys.stderr)
        sys.exit(1)
