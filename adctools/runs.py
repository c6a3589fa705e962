"""Simulator runs for command benches"""

import os
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HALF = 1 / 3e6 / 2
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


def write_run(folder, deck):
    """Write a deck and its .spiceinit into a run folder and return the deck's path."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "deck.sp"
    path.write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))
    return path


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
