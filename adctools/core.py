"""Analog core runs with the sequencer's enables from sources"""

from adctools import codes, records, runs, trim, waves

HALF = runs.HALF
EDGE = 1e-9

# Enables change 2 ns after their clock edge starts, as the sequencer's registers do
ENABLE_DELAY = 2e-9

# Inputs and trim codes change 20 ns into RST-a, once the ties and resets are on
CODE_DELAY = 20e-9

# Decisions and residues are read 3 ns before the clock edge that ends their half phase
READ_BEFORE = 3e-9

# Two periods of RST-a first, so that the enable latches leave their operating point
STARTUP = (0, 1, 0, 1)

NORMAL_HALVES = 2 * runs.NORMAL_PERIODS
EXTENDED_HALVES = 2 * runs.EXTENDED_PERIODS

PHI1 = ["en1_rsta", "en1_rstb", "en1_track", "en1_sum", "en1_flip", "en1_hold"]
PHI2 = ["en2_rsta", "en2_rstb", "en2_track", "en2_sum", "en2_orst", "en2_flip", "en2_cso",
        "en2_amp", "en2_cmp", "en2_forcep", "en2_forcen"]
TRIMS = [f"gtrim{bit}" for bit in range(5)] + [f"otrim{bit}" for bit in range(4)]
DECISION_SAVES = ["v(hi)", "v(lo)"]
RESIDUE_SAVES = ["v(xcore.outp)", "v(xcore.outn)", "v(vrefp)", "v(vrefn)"]

DECK = """* {title}
{header}
{options}

.include {netlist}
.include {root}/design/top/adc_core.sp
.include {root}/benches/fixture/macro_supply.sp
.include {root}/benches/fixture/macro_bench.sp
.include {root}/benches/fixture/core_start.sp

* 3 MHz clock with 1 ns edges through the driver's resistance
{clock}
rclock clock_source clk 100

* Differential input through 50 Ohm, stepped in RST-a
{inputs}

* Trim codes through 100 Ohm, stepped in RST-a
{trims}

* Enables as rtl/sequencer.sv sets them, through 100 Ohm
{enables}
{marks}
* Analog core, with the sequencer's input pins as the decisions' load
xcore vdd vss vinp vinn vrefp vrefn vcm ibias clk
+ gtrim4 gtrim3 gtrim2 gtrim1 gtrim0 otrim3 otrim2 otrim1 otrim0
+ {phi1}
+ {phi2}
+ hi lo adc_core
chi hi vss 5f
clo lo vss 5f

.save {saves}
.control
tran 1n {stop} 0 5n
set wr_singlescale
set wr_vecnames
wrdata run.txt {saves}
.endc
.end
"""


def phi1_set(half):
    """Phi1 enables of an even half phase, as phi1_set in rtl/sequencer.sv."""
    return dict(en1_rsta=half in (0, 2), en1_rstb=half == 4, en1_track=half <= 4,
                en1_sum=half <= 6, en1_flip=half >= 6, en1_hold=half >= 8)


def phi2_set(half, forced=None, decisions=None):
    """Phi2 enables of an odd half phase, as phi2_set in rtl/sequencer.sv.

    A forced D1 drives the DAC of A1 from the force enables instead of
    the comparators. decisions, which the sequencer cannot do, forces
    D1, D2 and so on in turn, so that a block bench can set the DAC
    level of several amplify phases; it takes the place of forced.
    """
    if decisions is not None:
        cycle = (half - 5) // 2
        value = decisions[cycle - 1] if half >= 7 and cycle <= len(decisions) else None
    else:
        value = forced if half == 7 else None
    chosen = value is not None
    return dict(en2_rsta=half == 1, en2_rstb=half == 3, en2_track=half <= 3, en2_sum=True,
                en2_orst=half <= 5, en2_flip=half >= 5, en2_cso=half == 5, en2_amp=half >= 7,
                en2_cmp=half >= 7 and not chosen, en2_forcep=chosen and value == 1,
                en2_forcen=chosen and value == -1)


def pwl(initial, changes):
    """Return a PWL source text from an initial level and (time, level) changes with 1 ns edges."""
    points = []
    level = initial
    for time, new in changes:
        if new == level:
            continue
        points.append(f"{time * 1e9:.4f}n {level} {(time + EDGE) * 1e9:.4f}n {new}")
        level = new
    if not changes or changes[0][0] > 0:
        points.insert(0, f"0 {initial}")
    lines = ["PWL(" + points[0]]
    lines += [f"+ {point}" for point in points[1:]]
    return "\n".join(lines) + ")"


def source(name, wave, resistance):
    """Return a PWL source and its series resistor for one bench signal."""
    initial, changes = wave
    return (f"v{name} {name}_source 0 {pwl(initial, changes)}\n"
            f"r{name} {name}_source {name} {resistance}")


def logic(value):
    """Return the PWL level of a logic value."""
    return "{vdd}" if value else "0"


def half_starts(count, lengths=None):
    """Return the start of each half phase and the end of the last.

    lengths gives each half phase's duration in half periods, all 1
    unless a bench stretches some.
    """
    lengths = [1] * count if lengths is None else list(lengths)
    if len(lengths) != count:
        raise ValueError(f"{len(lengths)} lengths for {count} half phases")
    starts = [0.0]
    for length in lengths:
        if length < 1:
            raise ValueError(f"half phase of {length} half periods is shorter than one")
        starts.append(starts[-1] + length * HALF)
    return starts


def clock_source(starts):
    """Return the clock source, high in every even half phase, with 1 ns edges.

    The ordinary 3 MHz pulse is kept where no half phase is stretched.
    """
    if all(abs(start - number * HALF) < 1e-12 for number, start in enumerate(starts)):
        return "vclock clock_source 0 PULSE(0 {vdd} 0 1n 1n 165.667n 333.333n)"
    lines = [f"vclock clock_source 0 PWL(0 0 {EDGE * 1e9:.4f}n {{vdd}}"]
    for number, start in enumerate(starts[1:-1], start=1):
        before, after = logic(number % 2 == 1), logic(number % 2 == 0)
        lines.append(f"+ {start * 1e9:.4f}n {before} {(start + EDGE) * 1e9:.4f}n {after}")
    return "\n".join(lines) + ")"


def clock_wave(starts):
    """Return the clock's initial level and changes, rising at zero and high in even half phases."""
    return logic(False), [(start, logic(number % 2 == 0))
                          for number, start in enumerate(starts[:-1])]


def enable_waves(halves, conversions, lengths=None):
    """Return each enable's initial level and changes.

    halves lists the logical half phase and conversion index of each half
    phase of the run, and starts their start times (HALF apart unless
    given). The phi1 set of an even half phase is applied at the falling
    edge that starts the phi2 before it, and the phi2 set of an odd half
    phase at the rising edge before it, as the sequencer does.
    """
    starts = half_starts(len(halves), lengths)

    def phi2(half, index):
        return phi2_set(half, conversions[index].get("forced"), conversions[index].get("decisions"))

    def phi1(half, index):
        return phi1_set(half)

    waves_by_name = {}
    for names, function, parity in ((PHI1, phi1, 0), (PHI2, phi2, 1)):
        first = function(*halves[parity])
        changes = {name: [] for name in names}
        for number in range(parity + 2, len(halves), 2):
            values = function(*halves[number])
            edge = starts[number - 1] + ENABLE_DELAY
            for name in names:
                changes[name].append((edge, logic(values[name])))
        for name in names:
            waves_by_name[name] = (logic(first[name]), changes[name])
    return waves_by_name


def code_waves(halves, conversions, first_half, lengths=None):
    """Return the input and trim code levels, changed 20 ns into each conversion's first half phase."""
    times = half_starts(len(halves), lengths)
    starts = {}
    for number, (half, index) in enumerate(halves):
        if half == first_half and index not in starts:
            starts[index] = times[number] + CODE_DELAY

    def levels(value_of):
        initial = value_of(conversions[0])
        changes = [(starts[index], value_of(conversion))
                   for index, conversion in enumerate(conversions) if index > 0]
        return initial, changes

    result = dict(
        vinp=levels(lambda c: f"{0.85 + c['vin'] / 2:.6f}"),
        vinn=levels(lambda c: f"{0.85 - c['vin'] / 2:.6f}"))
    for bit in range(5):
        result[f"gtrim{bit}"] = levels(lambda c, bit=bit: logic(c["gtrim"] >> bit & 1))
    for bit in range(4):
        result[f"otrim{bit}"] = levels(lambda c, bit=bit: logic(c["otrim"] >> bit & 1))
    return result


# Strobe windows after each rising edge, stepped by breakpoints
MARK_WINDOW = (5e-9, 40e-9)
MARK_STEP = 0.5e-9


def strobe_marks(starts):
    """Return a source whose corners put a time point every 0.5 ns in each strobe window.

    At reltol 1e-3 the step control of a core run lets the comparators'
    latches regenerate in steps so long that they decide wrongly (an input
    of 150 mV read as above the 200 mV threshold). The macro runs do not
    show it, because their event bridges shorten the steps at every clock
    edge. The marker source drives only its own resistor.
    """
    points = []
    steps = round((MARK_WINDOW[1] - MARK_WINDOW[0]) / MARK_STEP)
    for edge in starts[:-1:2]:
        for step in range(steps + 1):
            points.append(edge + MARK_WINDOW[0] + step * MARK_STEP)
    corners = [f"{time * 1e9:.4f}n {step % 2}m" for step, time in enumerate(points)]
    lines = ["* Breakpoints in every strobe window", "vmarks marks 0 PWL(0 0"]
    lines += [f"+ {' '.join(corners[start:start + 6])}" for start in range(0, len(corners), 6)]
    lines[-1] += ")"
    lines.append("rmarks marks 0 1k")
    return "\n".join(lines) + "\n"


def check_schedule(halves):
    """Raise if a half phase falls on the wrong clock level."""
    for number, (half, _) in enumerate(halves):
        if half % 2 != number % 2:
            raise ValueError(f"half phase {half} falls on the wrong clock level")


def write_deck(folder, header, netlist, conversions, halves, options, saves, title, first_half=0,
               lengths=None, marks=False):
    """Write one core deck for a schedule of half phases into folder and return its path.

    Give marks where the run's decisions are read.
    """
    check_schedule(halves)
    levels = code_waves(halves, conversions, first_half, lengths)
    enables = enable_waves(halves, conversions, lengths)
    starts = half_starts(len(halves), lengths)
    deck = DECK.format(
        title=title, header=header, options=options, netlist=netlist, root=runs.ROOT,
        clock=clock_source(starts),
        inputs="\n".join(source(name, levels[name], 50) for name in ("vinp", "vinn")),
        trims="\n".join(source(name, levels[name], 100) for name in TRIMS),
        enables="\n".join(source(name, enables[name], 100) for name in PHI1 + PHI2),
        marks=strobe_marks(starts) if marks else "",
        phi1=" ".join(PHI1), phi2=" ".join(PHI2),
        saves=" ".join(saves), stop=f"{starts[-1] * 1e6:.4f}u")
    return runs.write_run(folder, deck)


def frame_halves(conversion):
    """Return the count of half phases of one conversion's frame."""
    return EXTENDED_HALVES if conversion["ext"] else NORMAL_HALVES


def conversion_schedule(conversions):
    """Return the half phases of a chain of whole conversions after the start-up.

    Two half phases of RST-a follow the last frame, so that its last
    decision can be read at the end of the first of them.
    """
    halves = [(half, 0) for half in STARTUP]
    for index, conversion in enumerate(conversions):
        halves += [(half, index) for half in range(frame_halves(conversion))]
    halves += [(0, len(conversions) - 1), (1, len(conversions) - 1)]
    return halves


def decision_instants(halves, conversions):
    """Return, for each conversion, the read instants of its decisions D1 to DN.

    Decision k is strobed at the end of half phase 2k + 3 and read before
    the falling edge that ends the next one, as the sequencer registers it.
    """
    instants = [[] for _ in conversions]
    frame = -1
    for number, (half, index) in enumerate(halves[len(STARTUP):], start=len(STARTUP)):
        if half == 0:
            frame += 1
        if half % 2 or frame < 0:
            continue
        end = (number + 1) * HALF - READ_BEFORE
        if half >= 6:
            instants[index].append(end)
        elif half == 0 and frame > 0:
            instants[frame - 1].append(end)
    for conversion, found in zip(conversions, instants):
        expected = codes.EXT_BITS if conversion["ext"] else codes.BITS
        if len(found) != expected:
            raise RuntimeError(f"{len(found)} decision instants for {expected} decisions")
    return instants


def decisions_at(table, instants, vdd):
    """Return the decisions that the comparator latches hold at each instant."""
    time = table["time"]
    found = []
    for instant in instants:
        high = waves.value_at(time, table["v(hi)"], instant) > vdd / 2
        low = waves.value_at(time, table["v(lo)"], instant) > vdd / 2
        found.append(1 if high and not low else -1 if low and not high else 0)
    return found


def chain_deck(header, netlist, folder, conversions, reltol, title):
    """Write the deck of a chain of whole conversions on the core and return it with its schedule."""
    for conversion in conversions:
        if conversion.get("forced") not in runs.FORCE_BITS:
            raise ValueError(f"forced D1 {conversion['forced']!r} is not None, -1, 0 or +1")
        if not 0 <= conversion["gtrim"] < 32 or not 0 <= conversion["otrim"] < 16:
            raise ValueError(f"trim codes {conversion['gtrim']}, {conversion['otrim']} out of range")
    halves = conversion_schedule(conversions)
    deck = write_deck(folder, header, netlist, conversions, halves,
                      f".option reltol={reltol:g}", DECISION_SAVES, title, marks=True)
    return deck, halves


def chain_codes(deck, halves, conversions, vdd):
    """Return the codes of a chain's run, assembled from its comparator decisions as the sequencer does.

    A forced D1 takes the place of the first decision.
    """
    table = waves.read_table(deck.parent / "run.txt", DECISION_SAVES)
    results = []
    for conversion, instants in zip(conversions, decision_instants(halves, conversions)):
        decisions = decisions_at(table, instants, vdd)
        if conversion.get("forced") is not None:
            decisions[0] = conversion["forced"]
        bits = codes.EXT_BITS if conversion["ext"] else codes.BITS
        results.append(codes.assemble(decisions, bits))
    return results


def convert_chain(header, netlist, folder, conversions, vdd, reltol, title):
    """Run a chain of whole conversions on the core and return their codes."""
    deck, halves = chain_deck(header, netlist, folder, conversions, reltol, title)
    runs.run_decks([deck])
    return chain_codes(deck, halves, conversions, vdd)


# A normal conversion at mid codes ahead of the procedure's chain
WARM_UP = dict(vin=0.0, gtrim=16, otrim=8, forced=None, ext=False)


def procedure_chain(plan):
    """Return the chain that runs a procedure's plan: a warm-up conversion, then the plan as extended conversions.

    The first frame after a chain's short start-up decided one bit wrongly
    in a run at 1e-3 (doc/notes/core_chain_decisions.md), so the chain
    starts with a normal conversion whose code is dropped. It is not one
    of the procedure's conversions.
    """
    return [dict(WARM_UP)] + [dict(conversion, ext=True) for conversion in plan]


RECORD_TITLE = "Tester procedure at typical, extended codes of its conversions"
RECORD_GENERATOR = "make tester-record (benches/trim_gain.py at tt through signoff sim)"


def tester_procedure(header, netlist, folder, vdd, reltol, label, record=None, replay=False,
                     title=RECORD_TITLE, generator=RECORD_GENERATOR):
    """Run the procedure's extended conversions in one chain on the core and choose both codes.

    With replay, the chain's deck is written but not run, and the codes
    come from record, which must have been made from a deck with the same
    fingerprint. Without it, the chain runs, its codes are written to
    tester_record.txt in folder, and a record of the same fingerprint with
    other codes is an error. Returns the chosen codes and the number of
    conversions that the procedure used. title and generator head the
    record that a run writes.
    """
    plan = trim.plan()
    chain = procedure_chain(plan)
    deck, halves = chain_deck(header, netlist, folder / "tester", chain, reltol,
                              "tester procedure on the analog core")
    mark = records.fingerprint(deck)
    if replay and record is None:
        raise ValueError("a replayed procedure needs a record")
    kept = records.read(record) if record is not None and (replay or record.exists()) else None

    if replay:
        if kept.get("fingerprint") != mark:
            raise RuntimeError(f"{record} was made from another deck (fingerprint {kept.get('fingerprint')}, "
                               f"this deck {mark}); run make tester-record")
        found = [int(code) for code in kept["codes"].split()]
        print(f"{label}: codes of the {len(plan)} extended conversions from {record.name}, recorded "
              f"at typical from a deck of the same fingerprint {mark[:12]}")
    else:
        print(f"{label}: running {len(plan)} extended conversions on the core in one chain after a "
              f"warm-up conversion (reltol {reltol:g}, fingerprint {mark[:12]})")
        runs.run_decks([deck])
        found = chain_codes(deck, halves, chain, vdd)[1:]
        text = " ".join(str(code) for code in found)
        records.write(folder / "tester_record.txt", title, generator,
                      dict(fingerprint=mark, codes=text))
        if kept is not None and kept.get("fingerprint") == mark:
            if kept.get("codes") != text:
                raise RuntimeError(f"{record} holds codes {kept.get('codes')} for this deck, "
                                   f"the run gave {found}")
            print(f"{label}: the run gives the codes of {record.name}")
        elif kept is not None:
            print(f"{label}: {record.name} was made from another deck, so runs at other corners "
                  f"will fail until make tester-record is run")

    chosen = trim.report_and_choose(plan, found, label)
    return chosen, len(plan)


def first_residue(header, netlist, folder, conversion, reltol, title):
    """Run one conversion on the core up to the end of A1 and return r1 and the reference there."""
    halves = [(half, 0) for half in STARTUP] + [(half, 0) for half in range(8)]
    deck = write_deck(folder, header, netlist, [conversion], halves,
                      f".option reltol={reltol:g}", RESIDUE_SAVES, title)
    runs.run_decks([deck])
    table = waves.read_table(deck.parent / "run.txt", RESIDUE_SAVES)
    time = table["time"]
    end = len(halves) * HALF - READ_BEFORE

    def at(name):
        return waves.value_at(time, table[name], end)

    return at("v(xcore.outp)") - at("v(xcore.outn)"), at("v(vrefp)") - at("v(vrefn)")


def forced_gain(header, netlist, folder, gtrim, otrim, reltol, label):
    """Return the residue gain from the first residues of D1 forced to 0 and to +1, one short run each."""
    residues, references = [], []
    for forced in (0, 1):
        conversion = dict(vin=trim.GAIN_INPUT, gtrim=gtrim, otrim=otrim, forced=forced, ext=False)
        residue, reference = first_residue(header, netlist, folder / f"gain_{forced}", conversion,
                                           reltol, f"gain with D1 forced to {forced}")
        residues.append(residue)
        references.append(reference)
    vref = sum(references) / 2
    print(f"{label}: first residues {residues[0] * 1e3:+.4f} mV (D1 0) and "
          f"{residues[1] * 1e3:+.4f} mV (D1 +1), reference {vref * 1e3:.3f} mV, reltol {reltol:g}")
    return trim.residue_gain(residues[0], residues[1], vref)
