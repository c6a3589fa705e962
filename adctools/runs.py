"""Macro runs for command benches"""

import os
import resource
import subprocess
from pathlib import Path

from adctools import codes, frames, trim, waves

ROOT = Path(__file__).resolve().parent.parent
HALF = 1 / 3e6 / 2
FIRST_FRAME = 1.0e-6
NORMAL_PERIODS = 12
EXTENDED_PERIODS = 17

FORCE_BITS = {None: (0, 0, 0), 0: (1, 0, 0), 1: (1, 0, 1), -1: (1, 1, 1)}

# One thread a run, and the project's root on the include path
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""

DECK = """* {title}
{header}
{options}
.include {netlist}
.include {root}/design/top/cyclic_adc.sp
.include {root}/benches/fixture/macro_supply.sp
.include {root}/benches/fixture/macro_bench.sp
.model sequencer_model d_cosim simulation="ivlng" sim_args=["{root}/build/rtl/sequencer"]

vclock clock_source 0 PULSE(0 {{vdd}} 0 1n 1n 165.667n 333.333n)
rclock clock_source clk 100
vreset reset_source 0 PWL(0 0 0.9u 0 0.901u {{vdd}})
rreset reset_source rst_n 100

* Input, trim codes and mode pins, each frame's levels set in the frame before
{sources}

xadc vdd vss vinp vinn vrefp vrefn vcm ibias clk rst_n
+ gtrim4 gtrim3 gtrim2 gtrim1 gtrim0 otrim3 otrim2 otrim1 otrim0
+ ext force_en force_d1 force_d0
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid
+ {dout_ext}
+ cyclic_adc

.save {saves}
.control
tran 1n {stop} 0 {step}
set wr_singlescale
set wr_vecnames
linearize
wrdata run.txt {saves}
.endc
.end
"""

# Step ceiling of the macro runs
MAX_STEP = 5e-9

# Inputs and trim codes change 20 ns into RST-a, mode pins halfway through the frame before
CODE_DELAY = 20e-9
EDGE = 1e-9


def frame_start(index, periods):
    """Return the start of frame index of a run of equal frames."""
    return FIRST_FRAME + index * periods * 2 * HALF


def pwl(initial, changes):
    """Return a PWL source text from an initial level and (time, level) changes with 1 ns edges."""
    points = [f"0 {initial}"]
    level = initial
    for time, new in changes:
        if new == level:
            continue
        points.append(f"{time * 1e9:.4f}n {level} {(time + EDGE) * 1e9:.4f}n {new}")
        level = new
    return "PWL(" + " ".join(points) + ")"


def _logic(value):
    return "{vdd}" if value else "0"


def pin_levels(conversion):
    """Return the level of every input pin for one conversion."""
    force_en, force_d1, force_d0 = FORCE_BITS[conversion["forced"]]
    levels = dict(vinp=f"{0.85 + conversion['vin'] / 2:.6f}", vinn=f"{0.85 - conversion['vin'] / 2:.6f}",
                  ext=_logic(conversion["ext"]), force_en=_logic(force_en),
                  force_d1=_logic(force_d1), force_d0=_logic(force_d0))
    for bit in range(5):
        levels[f"gtrim{bit}"] = _logic(conversion["gtrim"] >> bit & 1)
    for bit in range(4):
        levels[f"otrim{bit}"] = _logic(conversion["otrim"] >> bit & 1)
    return levels


def pin_sources(conversions, periods):
    """Return the PWL sources of the pins for a chain of conversions, one a frame.

    The sequencer takes ext and the force pins at the last period of the
    frame before, so they change halfway through it, while the input and
    the trim codes change once RST-a of their own frame has begun.
    """
    for conversion in conversions:
        if not 0 <= conversion["gtrim"] < 32 or not 0 <= conversion["otrim"] < 16:
            raise ValueError(f"trim codes {conversion['gtrim']}, {conversion['otrim']} out of range")
        if conversion["forced"] not in FORCE_BITS:
            raise ValueError(f"forced D1 {conversion['forced']!r} is not None, -1, 0 or +1")
    levels = [pin_levels(conversion) for conversion in conversions]
    lines = []
    for name in levels[0]:
        resistance = 50 if name.startswith("vin") else 100
        if name in ("ext", "force_en", "force_d1", "force_d0"):
            times = [frame_start(index, periods) - periods * HALF for index in range(1, len(levels))]
        else:
            times = [frame_start(index, periods) + CODE_DELAY for index in range(1, len(levels))]
        wave = pwl(levels[0][name], list(zip(times, [level[name] for level in levels[1:]])))
        lines.append(f"v{name} {name}_source 0 {wave}")
        lines.append(f"r{name} {name}_source {name} {resistance}")
    return "\n".join(lines)


def write_deck(folder, header, netlist, conversions, stop, saves, title, reltol):
    """Write one macro deck for a chain of conversions into its own folder and return its path.

    Every conversion of a chain must share one mode, normal or extended,
    so that the frames have one length.
    """
    if not conversions:
        raise ValueError("no conversion to run")
    modes = {bool(conversion["ext"]) for conversion in conversions}
    if len(modes) != 1:
        raise ValueError("a chain mixes normal and extended conversions")
    periods = EXTENDED_PERIODS if modes.pop() else NORMAL_PERIODS
    folder.mkdir(parents=True, exist_ok=True)
    deck = DECK.format(
        title=title, header=header, netlist=netlist, root=ROOT,
        options=f".option reltol={reltol:g}",
        sources=pin_sources(conversions, periods),
        dout_ext=" ".join(f"dout_ext{bit}" for bit in reversed(range(15))),
        stop=f"{stop * 1e6:.4f}u", step=f"{MAX_STEP * 1e9:g}n", saves=" ".join(saves))
    path = folder / "deck.sp"
    path.write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))
    return path


def chain_stop(count, periods):
    """Return the stop time that lets the code of the last of count frames be read."""
    return frame_start(count, periods) + 2 * 2 * HALF


def run_decks(paths, table="run.txt"):
    """Run ngspice on each deck in its own folder, one after another; every run must succeed.

    signoff already runs corners and samples side by side, so a command
    bench starts only one simulator at a time.
    """
    for path in paths:
        print(f"running {path.parent.name}", flush=True)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(path.parent / "run.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent,
                                    stdout=log, stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        print(f"{path.parent.name} took {cpu:.1f} CPU seconds", flush=True)
        text = (path.parent / "run.log").read_text(errors="replace")
        if result.returncode != 0 or "simulation(s) aborted" in text:
            raise RuntimeError(f"ngspice failed in {path.parent} (exit {result.returncode})")
        if not (path.parent / table).exists():
            raise RuntimeError(f"ngspice wrote no {table} in {path.parent}")
    return list(paths)


def extended_codes(folder, vdd, count):
    """Return the extended codes of the first count frames of a run, one a valid pulse."""
    names = ["valid"] + [f"dout_ext{bit}" for bit in range(15)]
    table = waves.read_table(folder / "run.txt", [f"v({name})" for name in names])
    table = {name.removeprefix("v(").removesuffix(")"): values for name, values in table.items()}
    found = frames.codes_at_valid(table, vdd, prefix="dout_ext", width=codes.EXT_BITS)
    if len(found) < count:
        raise RuntimeError(f"{len(found)} valid pulses in {folder}, expected {count}")
    return [code for _, code in found[:count]]


CODE_SAVES = ["v(valid)"] + [f"v(dout_ext{bit})" for bit in range(15)]
RESIDUE_SAVES = ["v(xadc.xcore.outp)", "v(xadc.xcore.outn)", "v(vrefp)", "v(vrefn)"]

# The first residue is read 3 ns before the clock edge that ends A1
A1_END = FIRST_FRAME + 8 * HALF - 3e-9


def tester_procedure(header, netlist, folder, vdd, reltol, label):
    """Run the procedure's extended conversions in one chain after one start-up and choose both codes.

    Returns the chosen codes and the number of conversions that the
    procedure used.
    """
    plan = trim.plan()
    conversions = [dict(conversion, ext=True) for conversion in plan]
    stop = chain_stop(len(conversions), EXTENDED_PERIODS)
    deck = write_deck(folder / "tester", header, netlist, conversions, stop, CODE_SAVES,
                      "tester procedure", reltol)
    print(f"{label}: running {len(conversions)} extended conversions in one chain "
          f"({stop * 1e6:.2f} us, reltol {reltol:g})")
    run_decks([deck])

    found = extended_codes(deck.parent, vdd, len(conversions))
    for index, (code, conversion) in enumerate(zip(found, plan)):
        print(f"{label}: conversion {index} (vin {conversion['vin'] * 1e3:.3f} mV, gtrim "
              f"{conversion['gtrim']}, otrim {conversion['otrim']}, D1 forced "
              f"{conversion['forced']}) gives extended code {code}")
    chosen = trim.choose(plan, found)
    print(f"{label}: procedure chose gtrim {chosen['gtrim']} (root {chosen['gain_root']:.2f}) "
          f"and otrim {chosen['otrim']} (root {chosen['offset_root']:.2f})")
    return chosen, len(conversions)


def forced_gain(header, netlist, folder, gtrim, otrim, reltol, label):
    """Return the residue gain from the first residues of D1 forced to 0 and to +1, one short run each."""
    residues, references = [], []
    for forced in (0, 1):
        conversion = dict(vin=trim.GAIN_INPUT, gtrim=gtrim, otrim=otrim, forced=forced, ext=False)
        deck = write_deck(folder / f"gain_{forced}", header, netlist, [conversion],
                          A1_END + 0.05e-6, RESIDUE_SAVES, f"gain with D1 forced to {forced}", reltol)
        run_decks([deck])
        table = waves.read_table(deck.parent / "run.txt", RESIDUE_SAVES)
        time = table["time"]
        residues.append(waves.value_at(time, table["v(xadc.xcore.outp)"], A1_END)
                        - waves.value_at(time, table["v(xadc.xcore.outn)"], A1_END))
        references.append(waves.value_at(time, table["v(vrefp)"], A1_END)
                          - waves.value_at(time, table["v(vrefn)"], A1_END))
    vref = sum(references) / 2
    print(f"{label}: first residues {residues[0] * 1e3:+.4f} mV (D1 0) and "
          f"{residues[1] * 1e3:+.4f} mV (D1 +1), reference {vref * 1e3:.3f} mV, reltol {reltol:g}")
    return trim.residue_gain(residues[0], residues[1], vref)


def spice_environment():
    """Return the run's header text, netlist path, folder and supply from signoff's variables."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise SystemExit(f"signoff variable {missing} is not set")
    return header, netlist, folder, vdd
