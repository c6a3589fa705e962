"""Wiring loads per net of the extracted residue_amp."""

import sys
from collections import defaultdict

# Nets whose loads the layout documentation tabulates
NETS = ["sump", "sumn", "gbp", "gbn", "obp", "obn", "ota_outp", "ota_outn", "outp", "outn",
        "fp", "fn", "xc", "vcmfb"]


class LoadError(Exception):
    """An extracted netlist that cannot give the loads."""


def parse_value(text):
    """A SPICE value in farads, with or without a scale suffix."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    lowered = text.lower()
    if lowered and lowered[-1] in scales:
        return float(lowered[:-1]) * scales[lowered[-1]]
    return float(lowered)


def read_couplings(path):
    """Capacitance between each pair of nets, in fF, from the C lines of a netlist."""
    couplings = defaultdict(float)
    with open(path, encoding="utf-8") as netlist:
        for number, line in enumerate(netlist, start=1):
            if not line[:1].upper() == "C":
                continue
            fields = line.split()
            if len(fields) < 4:
                raise LoadError(f"{path}:{number}: a C line needs two nets and a value")
            try:
                value = parse_value(fields[3]) * 1e15
            except ValueError as error:
                raise LoadError(f"{path}:{number}: unreadable value {fields[3]}") from error
            first, second = sorted(fields[1:3])
            couplings[(first, second)] += value
    if not couplings:
        raise LoadError(f"{path}: no C lines, so nothing was extracted")
    return couplings


def net_loads(couplings, nets):
    """Total capacitance on each net and its partners, largest first."""
    loads = {}
    for net in nets:
        partners = {}
        for (first, second), value in couplings.items():
            if net == first:
                partners[second] = partners.get(second, 0.0) + value
            elif net == second:
                partners[first] = partners.get(first, 0.0) + value
        if not partners:
            raise LoadError(f"net {net} has no capacitance in the extracted netlist")
        ranked = sorted(partners.items(), key=lambda item: -item[1])
        loads[net] = (sum(partners.values()), ranked)
    return loads


def main(argv):
    if len(argv) < 2:
        print("usage: residue_amp_loads.py EXTRACTED_NETLIST [NET ...]")
        return 2
    path = argv[1]
    nets = argv[2:] or NETS
    print(f"residue_amp_loads: reading {path}")
    try:
        loads = net_loads(read_couplings(path), nets)
    except (OSError, LoadError) as error:
        print(f"residue_amp_loads: {error}")
        return 1
    print("| Net | Total (fF) | Largest partners (fF) |")
    print("|---|---|---|")
    for net in nets:
        total, ranked = loads[net]
        partners = ", ".join(f"{name} {value:.1f}" for name, value in ranked[:4])
        print(f"| {net} | {total:.1f} | {partners} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
