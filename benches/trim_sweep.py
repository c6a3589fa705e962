"""Gain and offset trim sweep on the analog core"""

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from adctools import core, runs, trimsweep, waves  # noqa: E402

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


# Amplify configuration for the AC sweep: A1 with Cs on a DAC level and the offset units stepped
AC_DRIVES = dict(rsta=0, rstb=0, ctop=1, chold=0, trk=0, flip=1, cso=0, ostep=1, orst=0)

# The transfer is read at 20 kHz, where the OTA's gain error is still its DC
# value and the bench's DC paths at the summing nodes are far above the
# feedback capacitors' impedance. The octaves on either
# side show how flat it is.
AC_FREQUENCIES = (10e3, 20e3, 40e3)
AC_READ = 1

AC_DECK = """* trim sweep: amplify configuration in AC, every gain code and three offset codes
{header}

.include {netlist}

* Supply, references and bias as in the macro bench
vsupply vdd_source 0 {{vdd}}
rsupply vdd_source vdd 0.5
vground vss 0 0
vrefp_source vrefp_source 0 dc 1.25 ac 0
rrefp vrefp_source vrefp 10
vrefn_source vrefn_source 0 dc 0.45 ac 0
rrefn vrefn_source vrefn 10
vcm_source vcm_source 0 0.85
rcm vcm_source vcm 10
ibias_source vdd ibias 10u
vinp_source vinp_source 0 0.85
rvinp vinp_source vinp 50
vinn_source vinn_source 0 0.85
rvinn vinn_source vinn 50

* Switch drives held at the amplify phase's levels, through 100 Ohm
{drives}

* Trim codes through 100 Ohm
{trims}

* Blocks as in adc_core
xbias vdd vss ibias ib_amp vclamp bias
xamp vdd vss vcm ib_amp vclamp outp outn outp outn bsp bsn bfp bfn
+ gtp0 gtp1 gtp2 gtp3 gtp4 gtn0 gtn1 gtn2 gtn3 gtn4 otp0 otp1 otp2 otp3 otn0 otn1 otn2 otn3
+ rsta rsta_b rstb rstb_b ctop ctop_b chold chold_b residue_amp
xsampler vdd vss vinp vinn vrefp vrefn vcm outp outn bsp bsn bfp bfn
+ gtp0 gtp1 gtp2 gtp3 gtp4 gtn0 gtn1 gtn2 gtn3 gtn4 otp0 otp1 otp2 otp3 otn0 otn1 otn2 otn3
+ gtrim0 gtrim1 gtrim2 gtrim3 gtrim4 otrim0 otrim1 otrim2 otrim3
+ trk trk_b flip flip_b cso cso_b dacp dacp_b dacz dacz_b dacn dacn_b ostep ostep_b orst orst_b
+ sampler

* Estimated wire loads and the comparators' input capacitance, as in adc_core
cwire_outp outp vss 15f
cwire_outn outn vss 15f
ccomparator_outp outp vss 20f
ccomparator_outn outn vss 20f
cwire_bsp bsp vss 5f
cwire_bsn bsn vss 5f
cwire_bfp bfp vss 5f
cwire_bfn bfn vss 5f

* Operating point. The summing nodes and the CMFB node only hold charge in the
* amplify phase, so the bench gives them DC paths that the AC transfer does not
* see. Each output feeds its summing node, as S1 does in RST-b, through 1 GH,
* a short at DC. A 10 GOhm resistor there let junction leakage pull the summing
* nodes 0.3 V below vcm at ff_hot on the extracted cell. The inductor's current
* is in phase with the feedback capacitor's, so it must be far above Cf's
* 31 MOhm at 20 kHz: at 1e14 Ohm it moves the gain by less than 3e-7.
* The outputs feed the CMFB node through a divider to ground set to
* vclamp / vcm, because the CMFB capacitors hold it at the output common mode
* less vcm - vclamp, and a path to vclamp alone leaves the common mode without
* feedback and the outputs at a rail.
lhold_p outp xamp.sump 1g
lhold_n outn xamp.sumn 1g
rcmfb_p outp xamp.vcmfb 100meg
rcmfb_n outn xamp.vcmfb 100meg
rcmfb_ground xamp.vcmfb vss 377meg

.control
set wr_singlescale
set wr_vecnames

* Divider of the CMFB path from this corner's clamp level
op
let ratio = v(vclamp) / v(vcm)
let ground_resistance = 5e7 * ratio / (1 - ratio)
alter rcmfb_ground = $&ground_resistance
echo "CMFB divider ratio $&ratio"

{analyses}
.endc
.end
"""


def drive_sources(drives):
    """Return DC sources for each switch drive and its complement."""
    lines = []
    for name, value in drives.items():
        for suffix, level in (("", value), ("_b", 1 - value)):
            text = "{vdd}" if level else "0"
            lines.append(f"v{name}{suffix} {name}{suffix}_source 0 {text}")
            lines.append(f"r{name}{suffix} {name}{suffix}_source {name}{suffix} 100")
    return "\n".join(lines)


def trim_sources():
    """Return DC sources for the trim pins, each set later by alter."""
    lines = []
    for name in [f"gtrim{bit}" for bit in range(5)] + [f"otrim{bit}" for bit in range(4)]:
        lines.append(f"v{name} {name}_source 0 0")
        lines.append(f"r{name} {name}_source {name} 100")
    return "\n".join(lines)


def ac_plan():
    """Return the AC cases: every gain code at D = +1, then three offset codes at D = 0 from each reference."""
    cases = [dict(name=f"gain_{code:02d}", gtrim=code, otrim=OFFSET_ZERO, decision=1, drive="both")
             for code in range(trimsweep.GAIN_CODES)]
    for code in trimsweep.OFFSET_CODES:
        for reference in ("vrefp", "vrefn"):
            cases.append(dict(name=f"offset_{code:02d}_{reference}", gtrim=MID_GAIN, otrim=code,
                              decision=0, drive=reference))
    return cases


def ac_commands(case, vdd):
    """Return the control lines that set one case's codes and sources and run its AC analysis."""
    lines = [f"* {case['name']}"]
    for bit in range(5):
        lines.append(f"alter vgtrim{bit} dc = {vdd if case['gtrim'] >> bit & 1 else 0}")
    for bit in range(4):
        lines.append(f"alter votrim{bit} dc = {vdd if case['otrim'] >> bit & 1 else 0}")
    dac = {1: "dacp", 0: "dacz", -1: "dacn"}[case["decision"]]
    for name in ("dacp", "dacz", "dacn"):
        on = name == dac
        lines.append(f"alter v{name} dc = {vdd if on else 0}")
        lines.append(f"alter v{name}_b dc = {0 if on else vdd}")
    magnitude = {"both": (0.5, -0.5), "vrefp": (1, 0), "vrefn": (0, 1)}[case["drive"]]
    lines.append(f"alter vrefp_source acmag = {magnitude[0]}")
    lines.append(f"alter vrefn_source acmag = {magnitude[1]}")
    low, high = AC_FREQUENCIES[0], AC_FREQUENCIES[-1]
    lines.append(f"ac oct 1 {low:g} {high:g}")
    lines.append("let out_real = real(v(outp) - v(outn))")
    lines.append("let out_imag = imag(v(outp) - v(outn))")
    lines.append(f"wrdata {case['name']}.txt out_real out_imag")
    lines.append("op")
    lines.append("let reference_p = v(vrefp) - v(vcm)")
    lines.append("let reference_n = v(vrefn) - v(vcm)")
    lines.append(f"wrdata {case['name']}_op.txt reference_p reference_n")
    return lines


def write_ac_deck(folder, header, netlist, vdd, cases):
    """Write the AC deck and its .spiceinit into folder and return the deck's path."""
    drives = dict(AC_DRIVES, dacp=0, dacz=0, dacn=0)
    analyses = []
    for case in cases:
        analyses += ac_commands(case, vdd)
    deck = AC_DECK.format(header=header, netlist=netlist, drives=drive_sources(drives),
                          trims=trim_sources(), analyses="\n".join(analyses))
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "deck.sp"
    path.write_text(deck)
    (folder / ".spiceinit").write_text(runs.SPICEINIT.format(root=runs.ROOT))
    return path


def read_ac(folder, case):
    """Return one case's transfers at the AC frequencies and its reference steps from vcm."""
    table = waves.read_table(folder / f"{case['name']}.txt", ["out_real", "out_imag"])
    frequency = list(table["frequency"]) if "frequency" in table else list(table["time"])
    if len(frequency) != len(AC_FREQUENCIES):
        raise RuntimeError(f"{case['name']}: {len(frequency)} AC points, expected {len(AC_FREQUENCIES)}")
    transfers = [complex(real, imag) for real, imag in zip(table["out_real"], table["out_imag"])]
    levels = waves.read_table(folder / f"{case['name']}_op.txt", ["reference_p", "reference_n"])
    return transfers, levels["reference_p"][0], levels["reference_n"][0]


def ac_main(folder, header, netlist, vdd):
    """Run the AC sweep and print the trim figures."""
    cases = ac_plan()
    path = write_ac_deck(folder / "ac", header, netlist, vdd, cases)
    print(f"trim_sweep: AC deck with {len(cases)} cases (32 gain codes, 3 offset codes from each reference)")
    runs.run_decks([path], table=f"{cases[-1]['name']}_op.txt")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"trim_sweep: ngspice done in {cpu.ru_utime + cpu.ru_stime:.1f} CPU seconds")

    gains, flatness = [], []
    transfers = {}
    for case in cases:
        transfers[case["name"]] = read_ac(path.parent, case)
    for code in range(trimsweep.GAIN_CODES):
        values, _, _ = transfers[f"gain_{code:02d}"]
        gain = trimsweep.gain_from_transfer(values[AC_READ])
        gains.append(gain)
        flatness.append([trimsweep.gain_from_transfer(value) - gain for value in values])
    steps = trimsweep.steps_pct(gains)
    for code, gain in enumerate(gains):
        after = f", step to code {code + 1} {steps[code]:.5f} %" if code < len(steps) else ""
        moves = ", ".join(f"{delta * 1e6:+.1f}e-6 at {frequency:g} Hz"
                          for delta, frequency in zip(flatness[code], AC_FREQUENCIES))
        print(f"trim_sweep: code {code:2d} gain {gain:.6f}{after} ({moves})")

    residues = {}
    for code in trimsweep.OFFSET_CODES:
        positive, step_p, _ = transfers[f"offset_{code:02d}_vrefp"]
        negative, _, step_n = transfers[f"offset_{code:02d}_vrefn"]
        residues[code] = trimsweep.offset_residue(positive[AC_READ], negative[AC_READ], step_p, step_n)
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
