"""Tester procedure at typical, then the trimmed gain at the run's corner"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from adctools import core, runs, trim  # noqa: E402
from adctools.corner import TYPICAL_VDD, same_conditions, typical_header  # noqa: E402

# Relative tolerances (doc/notes/trim_run_cost.md)
PROCEDURE_RELTOL = 1e-4
GAIN_RELTOL = 1e-4

# Codes of the procedure at typical, made by make tester-record
RECORD = Path(__file__).resolve().parent / "records" / "tester_typical.txt"


def main():
    sys.stdout.reconfigure(line_buffering=True)
    header, netlist, folder, _ = runs.spice_environment()

    # Tester procedure on the typical corner
    print("trim_gain: typical header made from this corner's by swapping models, temperature and supply")
    typical = typical_header(header)

    # The procedure's chain is the same deck at every corner, so it runs only
    # where the corner is the typical one, and the other corners replay its
    # codes from the record after checking that their deck is the same.
    replay = not same_conditions(typical, header)
    if replay:
        print("trim_gain: this corner is not the typical one, so the procedure's codes come from the record")
    chosen, count = core.tester_procedure(typical, netlist, folder, TYPICAL_VDD, PROCEDURE_RELTOL,
                                          "trim_gain", record=RECORD, replay=replay)
    print(f"conversions = {count}")

    # Gain at the run's corner with the chosen codes
    gain = core.forced_gain(header, netlist, folder, chosen["gtrim"], chosen["otrim"],
                            GAIN_RELTOL, "trim_gain")
    print(f"gtrim = {chosen['gtrim']}")
    print(f"otrim = {chosen['otrim']}")
    print(f"gain = {gain:.6f}")
    print(f"gain_error_pct = {trim.gain_error_pct(gain):.5f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"trim_gain: failed: {error}", file=sys.stderr)
        sys.exit(1)
