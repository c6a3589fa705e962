"""Amplify configuration of the residue amplifier in AC"""

from adctools import runs, waves

TITLE = "trim sweep: amplify configuration in AC, every gain code and three offset codes"

# Amplify configuration for the AC sweep: A1 with Cs on a DAC level and the offset units stepped
AC_DRIVES = dict(rsta=0, rstb=0, ctop=1, chold=0, trk=0, flip=1, cso=0, ostep=1, orst=0)

# The transfer is read at 20 kHz, where the OTA's gain error is still its DC
# value and the bench's DC paths at the summing nodes are far above the
# feedback capacitors' impedance. The octaves on either
# side show how flat it is.
AC_FREQUENCIES = (10e3, 20e3, 40e3)
AC_READ = 1

AC_DECK = """* {title}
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
{probes}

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


def ac_commands(case, vdd, levels=True):
    """Return the control lines that set one case's codes and sources and run its AC analysis.

    A case driven by "steps" drives each reference with its own step from
    vcm, as the vectors reference_p and reference_n hold them, so that its
    transfer is the offset units' charge step on r1. levels=False leaves
    out the operating point that records the reference levels.
    """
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
    magnitude = {"both": (0.5, -0.5), "vrefp": (1, 0), "vrefn": (0, 1),
                 "steps": ("$&reference_p", "$&reference_n")}[case["drive"]]
    lines.append(f"alter vrefp_source acmag = {magnitude[0]}")
    lines.append(f"alter vrefn_source acmag = {magnitude[1]}")
    low, high = AC_FREQUENCIES[0], AC_FREQUENCIES[-1]
    lines.append(f"ac oct 1 {low:g} {high:g}")
    lines.append("let out_real = real(v(outp) - v(outn))")
    lines.append("let out_imag = imag(v(outp) - v(outn))")
    lines.append(f"wrdata {case['name']}.txt out_real out_imag")
    if not levels:
        return lines
    lines.append("op")
    lines.append("let reference_p = v(vrefp) - v(vcm)")
    lines.append("let reference_n = v(vrefn) - v(vcm)")
    lines.append(f"wrdata {case['name']}_op.txt reference_p reference_n")
    return lines


def write_ac_deck(folder, header, netlist, vdd, cases, title=TITLE, analyses=(), probes=""):
    """Write the AC deck and its .spiceinit into folder and return the deck's path.

    cases are AC cases, or control lines as they are. probes are further
    circuit lines, such as noiseless probes for a noise analysis.
    """
    drives = dict(AC_DRIVES, dacp=0, dacz=0, dacn=0)
    lines = []
    for case in cases:
        lines += [case] if isinstance(case, str) else ac_commands(case, vdd)
    lines += list(analyses)
    deck = AC_DECK.format(title=title, header=header, netlist=netlist, drives=drive_sources(drives),
                          trims=trim_sources(), analyses="\n".join(lines), probes=probes)
    return runs.write_run(folder, deck)


def read_transfers(folder, case):
    """Return one case's transfers at the AC frequencies."""
    table = waves.read_table(folder / f"{case['name']}.txt", ["out_real", "out_imag"])
    frequency = list(table["frequency"]) if "frequency" in table else list(table["time"])
    if len(frequency) != len(AC_FREQUENCIES):
        raise RuntimeError(f"{case['name']}: {len(frequency)} AC points, expected {len(AC_FREQUENCIES)}")
    return [complex(real, imag) for real, imag in zip(table["out_real"], table["out_imag"])]


def read_ac(folder, case):
    """Return one case's transfers at the AC frequencies and its reference steps from vcm."""
    transfers = read_transfers(folder, case)
    levels = waves.read_table(folder / f"{case['name']}_op.txt", ["reference_p", "reference_n"])
    return transfers, levels["reference_p"][0], levels["reference_n"][0]
