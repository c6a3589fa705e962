"""Sequencer through the OpenROAD flow"""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from adctools import flowreports  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "sequencer"
PLATFORM = "sky130hd"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A"
LIBERTY = KIT / "libs.ref/sky130_fd_sc_hd/lib"
RC_RULES = KIT / "libs.tech/openlane"

# Each corner's Liberty and wiring RC rules
CORNERS = {
    "slow": (LIBERTY / "sky130_fd_sc_hd__ss_100C_1v60.lib", RC_RULES / "rules.openrcx.sky130A.max.calibre"),
    "fast": (LIBERTY / "sky130_fd_sc_hd__ff_n40C_1v95.lib", RC_RULES / "rules.openrcx.sky130A.min.calibre"),
}


def fail(message):
    raise SystemExit(f"flow: {message}")


def run(command, log, cwd, environment=None):
    """Run one tool with its output in a log, and stop on a non-zero exit."""
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=cwd, stdout=output, stderr=subprocess.STDOUT,
                                env=environment)
    if result.returncode != 0:
        print("\n".join(Path(log).read_text(errors="replace").splitlines()[-30:]))
        fail(f"'{' '.join(map(str, command))}' exited with {result.returncode}, see {log}")


def read(path):
    if not path.is_file():
        fail(f"no {path}")
    return path.read_text(errors="replace")


def figure(reader, *texts):
    """Apply a report reader, and stop on a report that it cannot read."""
    try:
        return reader(*texts)
    except ValueError as error:
        fail(str(error))


def one_drc_thread(deck, copy):
    """Copy the flow's DRC deck with its thread count set to one."""
    text, count = re.subn(r"^threads\(\d+\)", "threads(1)", read(deck), flags=re.MULTILINE)
    if count != 1:
        fail(f"expected one threads() line in {deck}, found {count}")
    copy.write_text(text)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work = folder / "orfs"
    flow_home = Path(os.environ.get("FLOW_HOME", "/nonexistent"))
    if not (flow_home / "Makefile").is_file():
        fail("FLOW_HOME does not hold the OpenROAD flow")
    for corner, views in CORNERS.items():
        for view in views:
            if not view.is_file():
                fail(f"no {view} for the {corner} corner")

    # Start from an empty work folder
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"

    # Copy the DRC deck for one thread
    # The flow's deck sets four threads, and benches run side by side.
    drc_deck = work / "drc_one_thread.lydrc"
    one_drc_thread(flow_home / "platforms" / PLATFORM / "drc" / f"{PLATFORM}.lydrc", drc_deck)

    # Run the flow on one thread, from the work folder so that no tool writes elsewhere
    make = ["make", "-f", str(flow_home / "Makefile"),
            f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}", "NUM_CORES=1",
            f"KLAYOUT_DRC_FILE={drc_deck}"]
    print(f"flow: synthesis, place and route, GDS and DRC in {work}", flush=True)
    run(make + ["finish", "drc"], folder / "flow.log", work)

    # Time each corner alone with a 5% derate
    slacks = {}
    for corner, (library, rules) in CORNERS.items():
        print(f"flow: timing the routed sequencer at the {corner} corner", flush=True)
        environment = dict(os.environ, SEQUENCER_LIBERTY=str(library), SEQUENCER_RC_RULES=str(rules),
                           SEQUENCER_ODB=str(results / "6_final.odb"),
                           SEQUENCER_SPEF=str(folder / f"sequencer_{corner}.spef"),
                           SEQUENCER_SDC=str(FLOW / "constraint.sdc"))
        log = folder / f"timing_{corner}.log"
        run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW / "timing.tcl")],
            log, work, environment)
        output = read(log)
        slacks[corner] = (figure(flowreports.slack, output, "setup_slack_ns"),
                          figure(flowreports.slack, output, "hold_slack_ns"))
        print(f"flow: {corner} corner setup slack {slacks[corner][0]:.3f} ns, "
              f"hold slack {slacks[corner][1]:.3f} ns")

    # Count violations
    route_log = read(logs / "5_2_route.log")
    routing = figure(flowreports.route_violations, read(reports / "5_route_drc.rpt"), route_log)
    antennas = figure(flowreports.antenna_violations, route_log)
    drc = figure(flowreports.drc_violations, read(reports / "6_drc.lyrdb"))
    print(f"flow: {routing} detailed route, {drc} DRC and {antennas} antenna violations")

    # Report size and cost
    size = figure(flowreports.final_metrics, read(logs / "6_report.json"))
    print(f"flow: {size['cells']} cells, {size['taps']} of them tap cells, and {size['fill']} fill cells, "
          f"{size['area_um2']:.0f} um2 of cells on a {size['die_um2']:.0f} um2 die")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: CPU time {usage.ru_utime + usage.ru_stime:.0f} s "
          f"(user {usage.ru_utime:.0f} s, system {usage.ru_stime:.0f} s)")

    print(f"min_slack_ns = {figure(flowreports.least_slack, slacks):.4f}")
    print(f"violations = {routing + antennas + drc}")


if __name__ == "__main__":
    main()
