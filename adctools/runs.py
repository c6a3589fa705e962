"""Macro runs for command benches"""

import os
import subprocess
from pathlib import Path

from adctools import codes, frames, waves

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
.include {netlist}
.include {root}/design/top/cyclic_adc.sp
.include {root}/benches/fixture/macro_supply.sp
.include {root}/benches/fixture/macro_bench.sp
.model sequencer_model d_cosim simulation="ivlng" sim_args=["{root}/build/rtl/sequencer"]

vclock clock_source 0 PULSE(0 {{vdd}} 0 1n 1n 165.667n 333.333n)
rclock clock_source clk 100
vinp_source vinp_source 0 {vinp}
vinn_source vinn_source 0 {vinn}
rvinp vinp_source vinp 50
rvinn vinn_source vinn 50
vreset reset_source 0 PWL(0 0 0.9u 0 0.901u {{vdd}})
rreset reset_source rst_n 100
vhigh high 0 {{vdd}}
vlow low 0 0

xadc vdd vss vinp vinn vrefp vrefn vcm ibias clk rst_n
+ {gtrim} {otrim}
+ {ext} {force}
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid
+ {dout_ext}
+ cyclic_adc

.save {saves}
.control
tran 1n {stop} 0 5n
set wr_singlescale
set wr_vecnames
linearize
wrdata run.txt {saves}
.endc
.end
"""


def _levels(value, width):
    return " ".join("high" if value >> bit & 1 else "low" for bit in reversed(range(width)))


def write_deck(folder, header, netlist, vin, gtrim, otrim, ext, forced, stop, saves, title):
    """Write one macro deck into its own folder and return its path."""
    if not 0 <= gtrim < 32 or not 0 <= otrim < 16:
        raise ValueError(f"trim codes {gtrim}, {otrim} out of range")
    force_en, force_d1, force_d0 = FORCE_BITS[forced]
    folder.mkdir(parents=True, exist_ok=True)
    deck = DECK.format(
        title=title, header=header, netlist=netlist, root=ROOT,
        vinp=0.85 + vin / 2, vinn=0.85 - vin / 2,
        gtrim=_levels(gtrim, 5), otrim=_levels(otrim, 4),
        ext="high" if ext else "low",
        force=" ".join("high" if bit else "low" for bit in (force_en, force_d1, force_d0)),
        dout_ext=" ".join(f"dout_ext{bit}" for bit in reversed(range(15))),
        stop=f"{stop * 1e6:.4f}u", saves=" ".join(saves))
    path = folder / "deck.sp"
    path.write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))
    return path


def run_decks(paths):
    """Run ngspice on each deck in its own folder, one after another; every run must succeed.

    signoff already runs corners and samples side by side, so a command
    bench starts only one simulator at a time.
    """
    for path in paths:
        print(f"running {path.parent.name}", flush=True)
        with open(path.parent / "run.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent,
                                    stdout=log, stderr=subprocess.STDOUT)
        text = (path.parent / "run.log").read_text(errors="replace")
        if result.returncode != 0 or "simulation(s) aborted" in text:
            raise RuntimeError(f"ngspice failed in {path.parent} (exit {result.returncode})")
        if not (path.parent / "run.txt").exists():
            raise RuntimeError(f"ngspice wrote no table in {path.parent}")
    return list(paths)


def extended_code(folder, vdd):
    """Return the extended code of the first frame of a run."""
    names = ["valid"] + [f"dout_ext{bit}" for bit in range(15)]
    table = waves.read_table(folder / "run.txt", [f"v({name})" for name in names])
    table = {name.removeprefix("v(").removesuffix(")"): values for name, values in table.items()}
    found = frames.codes_at_valid(table, vdd, prefix="dout_ext", width=codes.EXT_BITS)
    return found[0][1]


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
