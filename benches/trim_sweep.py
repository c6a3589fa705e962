"""Gain and offset trim sweep on the analog core"""

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from adctools import amplify, core, runs, trimsweep, waves  # noqa: E402

HALF = runs.HALF

# Each prefix: RST-a shortened to its last half phase, RST-b, H0 and A1
PREFIX = (2, 3, 4, 5, 6, 7)

GAIN_INPUT = 0.4
OFFSET_ZERO = 8
MID_GAIN = 16

SAVES = ["v(xcore.outp)", "v(xcore.outn)", "v(vrefp)", "v(vrefn)", "v(hi)", "v(lo)"]

# One gain step moves r1 by 0.3 mV, and at reltol 1e-4 the solver scatters r1
# by about 20 uV from run to run, so the transient prefixes run tighter.
TRANSIENT_OPTIONS = ".option reltol=1e-5"


def plan():
    """Return two sweeps that share the joint gain code, the second with the offset codes.

    Gain codes 0 to 16 run in one deck and 16 to 31 in the other, at
    +0.4 V, and the three offset codes follow in the second at 0 V.
    """
    def gain(code):
        return dict(vin=GAIN_INPUT, gtrim=code, otrim=OFFSET_ZERO, decision=1)

    joint = trimsweep.JOINT_CODE
    low = [gain(code) for code in range(joint + 1)]
    high = [gain(code) for code in range(joint, trimsweep.GAIN_CODES)]
    high += [dict(vin=0.0, gtrim=MID_GAIN, otrim=code, decision=0)
             for code in trimsweep.OFFSET_CODES]
    return dict(low=low, high=high)


def schedule(count):
    """Return the logical half phase and conversion of each half phase of the run."""
    halves = [(half, 0) for half in core.STARTUP]
    for index in range(count):
        halves += [(half, index) for half in PREFIX]
    core.check_schedule(halves)
    return halves


def write_deck(folder, header, netlist, conversions):
    """Write the sweep deck and its .spiceinit into folder and return the deck's path and schedule."""
    halves = schedule(len(conversions))
    path = core.write_deck(folder, header, netlist, conversions, halves, TRANSIENT_OPTIONS, SAVES,
                           f"trim sweep: {len(conversions)} conversion prefixes ending with A1",
                           first_half=PREFIX[0])
    return path, halves

def read_prefixes(folder, halves, conversions, vdd):
    """Return the first residue and reference of each conversion, checking its D1."""
    table = waves.read_table(folder / "run.txt", SAVES)
    time = table["time"]

    def at(name, instant):
        return waves.value_at(time, table[name], instant)

    ends = {}
    for number, (half, index) in enumerate(halves):
        if number >= len(core.STARTUP):
            ends[(index, half)] = (number + 1) * HALF - core.READ_BEFORE

    results = []
    for index, conversion in enumerate(conversions):
        held = ends[(index, 6)]
        high, low = at("v(hi)", held) > vdd / 2, at("v(lo)", held) > vdd / 2
        decision = 1 if high and not low else -1 if low and not high else 0
        if high and low:
            raise RuntimeError(f"conversion {index}: both comparators high in H0")
        if decision != conversion["decision"]:
            raise RuntimeError(f"conversion {index}: D1 is {decision:+d}, "
                               f"expected {conversion['decision']:+d}")
        end = ends[(index, 7)]
        residue = at("v(xcore.outp)", end) - at("v(xcore.outn)", end)
        vref = at("v(vrefp)", end) - at("v(vrefn)", end)
        results.append(dict(residue=residue, vref=vref, decision=decision))
    return results


def report(name, conversions, results):
    """Print one progress line for each conversion of a deck."""
    for conversion, result in zip(conversions, results):
        print(f"trim_sweep: {name} gtrim {conversion['gtrim']:2d}, otrim {conversion['otrim']:2d}, "
              f"vin {conversion['vin'] * 1e3:+4.0f} mV: D1 {result['decision']:+d}, "
              f"r1 {result['residue'] * 1e3:+9.4f} mV, reference {result['vref'] * 1e3:.3f} mV")


def ac_plan():
    """Return the AC cases: every gain code at D = +1, then three offset codes at D = 0 from each reference."""
    cases = [dict(name=f"gain_{code:02d}", gtrim=code, otrim=OFFSET_ZERO, decision=1, drive="both")
             for code in range(trimsweep.GAIN_CODES)]
    for code in trimsweep.OFFSET_CODES:
        for reference in ("vrefp", "vrefn"):
            cases.append(dict(name=f"offset_{code:02d}_{reference}", gtrim=MID_GAIN, otrim=code,
                              decision=0, drive=reference))
    return cases


def ac_main(folder, header, netlist, vdd):
    """Run the AC sweep and print the trim figures."""
    cases = ac_plan()
    path = amplify.write_ac_deck(folder / "ac", header, netlist, vdd, cases)
    print(f"trim_sweep: AC deck with {len(cases)} cases (32 gain codes, 3 offset codes from each reference)")
    runs.run_decks([path], table=f"{cases[-1]['name']}_op.txt")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"trim_sweep: ngspice done in {cpu.ru_utime + cpu.ru_stime:.1f} CPU seconds")

    gains, flatness = [], []
    transfers = {}
    for case in cases:
        transfers[case["name"]] = amplify.read_ac(path.parent, case)
    for code in range(trimsweep.GAIN_CODES):
        values, _, _ = transfers[f"gain_{code:02d}"]
        gain = trimsweep.gain_from_transfer(values[amplify.AC_READ])
        gains.append(gain)
        flatness.append([trimsweep.gain_from_transfer(value) - gain for value in values])
    steps = trimsweep.steps_pct(gains)
    for code, gain in enumerate(gains):
        after = f", step to code {code + 1} {steps[code]:.5f} %" if code < len(steps) else ""
        moves = ", ".join(f"{delta * 1e6:+.1f}e-6 at {frequency:g} Hz"
                          for delta, frequency in zip(flatness[code], amplify.AC_FREQUENCIES))
        print(f"trim_sweep: code {code:2d} gain {gain:.6f}{after} ({moves})")

    residues = {}
    for code in trimsweep.OFFSET_CODES:
        positive, step_p, _ = transfers[f"offset_{code:02d}_vrefp"]
        negative, _, step_n = transfers[f"offset_{code:02d}_vrefn"]
        residues[code] = trimsweep.offset_residue(positive[amplify.AC_READ], negative[amplify.AC_READ],
                                                  step_p, step_n)
        print(f"trim_sweep: otrim {code:2d} injects {residues[code] * 1e3:+.4f} mV on r1")
    offset = trimsweep.offset_steps_lsb(residues)

    print(f"gain_step_max_pct = {max(steps):.5f}")
    print(f"gain_range_pct = {trimsweep.range_pct(gains):.4f}")
    print(f"gain_mid = {trimsweep.mid_gain(gains):.6f}")
    print(f"offset_step_lsb = {offset['whole']:.4f}")
    print(f"offset_step_lsb_low = {offset['low']:.4f}")
    print(f"offset_step_lsb_high = {offset['high']:.4f}")


def transient_main(folder, header, netlist, vdd):
    """Run the transient prefixes, the reference that the AC sweep was checked against."""
    sweeps = plan()

    # Two decks, one after the other
    decks = {}
    for name, conversions in sweeps.items():
        decks[name] = write_deck(folder / name, header, netlist, conversions)
        stop = len(decks[name][1]) * HALF
        print(f"trim_sweep: deck {name}, {len(conversions)} prefixes (RST-a, RST-b, H0, A1) "
              f"in {stop * 1e6:.2f} us")
    print(f"trim_sweep: running {len(decks)} decks at {vdd} V")
    runs.run_decks([path for path, _ in decks.values()])
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"trim_sweep: ngspice done in {cpu.ru_utime + cpu.ru_stime:.0f} CPU seconds")

    results = {}
    for name, (path, halves) in decks.items():
        results[name] = read_prefixes(path.parent, halves, sweeps[name], vdd)
        report(name, sweeps[name], results[name])

    # Gain codes, each run's differences kept within the run
    count = {name: sum(1 for c in sweeps[name] if c["decision"] == 1) for name in sweeps}
    gains = {name: [trimsweep.gain_from_residue(result["residue"], GAIN_INPUT, result["vref"])
                    for result in results[name][:count[name]]]
             for name in sweeps}
    gains = trimsweep.join_gains(gains["low"], gains["high"])
    steps = trimsweep.steps_pct(gains)
    for code, gain in enumerate(gains):
        after = f", step to code {code + 1} {steps[code]:.5f} %" if code < len(steps) else ""
        print(f"trim_sweep: code {code:2d} gain {gain:.6f}{after}")

    # Offset codes
    offsets = zip(sweeps["high"][count["high"]:], results["high"][count["high"]:])
    residues = {conversion["otrim"]: result["residue"] for conversion, result in offsets}
    offset = trimsweep.offset_steps_lsb(residues)

    print(f"gain_step_max_pct = {max(steps):.5f}")
    print(f"gain_range_pct = {trimsweep.range_pct(gains):.4f}")
    print(f"gain_mid = {trimsweep.mid_gain(gains):.6f}")
    print(f"offset_step_lsb = {offset['whole']:.4f}")
    print(f"offset_step_lsb_low = {offset['low']:.4f}")
    print(f"offset_step_lsb_high = {offset['high']:.4f}")
    print(f"residue_offset_mv = {residues[OFFSET_ZERO] * 1e3:.4f}")


def main():
    sys.stdout.reconfigure(line_buffering=True)
    header, netlist, folder, vdd = runs.spice_environment()

    # Transient prefixes only on request, since CI reads the AC sweep
    if "--transient" in sys.argv[1:]:
        transient_main(folder, header, netlist, vdd)
    else:
        ac_main(folder, header, netlist, vdd)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"trim_sweep: failed: {error}", file=sys.stderr)
        sys.exit(1)
