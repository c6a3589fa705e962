"""Tester procedure at typical, then the trimmed gain at the run's corner"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from adctools import runs, trim, waves
from adctools.corner import typical_header

HALF = runs.HALF
A1_END = runs.FIRST_FRAME + 8 * HALF - 3e-9
EXTENDED_STOP = runs.FIRST_FRAME + (runs.EXTENDED_PERIODS + 1) * 2 * HALF + 0.2e-6
FORCED_STOP = A1_END + 0.05e-6
CODE_SAVES = ["v(valid)"] + [f"v(dout_ext{bit})" for bit in range(15)]
RESIDUE_SAVES = ["v(xadc.xcore.outp)", "v(xadc.xcore.outn)", "v(vrefp)", "v(vrefn)"]


def procedure(header, netlist, folder, vdd):
    """Run the plan's extended conversions and choose both codes."""
    plan = trim.plan()
    decks = []
    for index, conversion in enumerate(plan):
        decks.append(runs.write_deck(
            folder / f"tester_{index}", header, netlist, conversion["vin"],
            conversion["gtrim"], conversion["otrim"], True, conversion["forced"],
            EXTENDED_STOP, CODE_SAVES, f"tester conversion {index}"))
    print(f"trim_gain: running {len(decks)} extended conversions at typical 27 C")
    runs.run_decks(decks)

    found = []
    for index, (deck, conversion) in enumerate(zip(decks, plan)):
        code = runs.extended_code(deck.parent, vdd)
        found.append(code)
        print(f"trim_gain: conversion {index} (vin {conversion['vin'] * 1e3:.3f} mV, gtrim "
              f"{conversion['gtrim']}, otrim {conversion['otrim']}, D1 forced "
              f"{conversion['forced']}) gives extended code {code}")
    chosen = trim.choose(plan, found)
    print(f"trim_gain: procedure chose gtrim {chosen['gtrim']} (root {chosen['gain_root']:.2f}) "
          f"and otrim {chosen['otrim']} (root {chosen['offset_root']:.2f})")
    return chosen, len(decks)


def forced_gain(header, netlist, folder, gtrim, otrim):
    """Measure the residue gain from D1 forced to 0 and to +1."""
    decks = [runs.write_deck(folder / f"gain_{forced}", header, netlist, trim.GAIN_INPUT,
                             gtrim, otrim, False, forced, FORCED_STOP, RESIDUE_SAVES,
                             f"gain with D1 forced to {forced}")
             for forced in (0, 1)]
    runs.run_decks(decks)

    residues, references = [], []
    for deck in decks:
        table = waves.read_table(deck.parent / "run.txt", RESIDUE_SAVES)
        time = table["time"]
        residues.append(waves.value_at(time, table["v(xadc.xcore.outp)"], A1_END)
                        - waves.value_at(time, table["v(xadc.xcore.outn)"], A1_END))
        references.append(waves.value_at(time, table["v(vrefp)"], A1_END)
                          - waves.value_at(time, table["v(vrefn)"], A1_END))
    vref = sum(references) / 2
    print(f"trim_gain: first residues {residues[0] * 1e3:+.3f} mV (D1 0) and "
          f"{residues[1] * 1e3:+.3f} mV (D1 +1), reference {vref * 1e3:.3f} mV")
    return trim.residue_gain(residues[0], residues[1], vref)


def main():
    header, netlist, folder, vdd = runs.spice_environment()

    # Tester procedure on the typical corner
    print("trim_gain: typical header made from this corner's by swapping models, temperature and supply")
    chosen, count = procedure(typical_header(header), netlist, folder, 1.8)
    print(f"conversions = {count}")

    # Gain at the run's corner with the chosen codes
    gain = forced_gain(header, netlist, folder, chosen["gtrim"], chosen["otrim"])
    print(f"gain = {gain:.6f}")
    print(f"gain_error_pct = {trim.gain_error_pct(gain):.5f}")


if __name__ == "__main__":
    main()
