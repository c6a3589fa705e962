"""OpenROAD flow report readers"""

import json
import math
import re
import xml.etree.ElementTree as ElementTree

# A slack this large means that no constrained path was found
UNCONSTRAINED_NS = 1e20

FINAL_METRICS = {
    "cells": "finish__design__instance__count__stdcell",
    "taps": "finish__design__instance__count__class:tap_cell",
    "fill": "finish__design__instance__count__class:fill_cell",
    "area_um2": "finish__design__instance__area__stdcell",
    "die_um2": "finish__design__die__area",
}


def route_violations(report, log):
    """Count the detailed router's violations in its report, checked against its log."""
    count = sum(1 for line in report.splitlines() if line.startswith("violation type:"))
    if report.strip() and not count:
        raise ValueError("the detailed route report has text but no 'violation type:' line")

    # The log gives the count after each iteration; the last one must agree
    logged = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not logged:
        raise ValueError("the detailed route log has no violation count (DRT-0199)")
    if int(logged[-1]) != count:
        raise ValueError(f"the detailed route report lists {count} violations, its log {logged[-1]}")
    return count


def antenna_violations(log):
    """Read the last check_antennas net count from a route log."""
    found = re.findall(r"ANT-0002\]\s+Found (\d+) net violations", log)
    if not found:
        raise ValueError("the route log has no antenna count (ANT-0002)")
    return int(found[-1])


def drc_violations(database):
    """Count the items of a KLayout report database."""
    try:
        root = ElementTree.fromstring(database)
    except ElementTree.ParseError as error:
        raise ValueError(f"the DRC report is not XML: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None or root.find("categories") is None:
        raise ValueError("the DRC report has no categories or items section")
    return len(items.findall("item"))


def slack(output, name):
    """Read one 'name = value' slack in ns from OpenSTA's output."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", output, flags=re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"expected one '{name}' line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise ValueError(f"'{name} = {found[0]}' is not a number") from None
    if not math.isfinite(value) or abs(value) >= UNCONSTRAINED_NS:
        raise ValueError(f"{name} is {found[0]}: no constrained path")
    return value


def least_slack(corners):
    """The least setup or hold slack over corners, each given as (setup, hold)."""
    if not corners:
        raise ValueError("no corner was timed")
    return min(min(pair) for pair in corners.values())


def final_metrics(text):
    """Cell, tap and fill counts and areas from the final report's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ValueError(f"the final metrics are not JSON: {error}") from None
    missing = [name for name in FINAL_METRICS.values() if name not in metrics]
    if missing:
        raise ValueError(f"the final metrics lack {', '.join(missing)}")
    return {key: metrics[name] for key, name in FINAL_METRICS.items()}
