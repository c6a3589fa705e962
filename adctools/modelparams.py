"""Model parameters from block benches"""

import math
import re
import resource

from adctools import amplify, core, runs, trimsweep, waves
from adctools.model import GAIN_CODES, HALF_PERIOD_NS, OFFSET_CODES, check_parameters

# Codes of the small-signal deck: every gain and offset code. On the drawn cell the
# wiring between the trim groups couples them, and at ff_hot gain code 31 missed the
# sum of its bits by 0.0037% of gain, a tenth of a gain step, so no code is taken
# from the others (doc/notes/model_trim_codes.md).
GAIN_PROBES = tuple(range(GAIN_CODES))
OFFSET_PROBES = tuple(range(OFFSET_CODES))
MID_GAIN = 16
OFFSET_ZERO = 8

# Noise bands. The offset storage and the once-a-conversion reset remove what is
# slower than a conversion, so the estimate starts at the conversion rate.
NOISE_START = 250e3
NOISE_STOP = 100e9
NOISE_POINTS = 10
NOISE_GMIN = 1e-10

# Largest output common mode and difference of a noise configuration's operating point
NOISE_CM_LIMIT = 0.05
NOISE_DIFFERENCE_LIMIT = 0.005

# Switch drives of the three noise configurations, as clockgen sets them
SAMPLE_DRIVES = dict(rsta=0, rstb=1, ctop=1, chold=0, trk=1, flip=0, cso=0, ostep=0, orst=1,
                     dacp=0, dacz=0, dacn=0)
AMPLIFY_DRIVES = dict(amplify.AC_DRIVES, dacp=0, dacz=1, dacn=0)
HOLD_DRIVES = dict(rsta=0, rstb=0, ctop=0, chold=1, trk=0, flip=1, cso=1, ostep=1, orst=0,
                   dacp=0, dacz=0, dacn=0)

# Noiseless probes of the held charge. The sample is the mean of the voltages
# across Cs and Cf when S1 opens, and in hold Cs alone samples the output.
NOISE_PROBES = """* Noiseless probes of the sampled voltages
bsample_probe sample_probe 0 v = 0.5 * (v(bsp) - v(xamp.ctp) - v(bsn) + v(xamp.ctn)
+ + v(bfp) - v(xamp.sump) - v(bfn) + v(xamp.sumn))
bhold_probe hold_probe 0 v = v(bsp) - v(xamp.ctp) - v(bsn) + v(xamp.ctn)
bamplify_probe amplify_probe 0 v = v(outp) - v(outn)"""
NOISE_CASES = (("amplify", AMPLIFY_DRIVES), ("hold", HOLD_DRIVES), ("sample", SAMPLE_DRIVES))

# Transient of the core: one conversion of +0.3 V with D forced to +1, 0 and -1
# in A1 to A3, so that the residues stay within +-0.4 V. A1 lasts two half
# periods, so its end is the settled first residue and one half period into
# it is the residue that the circuit keeps.
TRANSIENT_INPUT = 0.3
TRANSIENT_DECISIONS = (1, 0, -1)
TRANSIENT_HALVES = tuple(range(13))
STRETCHED_HALF = 7
TRANSIENT_RELTOL = 1e-4
TRANSIENT_SAVES = ["v(xcore.outp)", "v(xcore.outn)", "v(vrefp)", "v(vrefn)"]

# Comparator searches: both comparators in one deck, a strobe every 50 ns
THRESHOLD_SPAN = (0.12, 0.28)
THRESHOLD_STEPS = 9
DECISION_OVERDRIVES = (10e-3, 2e-3)

# Decision window from the clock budget
# The DAC select latches close at the end of the phi1 after the strobe, which the
# budget shortens by its largest non-overlap gap of 8 ns.
DECISION_WINDOW_NS = HALF_PERIOD_NS - 8.0

# Assumed comparator noise
# No .noise analysis applies to a regenerating latch, so the comparator noise is an
# assumed figure. The +-200 mV redundancy absorbs any decision that it turns.
COMPARATOR_NOISE_MV = 1.0


def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{what} is {value!r}, not a finite number")
    return float(value)


def gains_from_probes(probes):
    """Return the 32 residue gains, each from its own code's probe."""
    missing = [code for code in GAIN_PROBES if code not in probes]
    if missing:
        raise ValueError(f"no gain for codes {missing}")
    gains = []
    for code in GAIN_PROBES:
        gain = _finite(probes[code], f"gain of code {code}")
        if gain <= 1:
            raise ValueError(f"gain of code {code} is {gain}, not above 1")
        gains.append(gain)
    return gains


def injections_from_probes(probes):
    """Return the charge step of each offset code on r1, in volts, each from its own code's probe."""
    missing = [code for code in OFFSET_PROBES if code not in probes]
    if missing:
        raise ValueError(f"no offset step for codes {missing}")
    return [_finite(probes[code], f"offset step of code {code}") for code in OFFSET_PROBES]


def settled_target(residue, previous, share):
    """Return the target of an amplify phase from its residue, r = target - (target - previous) share."""
    return (residue - share * previous) / (1 - share)


def transient_figures(readings, gain, vin, decisions=TRANSIENT_DECISIONS):
    """Return the transient's model figures from its residues, in volts.

    readings holds held (end of H0), early and settled (one and two half
    periods into A1), hold1, amplify2, hold2, amplify3, hold3 and vref.
    gain is the residue gain at the run's gain code. With D forced to
    +1, 0 and -1 the residues obey r = G r' - D (G - 1) Vref + offset.
    """
    names = ("held", "early", "settled", "hold1", "amplify2", "hold2", "amplify3", "hold3", "vref")
    missing = [name for name in names if name not in readings]
    if missing:
        raise ValueError(f"transient readings lack {', '.join(missing)}")
    value = {name: _finite(readings[name], name) for name in names}
    gain = _finite(gain, "gain")
    vin = _finite(vin, "input")
    if tuple(decisions) != TRANSIENT_DECISIONS:
        raise ValueError(f"decisions {decisions} are not the transient's {TRANSIENT_DECISIONS}")
    if abs(vin) < 0.05:
        raise ValueError(f"input of {vin * 1e3:.1f} mV is too small to give the sample gain")
    vref = value["vref"]
    dac = (gain - 1) * vref

    # Settling of A1, the share of its step still missing half a period in
    step = value["settled"] - value["held"]
    if abs(step) < 0.05:
        raise ValueError(f"A1 step of {step * 1e3:.1f} mV is too small to judge settling")
    share = (value["settled"] - value["early"]) / step

    # Offsets of A1 (D +1) and of A2 (D 0) and A3 (D -1)
    first = value["settled"] - (gain * value["held"] - dac)
    target2 = settled_target(value["amplify2"], value["hold1"], max(share, 0.0))
    target3 = settled_target(value["amplify3"], value["hold2"], max(share, 0.0))
    cycle_zero = target2 - gain * value["hold1"]
    cycle_minus = target3 - gain * value["hold2"] - dac

    return dict(sample_gain=value["held"] / vin, first_offset=first,
                cycle_offset=(cycle_zero + cycle_minus) / 2, cycle_offset_zero=cycle_zero,
                cycle_offset_minus=cycle_minus, settling_share=share, step=step,
                hold_minus=value["hold3"] - value["amplify3"],
                hold_zero=value["hold2"] - value["amplify2"],
                hold_plus=value["hold1"] - value["settled"], vref=vref)


def decision_fit(overdrives, times):
    """Return (tau, offset) of t = offset + tau ln(1 V / overdrive) through two decisions."""
    if len(overdrives) != 2 or len(times) != 2:
        raise ValueError("a decision fit takes two overdrives and two times")
    small, large = sorted(zip((_finite(o, "overdrive") for o in overdrives),
                              (_finite(t, "decision time") for t in times)))
    if small[0] <= 0 or small[0] == large[0]:
        raise ValueError(f"overdrives {overdrives} must be positive and unequal")
    tau = (small[1] - large[1]) / math.log(large[0] / small[0])
    if tau <= 0:
        raise ValueError(f"decision at {small[0] * 1e3:g} mV is not slower than at "
                         f"{large[0] * 1e3:g} mV")
    return tau, small[1] - tau * math.log(1 / small[0])


def input_noise(sample, residue, cycles=9):
    """Return the input-referred rms of the sample noise and a residue noise on every cycle.

    The noise of residue k reaches the input divided by 2^k, and only the
    first nine residues reach a decision that the code keeps.
    """
    sample = _finite(sample, "sample noise")
    residue = _finite(residue, "residue noise")
    if sample < 0 or residue < 0:
        raise ValueError("a noise figure is negative")
    return math.sqrt(sample**2 + residue**2 * sum(4.0**-k for k in range(1, cycles + 1)))


def read_scalar(path, name):
    """Return one value from a wrdata file of scalars."""
    table = waves.read_table(path, [name])
    if len(table[name]) != 1:
        raise ValueError(f"{path}: {name} has {len(table[name])} values, not one")
    return float(table[name][0])


# Small-signal deck: AC cases, then the noise analyses

def small_signal_cases():
    """Return the AC cases: gain probes at D = +1, offset probes at D = 0 with both references."""
    gains = [dict(name=f"gain_{code:02d}", gtrim=code, otrim=OFFSET_ZERO, decision=1, drive="both")
             for code in GAIN_PROBES]
    offsets = [dict(name=f"offset_{code:02d}", gtrim=MID_GAIN, otrim=code, decision=0, drive="steps")
               for code in OFFSET_PROBES]
    return gains, offsets


def small_signal_commands(vdd):
    """Return the control lines of the AC cases, each without its own operating point."""
    gains, offsets = small_signal_cases()
    lines = []
    for case in gains:
        lines += amplify.ac_commands(case, vdd, levels=False)
    lines += ["* Reference steps from vcm, which the offset units take in A1", "op",
              "let reference_p = v(vrefp) - v(vcm)", "let reference_n = v(vrefn) - v(vcm)",
              "wrdata reference_steps.txt reference_p reference_n"]
    for case in offsets:
        lines += amplify.ac_commands(case, vdd, levels=False)
    return lines


def noise_commands(vdd):
    """Return the control lines of the three noise analyses at mid trim codes."""
    # The noise analysis's own operating point fails at the default gmin in the
    # amplify and hold configurations, where a plain op converges, so gmin is
    # raised for it. This moves the amplify noise by about 1.5% at tt.
    lines = ["* Noise at mid trim codes, AC drives off", f"option gmin={NOISE_GMIN:g}"]
    for bit in range(5):
        lines.append(f"alter vgtrim{bit} dc = {vdd if MID_GAIN >> bit & 1 else 0}")
    for bit in range(4):
        lines.append(f"alter votrim{bit} dc = {vdd if OFFSET_ZERO >> bit & 1 else 0}")
    lines += ["alter vrefp_source acmag = 1", "alter vrefn_source acmag = 0"]
    for name, drives in NOISE_CASES:
        lines.append(f"* {name} configuration")
        for switch, on in drives.items():
            lines.append(f"alter v{switch} dc = {vdd if on else 0}")
            lines.append(f"alter v{switch}_b dc = {0 if on else vdd}")

        lines.append(f"noise v({name}_probe) vrefp_source dec {NOISE_POINTS} "
                     f"{NOISE_START:g} {NOISE_STOP:g}")
        lines.append(f"let {name}_total = onoise_total")
        lines.append(f"wrdata noise_{name}.txt {name}_total")

        # Operating point check of the configuration
        lines.append("op")
        lines.append("let output_cm = (v(outp) + v(outn)) / 2 - v(vcm)")
        lines.append("let output_difference = v(outp) - v(outn)")
        lines.append(f"wrdata noise_{name}_op.txt output_cm output_difference")
    return lines


def small_signal(header, netlist, folder, vdd, label):
    """Run the small-signal deck and return gains, offset steps and noise in volts."""
    gains, offsets = small_signal_cases()
    path = amplify.write_ac_deck(folder, header, netlist, vdd, small_signal_commands(vdd),
                                 title="model bench: gain and offset trim in AC, then noise",
                                 analyses=noise_commands(vdd), probes=NOISE_PROBES)
    print(f"{label}: small-signal deck, {len(gains) + len(offsets)} AC cases and "
          f"{len(NOISE_CASES)} noise analyses")
    runs.run_decks([path], table=f"noise_{NOISE_CASES[-1][0]}_op.txt")

    # Gains, and the offset units' step, the real part of a transfer driven by the steps
    probes = {case["gtrim"]: trimsweep.gain_from_transfer(
        amplify.read_transfers(folder, case)[amplify.AC_READ]) for case in gains}
    gains = gains_from_probes(probes)
    steps = {case["otrim"]: amplify.read_transfers(folder, case)[amplify.AC_READ].real
             for case in offsets}
    injections = injections_from_probes(steps)
    noise = {name: read_scalar(folder / f"noise_{name}.txt", f"{name}_total")
             for name, _ in NOISE_CASES}
    for name, _ in NOISE_CASES:
        common = read_scalar(folder / f"noise_{name}_op.txt", "output_cm")
        difference = read_scalar(folder / f"noise_{name}_op.txt", "output_difference")
        if abs(common) > NOISE_CM_LIMIT or abs(difference) > NOISE_DIFFERENCE_LIMIT:
            raise RuntimeError(f"{name} configuration's operating point has its outputs "
                               f"{common * 1e3:+.1f} mV from vcm and {difference * 1e3:+.1f} mV apart")
    return dict(gains=gains, injections=injections, noise=noise)


# Comparator deck

COMPARATOR_DECK = """* model bench: comparator thresholds and decision times
{header}

.include {netlist}

* Supplies, comparators on their own source
vsup vdd 0 {{vdd}}
vcmp vdd_cmp 0 {{vdd}}

* References through their source resistance
vrefp_source refp_source 0 1.25
rrefp refp_source vrefp 100
crefp vrefp 0 2p
vrefn_source refn_source 0 0.45
rrefn refn_source vrefn 100
crefn vrefn 0 2p

* One residue pair for each comparator at cm + d/2 and cm - d/2, from 1 kOhm
* with 500 fF. The pulse sources add a step that holds only for the first strobe.
vcm cm 0 0.85
{pairs}

* Strobe every 50 ns with 1 ns edges through 200 Ohm: the first at 5 ns
* sets the latch, the second at 55 ns decides
vclk clk_source 0 pulse(0 {{vdd}} 5n 1n 1n 24n 50n)
rclk clk_source clk 200
cclk clk 0 5f

* hi compares the high pair, lo the low pair with its inputs swapped
xhi vdd_cmp 0 high_p high_n vrefp vrefn clk hi hi_b comparator
xlo vdd_cmp 0 low_n low_p vrefp vrefn clk lo lo_b comparator

* One inverter on each output as the next stage
xloadhi vdd 0 hi hi_load load_inverter
xloadhib vdd 0 hi_b hi_b_load load_inverter
xloadlo vdd 0 lo lo_load load_inverter
xloadlob vdd 0 lo_b lo_b_load load_inverter

.subckt load_inverter vdd vss a y
xn y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

.control
* Vectors made before the first analysis live in the const plot and keep their values
let half = 0
let step = 0
let low_hi = {span_low}
let high_hi = {span_high}
let low_lo = -{span_high}
let high_lo = -{span_low}
let d_hi = 0
let d_lo = 0
let threshold_hi = 0
let threshold_lo = 0
let overdrives = vector({decisions})
{overdrives}
let index = 0
let overdrive = 0
let first_hi = 0
let first_lo = 0
let last_hi = 0
let last_lo = 0
let decision_hi = 0
let decision_lo = 0

op
let half = v(vdd) / 2
save v(hi) v(lo) v(clk)

* Thresholds by binary search on both comparators at once. The first strobe
* sees d - 0.1 V for hi and d + 0.1 V for lo, so that each latch starts low.
alter @vhigh_step_p[pulse] = [ -0.05 0 40n 1n 1n 1 2 ]
alter @vhigh_step_n[pulse] = [ -0.05 0 40n 1n 1n 1 2 ]
alter @vlow_step_p[pulse] = [ 0.05 0 40n 1n 1n 1 2 ]
alter @vlow_step_n[pulse] = [ 0.05 0 40n 1n 1n 1 2 ]
while step < {steps}
  let d_hi = (low_hi + high_hi) / 2
  let d_lo = (low_lo + high_lo) / 2
  alter vhigh_p dc = $&d_hi/2
  alter vhigh_n dc = $&d_hi/2
  alter vlow_p dc = $&d_lo/2
  alter vlow_n dc = $&d_lo/2
  tran 0.1n 80n 0 0.1n
  let last_hi = v(hi)[length(v(hi)) - 1]
  let last_lo = v(lo)[length(v(lo)) - 1]
  if last_hi > half
    let high_hi = d_hi
  else
    let low_hi = d_hi
  end
  if last_lo > half
    let low_lo = d_lo
  else
    let high_lo = d_lo
  end
  let step = step + 1
end
let threshold_hi = (low_hi + high_hi) / 2
let threshold_lo = (low_lo + high_lo) / 2
let threshold_hi_mv = threshold_hi * 1000
let threshold_lo_mv = threshold_lo * 1000
echo "comparator threshold hi $&threshold_hi_mv mV" > comparator.txt
echo "comparator threshold lo $&threshold_lo_mv mV" >> comparator.txt

* Decision times past each threshold, after a low latch
while index < {decisions}
  let overdrive = overdrives[index]
  let d_hi = threshold_hi + overdrive
  let d_lo = threshold_lo - overdrive
  alter vhigh_p dc = $&d_hi/2
  alter vhigh_n dc = $&d_hi/2
  alter vlow_p dc = $&d_lo/2
  alter vlow_n dc = $&d_lo/2
  tran 0.1n 80n 0 0.1n
  meas tran first_hi find v(hi) at=50n
  meas tran first_lo find v(lo) at=50n
  let last_hi = v(hi)[length(v(hi)) - 1]
  let last_lo = v(lo)[length(v(lo)) - 1]
  let decision_hi = -1
  let decision_lo = -1
  meas tran strobe_rise when v(clk)=$&half rise=2
  if (first_hi < half) & (last_hi > half)
    meas tran hi_rise when v(hi)=$&half rise=1 from=52n
    let decision_hi = (hi_rise - strobe_rise) * 1e9
  end
  if (first_lo < half) & (last_lo > half)
    meas tran lo_rise when v(lo)=$&half rise=1 from=52n
    let decision_lo = (lo_rise - strobe_rise) * 1e9
  end
  let overdrive_mv = overdrive * 1000
  echo "comparator decision $&overdrive_mv mV hi $&decision_hi ns lo $&decision_lo ns" >> comparator.txt
  let index = index + 1
end
.endc
.end
"""

PAIR = """v{name}_p {name}_dp cm dc 0
v{name}_step_p {name}_source_p {name}_dp pulse(0 0 40n 1n 1n 1 2)
v{name}_n cm {name}_dn dc 0
v{name}_step_n {name}_dn {name}_source_n pulse(0 0 40n 1n 1n 1 2)
r{name}_p {name}_source_p {name}_p 1k
r{name}_n {name}_source_n {name}_n 1k
c{name}_p {name}_p 0 500f
c{name}_n {name}_n 0 500f"""

NUMBER = r"([-+0-9.eE]+)"


def parse_comparator(text):
    """Return thresholds in volts and decision times in ns from the comparator deck's results."""
    found = {}
    for side in ("hi", "lo"):
        match = re.findall(rf"^comparator threshold {side} {NUMBER} mV$", text, re.M)
        if len(match) != 1:
            raise ValueError(f"comparator results have {len(match)} {side} thresholds")
        found[f"threshold_{side}"] = float(match[0]) * 1e-3
    decisions = re.findall(rf"^comparator decision {NUMBER} mV hi {NUMBER} ns lo {NUMBER} ns$",
                           text, re.M)
    if len(decisions) != len(DECISION_OVERDRIVES):
        raise ValueError(f"comparator results have {len(decisions)} decision lines, "
                         f"expected {len(DECISION_OVERDRIVES)}")
    found["overdrives"] = [float(line[0]) * 1e-3 for line in decisions]
    for column, side in ((1, "hi"), (2, "lo")):
        times = [float(line[column]) for line in decisions]
        if any(time <= 0 for time in times):
            raise ValueError(f"the {side} comparator did not decide at every overdrive")
        found[f"decision_{side}"] = times
    return found


def comparator(header, netlist, folder, vdd, label):
    """Run the comparator deck and return its thresholds and decision fit."""
    deck = COMPARATOR_DECK.format(
        header=header, netlist=netlist, pairs="\n".join(PAIR.format(name=name) for name in ("high", "low")),
        span_low=THRESHOLD_SPAN[0], span_high=THRESHOLD_SPAN[1], steps=THRESHOLD_STEPS,
        decisions=len(DECISION_OVERDRIVES),
        overdrives="\n".join(f"let overdrives[{index}] = {value:g}"
                             for index, value in enumerate(DECISION_OVERDRIVES)))
    path = runs.write_run(folder, deck)
    (folder / "comparator.txt").unlink(missing_ok=True)
    print(f"{label}: comparator deck, {THRESHOLD_STEPS} search steps and "
          f"{len(DECISION_OVERDRIVES)} timed decisions")
    runs.run_decks([path], table="comparator.txt")
    found = parse_comparator((folder / "comparator.txt").read_text())

    # Slower of the two comparators at each overdrive
    times = [max(high, low) for high, low in zip(found["decision_hi"], found["decision_lo"])]
    found["tau"], found["offset"] = decision_fit(found["overdrives"], times)
    return found


# Transient of the core

def transient_schedule():
    """Return the half phases, their lengths and the conversion of the transient."""
    halves = [(half, 0) for half in TRANSIENT_HALVES]
    lengths = [2 if half == STRETCHED_HALF else 1 for half in TRANSIENT_HALVES]
    conversion = dict(vin=TRANSIENT_INPUT, gtrim=MID_GAIN, otrim=OFFSET_ZERO, forced=None, ext=False,
                      decisions=TRANSIENT_DECISIONS)
    return halves, lengths, conversion


def transient(header, netlist, folder, label):
    """Run the core transient and return its residues in volts."""
    halves, lengths, conversion = transient_schedule()
    path = core.write_deck(folder, header, netlist, [conversion], halves,
                           f".option reltol={TRANSIENT_RELTOL:g}", TRANSIENT_SAVES,
                           "model bench: one conversion with D forced in A1 to A3, A1 stretched",
                           lengths=lengths)
    print(f"{label}: core transient, vin {TRANSIENT_INPUT * 1e3:+.0f} mV, D forced "
          f"{' '.join(f'{d:+d}' for d in TRANSIENT_DECISIONS)}, A1 held two half periods "
          f"(reltol {TRANSIENT_RELTOL:g})")
    runs.run_decks([path])
    table = waves.read_table(folder / "run.txt", TRANSIENT_SAVES)
    time = table["time"]
    starts = core.half_starts(len(halves), lengths)

    def residue(instant):
        return (waves.value_at(time, table["v(xcore.outp)"], instant)
                - waves.value_at(time, table["v(xcore.outn)"], instant))

    def end(half):
        return starts[TRANSIENT_HALVES.index(half) + 1] - core.READ_BEFORE

    a1 = TRANSIENT_HALVES.index(STRETCHED_HALF)
    return dict(held=residue(end(6)), early=residue(starts[a1] + core.HALF - core.READ_BEFORE),
                settled=residue(end(7)), hold1=residue(end(8)), amplify2=residue(end(9)),
                hold2=residue(end(10)), amplify3=residue(end(11)), hold3=residue(end(12)),
                vref=waves.value_at(time, table["v(vrefp)"], end(7))
                - waves.value_at(time, table["v(vrefn)"], end(7)))


# Whole set

def cpu_seconds():
    """Return the CPU seconds of finished child processes."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def measure(header, netlist, folder, vdd, corner, label):
    """Run the block benches through one header and return the model's parameters and the figures."""
    start = cpu_seconds()
    small = small_signal(header, netlist, folder / "small_signal", vdd, label)
    gains = small["gains"]
    print(f"{label}: gain {gains[0]:.6f} at gtrim 0, {gains[15]:.6f} at 15, {gains[16]:.6f} at 16, "
          f"{gains[31]:.6f} at 31")
    print(f"{label}: offset trim step {(small['injections'][15] - small['injections'][0]) / 15 * 1e3:+.4f} "
          f"mV a code on r1")

    threshold = comparator(header, netlist, folder / "comparator", vdd, label)
    print(f"{label}: thresholds {threshold['threshold_hi'] * 1e3:+.2f} mV and "
          f"{threshold['threshold_lo'] * 1e3:+.2f} mV, decisions "
          + ", ".join(f"{max(h, l):.2f} ns at {o * 1e3:g} mV" for o, h, l in
                      zip(threshold["overdrives"], threshold["decision_hi"], threshold["decision_lo"])))

    readings = transient(header, netlist, folder / "transient", label)
    figures = transient_figures(readings, gains[MID_GAIN], TRANSIENT_INPUT)
    print(f"{label}: held input {readings['held'] * 1e3:+.4f} mV, first residue "
          f"{readings['settled'] * 1e3:+.4f} mV settled and {readings['early'] * 1e3:+.4f} mV "
          f"one half period in")
    print(f"{label}: first offset {figures['first_offset'] * 1e3:+.4f} mV at otrim 8, cycle offset "
          f"{figures['cycle_offset_zero'] * 1e3:+.4f} mV (D 0) and "
          f"{figures['cycle_offset_minus'] * 1e3:+.4f} mV (D -1)")
    print(f"{label}: hold steps {figures['hold_minus'] * 1e3:+.4f}, {figures['hold_zero'] * 1e3:+.4f} "
          f"and {figures['hold_plus'] * 1e3:+.4f} mV for D -1, 0 and +1")
    share = figures["settling_share"]
    print(f"{label}: A1 step {figures['step'] * 1e3:+.1f} mV leaves {share * 100:+.5f}% unsettled "
          f"one half period in; the model takes settling as linear in the step")
    if share < 0:
        print(f"{label}: the residue overshoots, which the model cannot take, so its settling is zero")

    noise = small["noise"]
    residue_noise = math.hypot(noise["amplify"], noise["hold"])
    print(f"{label}: thermal noise estimates from .noise: sample {noise['sample'] * 1e3:.4f} mV, "
          f"amplify {noise['amplify'] * 1e3:.4f} mV and hold {noise['hold'] * 1e3:.4f} mV rms, "
          f"{input_noise(noise['sample'], residue_noise) * 1e3:.4f} mV rms at the input")
    print(f"{label}: comparator noise {COMPARATOR_NOISE_MV} mV rms is assumed, not simulated, "
          f"and the decision window of {DECISION_WINDOW_NS:.1f} ns comes from the clock budget")

    injections = small["injections"]
    params = dict(
        corner=corner, source=f"model bench block runs, {label}",
        vref=figures["vref"], sample_gain=figures["sample_gain"], gain=gains,
        first_offset_mv=[(figures["first_offset"] + step - injections[OFFSET_ZERO]) * 1e3
                         for step in injections],
        cycle_offset_mv=figures["cycle_offset"] * 1e3,
        hold_step_mv=[figures[f"hold_{name}"] * 1e3 for name in ("minus", "zero", "plus")],
        threshold_hi_mv=threshold["threshold_hi"] * 1e3,
        threshold_lo_mv=threshold["threshold_lo"] * 1e3,
        settling_linear=max(share, 0.0), settling_quadratic=0.0,
        noise_sample_mv=noise["sample"] * 1e3, noise_residue_mv=residue_noise * 1e3,
        noise_comparator_mv=COMPARATOR_NOISE_MV,
        decision_tau_ns=threshold["tau"], decision_offset_ns=max(threshold["offset"], 0.0),
        decision_window_ns=DECISION_WINDOW_NS)
    print(f"{label}: block benches took {cpu_seconds() - start:.1f} CPU seconds")
    return check_parameters(params), dict(figures, noise_input=input_noise(noise["sample"], residue_noise))
