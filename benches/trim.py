"""Tester procedure on an unbalanced capacitor pair"""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from adctools import core, runs, trim, waves  # noqa: E402
from adctools.corner import TYPICAL_VDD, typical_header  # noqa: E402

# Relative tolerances, as trim_gain's (doc/notes/trim_run_cost.md)
PROCEDURE_RELTOL = 1e-4
GAIN_RELTOL = 1e-4

# The two chains at 1e-4 cost more than an hour in series, so they run only under
# make tester-record, which sets TESTER_RECORD to run, and otherwise their codes
# come from these records after a check that the chain's deck is the same.
RECORDS = {case: Path(__file__).resolve().parent / "records" / f"tester_unbalanced_{case}.txt"
           for case in trim.UNBALANCED_NETS}
RECORDING = os.environ.get("TESTER_RECORD") == "run"
RECORD_GENERATOR = "make tester-record (benches/trim.py at tt through signoff sim)"

# Largest relative error of the extra capacitor against 0.4% of 28 units
SIZE_TOLERANCE = 0.01

CHECK_FREQUENCY = 1e6

CAPACITOR_DECK = """* extra capacitor against one unit cell
{header}

vunit unit 0 dc 0 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 W={unit_side} L={unit_side} MF=1 m=1
vextra extra 0 dc 0 ac 1
xextra extra 0 sky130_fd_pr__cap_mim_m3_1 W={side:.4f} L={side:.4f} MF=1 m=1

.control
set wr_singlescale
set wr_vecnames
ac lin 1 {frequency:g} {frequency:g}
let unit_current = imag(i(vunit))
let extra_current = imag(i(vextra))
wrdata capacitors.txt unit_current extra_current
.endc
.end
"""


def check_capacitor(header, folder, side):
    """Simulate the extra capacitor beside one unit cell and return its share of 28 units."""
    path = runs.write_run(folder, CAPACITOR_DECK.format(header=header, unit_side=trim.UNIT_SIDE, side=side,
                                                        frequency=CHECK_FREQUENCY))
    runs.run_decks([path], table="capacitors.txt")
    table = waves.read_table(folder / "capacitors.txt", ["unit_current", "extra_current"])
    omega = 2 * math.pi * CHECK_FREQUENCY
    unit = abs(table["unit_current"][0]) / omega
    extra = abs(table["extra_current"][0]) / omega
    share = extra / (trim.UNITS * unit)
    print(f"trim: unit cell {unit * 1e15:.4f} fF, extra capacitor {extra * 1e15:.4f} fF "
          f"({side:.4f} um square), {share * 100:.4f}% of {trim.UNITS} units")
    if abs(share / trim.UNBALANCE - 1) > SIZE_TOLERANCE:
        raise RuntimeError(f"extra capacitor is {share * 100:.4f}% of {trim.UNITS} units, "
                           f"not {trim.UNBALANCE * 100}%")
    return share


def main():
    sys.stdout.reconfigure(line_buffering=True)
    header, netlist, folder, _ = runs.spice_environment()

    # Typical corner, whatever the run's
    print("trim: typical header made from this corner's by swapping models, temperature and supply")
    typical = typical_header(header)

    # Extra capacitor, sized from the kit's formula and checked in a small deck
    side = trim.unbalance_side()
    check_capacitor(typical, folder / "capacitor", side)

    # Both cases unless the command line names some
    cases = sys.argv[1:] or list(trim.UNBALANCED_NETS)
    errors, counts = {}, {}
    for case in cases:
        if case not in trim.UNBALANCED_NETS:
            raise ValueError(f"unbalanced case {case!r} is not one of {', '.join(trim.UNBALANCED_NETS)}")
        top, bottom = trim.UNBALANCED_NETS[case]
        label = f"trim {case}"
        print(f"{label}: {case.capitalize()} p side 0.4% larger, extra capacitor from {top} to {bottom}")
        copy = folder / case / "cells.spice"
        copy.parent.mkdir(parents=True, exist_ok=True)
        copy.write_text(trim.unbalanced_netlist(Path(netlist).read_text(), case, side))

        # Procedure, then the gain with its codes
        title = f"Tester procedure at typical with the {case.capitalize()} p side 0.4% larger, extended codes"
        chosen, counts[case] = core.tester_procedure(typical, copy, folder / case, TYPICAL_VDD,
                                                     PROCEDURE_RELTOL, label, record=RECORDS[case],
                                                     replay=not RECORDING, title=title,
                                                     generator=RECORD_GENERATOR)
        gain = core.forced_gain(typical, copy, folder / case, chosen["gtrim"], chosen["otrim"],
                                GAIN_RELTOL, label)
        errors[case] = trim.gain_error_pct(gain)
        print(f"{label}: gain {gain:.6f} at gtrim {chosen['gtrim']}, otrim {chosen['otrim']}")
        print(f"{case}_gtrim = {chosen['gtrim']}")
        print(f"{case}_gain_error_pct = {errors[case]:.5f}")

    print(f"unbalanced_gain_error_pct = {max(errors.values()):.5f}")
    print(f"conversions = {max(counts.values())}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"trim: failed: {error}", file=sys.stderr)
        sys.exit(1)
