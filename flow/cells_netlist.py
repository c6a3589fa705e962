"""Sequencer cell netlist from the routed design"""

import argparse
import os
import re
import sys
from pathlib import Path

SUBCIRCUIT = "sequencer_cells"
TOP = "sequencer"
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"1'b0": "vss", "1'b1": "vdd"}

# Drain and source extent of the kit cells' transistors, as in the project's schematics
# The kit's cell netlists give no junction areas, and ngspice would take them as zero.
DIFFUSION_UM = 0.29

PHI1 = ["rsta", "rstb", "track", "sum", "flip", "hold"]
PHI2 = ["rsta", "rstb", "track", "sum", "orst", "flip", "cso", "amp", "cmp", "forcep", "forcen"]


def pin_names():
    """Sequencer port bits and their pins, in the order of the co-simulation wrapper."""
    pins = [("clk", "clk"), ("rst_n", "rst_n"), ("ext", "ext"), ("force_en", "force_en"),
            ("force_d[1]", "force_d1"), ("force_d[0]", "force_d0"), ("hi", "hi"), ("lo", "lo")]
    pins += [(f"en_phi1[{bit}]", f"en1_{name}") for bit, name in enumerate(PHI1)]
    pins += [(f"en_phi2[{bit}]", f"en2_{name}") for bit, name in enumerate(PHI2)]
    pins += [(f"dout[{bit}]", f"dout{bit}") for bit in range(10)]
    pins += [("valid", "valid")]
    pins += [(f"dout_ext[{bit}]", f"dout_ext{bit}") for bit in range(15)]
    return pins


# Verilog tokens: escaped names, names with an optional bit, constants, punctuation
TOKEN = re.compile(r"\s*(\\\S+|[A-Za-z_][A-Za-z0-9_$]*(?:\s*\[\s*\d+\s*\])?|\d+'[bdh][0-9a-fA-F]+|\d+|[()\[\]:,.=;])")


def tokens(text):
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.DOTALL)
    position, found = 0, []
    while position < len(text):
        if text[position:].strip() == "":
            break
        match = TOKEN.match(text, position)
        if not match:
            raise ValueError(f"unexpected Verilog text: {text[position:position + 40]!r}")
        found.append(re.sub(r"\s+", "", match.group(1)).lstrip("\\"))
        position = match.end()
    return found


def statements(text):
    """Split the module body into statements, each a list of tokens."""
    words = tokens(text)
    if TOP not in words or words[0] != "module":
        raise ValueError(f"no module {TOP}")
    if "endmodule" not in words:
        raise ValueError("the module has no endmodule")
    body, current = [], []
    for word in words[:words.index("endmodule")]:
        if word == ";":
            body.append(current)
            current = []
        else:
            current.append(word)
    return body[1:]


def parse_verilog(text):
    """Ports with their widths, and instances as (cell, name, {pin: net or None})."""
    ports, instances, assigns = {}, [], []
    for statement in statements(text):
        kind = statement[0]
        if kind in ("input", "output"):
            if statement[1] == "[":
                high, low = int(statement[2]), int(statement[4])
                ports[statement[6]] = (kind, high, low)
            else:
                ports[statement[1]] = (kind, None, None)
        elif kind == "wire":
            continue
        elif kind == "assign":
            if len(statement) != 4 or statement[2] != "=":
                raise ValueError(f"unsupported assign: {' '.join(statement)}")
            assigns.append((statement[1], statement[3]))
        else:
            cell, name = statement[0], statement[1]
            if statement[2] != "(" or statement[-1] != ")":
                raise ValueError(f"unsupported statement: {' '.join(statement[:6])}")
            connections = {}
            parts = statement[3:-1]
            index = 0
            while index < len(parts):
                if parts[index] == ",":
                    index += 1
                    continue
                if parts[index] != "." or parts[index + 2] != "(":
                    raise ValueError(f"unsupported connection in {name}: {' '.join(parts[index:index + 5])}")
                pin = parts[index + 1]
                if parts[index + 3] == ")":
                    connections[pin] = None
                    index += 4
                elif parts[index + 4] == ")":
                    connections[pin] = parts[index + 3]
                    index += 5
                else:
                    raise ValueError(f"unsupported net expression on {name}.{pin}")
            instances.append((cell, name, connections))
    return ports, instances, assigns


def parse_cells(text):
    """Kit subcircuits by name, as (pins, lines)."""
    cells, current = {}, None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
            cells[current] = (words[2:], [line])
        elif current:
            cells[current][1].append(line)
            if words and words[0].lower() == ".ends":
                current = None
    return cells


def with_junctions(line):
    """Add drain and source areas and perimeters to a kit transistor line."""
    words = line.split()
    if not words or not words[0].upper().startswith("X") or not re.search(r"sky130_fd_pr__[np]fet", line):
        return line
    width = re.search(r"\bw=([0-9.eE+-]+)u\b", line)
    if not width:
        raise ValueError(f"no width in {line!r}")
    if re.search(r"\b(ad|as|pd|ps)=", line):
        return line
    microns = float(width.group(1)) * 1e-6
    area = microns * DIFFUSION_UM
    perimeter = 2 * (microns + DIFFUSION_UM)
    return f"{line} ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def parse_spef(text):
    """Total capacitance of each net in F, by its name without escapes."""
    units = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)", text, flags=re.MULTILINE)
    if not units:
        raise ValueError("the SPEF has no *C_UNIT")
    scale = float(units.group(1)) * {"PF": 1e-12, "FF": 1e-15, "F": 1.0}[units.group(2).upper()]
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", text.split("*PORTS")[0].split("*D_NET")[0],
                            flags=re.MULTILINE))
    totals = {}
    for reference, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, flags=re.MULTILINE):
        name = names.get(reference, reference).replace("\\", "")
        totals[name] = float(value) * scale
    if not totals:
        raise ValueError("the SPEF has no *D_NET")
    return totals


def def_components(text):
    """Component counts by master from a DEF."""
    section = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, flags=re.MULTILINE | re.DOTALL)
    if not section:
        raise ValueError("the DEF has no COMPONENTS section")
    counts = {}
    for master in re.findall(r"^\s*-\s+\S+\s+(\S+)", section.group(1), flags=re.MULTILINE):
        counts[master] = counts.get(master, 0) + 1
    return counts


def node_name(net):
    return "n_" + re.sub(r"[^A-Za-z0-9_]", "_", net)


def build(verilog, spef, definition, kit):
    ports, instances, assigns = parse_verilog(verilog)
    cells = parse_cells(kit)
    capacitance = parse_spef(spef)
    components = def_components(definition)

    # Check the ports against the sequencer's
    bits = []
    for port, (_, high, low) in ports.items():
        if high is None:
            bits.append(port)
        else:
            step = 1 if high >= low else -1
            bits += [f"{port}[{bit}]" for bit in range(low, high + step, step)]
    pins = pin_names()
    if sorted(bits) != sorted(bit for bit, _ in pins):
        raise ValueError("the netlist's ports differ from the sequencer's")

    # Name nodes, with port bits on their pins and assigned nets merged
    nodes = {bit: pin for bit, pin in pins}
    for target, source in assigns:
        if source in CONSTANTS:
            nodes[target] = CONSTANTS[source]
        elif target in nodes and source in nodes:
            raise ValueError(f"assign joins two ports, {target} and {source}")
        elif target in nodes:
            nodes[source] = nodes[target]
        else:
            nodes[target] = nodes.get(source, node_name(source))

    def node(net):
        if net in CONSTANTS:
            return CONSTANTS[net]
        return nodes.get(net) or node_name(net)

    # Instances
    lines, used, names = [], [], set()
    nets, terminals_on = set(), {bit: 1 for bit, _ in pins}
    for cell, name, connections in instances:
        if cell not in cells:
            raise ValueError(f"the kit's SPICE has no {cell}")
        instance = "x" + re.sub(r"[^A-Za-z0-9_]", "_", name)
        if instance in names:
            raise ValueError(f"two instances are named {instance}")
        names.add(instance)
        terminals = []
        for pin in cells[cell][0]:
            if pin in SUPPLIES:
                terminals.append(SUPPLIES[pin])
            elif connections.get(pin):
                terminals.append(node(connections[pin]))
                nets.add(connections[pin])
                terminals_on[connections[pin]] = terminals_on.get(connections[pin], 0) + 1
            else:
                terminals.append(f"{instance}_{pin}_open")
        extra = set(connections) - set(cells[cell][0])
        if extra:
            raise ValueError(f"{name} ({cell}) connects pins the kit cell lacks: {sorted(extra)}")
        lines.append(f"{instance} {' '.join(terminals)} {cell}")
        if cell not in used:
            used.append(cell)

    # Decap cells, placed with supply pins only
    decaps = {master: count for master, count in components.items() if "decap" in master}
    for master, count in sorted(decaps.items()):
        if master not in cells:
            raise ValueError(f"the kit's SPICE has no {master}")
        for index in range(count):
            terminals = [SUPPLIES.get(pin) for pin in cells[master][0]]
            if None in terminals:
                raise ValueError(f"{master} has a pin other than a supply")
            lines.append(f"x{master.split('__')[-1]}_{index} {' '.join(terminals)} {master}")
        used.append(master)

    # Wiring capacitance of each net, from the extraction
    # A net on a single pin, such as an unused adder output, has no wire.
    wired = sorted(net for net in nets - set(CONSTANTS) if terminals_on[net] > 1)
    missing = [net for net in wired if net not in capacitance]
    if missing:
        raise ValueError(f"the SPEF lacks {len(missing)} nets, for example {missing[0]}")
    wiring = [f"cw{index} {node(net)} vss {capacitance[net]:.4g}" for index, net in enumerate(wired)]

    skipped = {master: count for master, count in components.items()
               if re.search(r"__(fill|tapvpwrvgnd)", master)}
    return lines, wiring, used, cells, decaps, skipped, len(instances)


def write(output, lines, wiring, used, cells, decaps, skipped, logic):
    fill = sum(count for master, count in skipped.items() if "__fill" in master)
    taps = sum(count for master, count in skipped.items() if "tapvpwrvgnd" in master)
    placed = sum(decaps.values())
    header = [
        "* Sequencer standard cells, routed",
        "* Generated by flow/cells_netlist.py (make cells-netlist) from the OpenROAD flow's",
        "* 6_final.v, 6_final.spef and 6_final.def of the sequencer and from the kit's",
        "* sky130_fd_sc_hd.spice. Do not edit: run the flow again and regenerate.",
        "*",
        f"* {logic} logic cells, {placed} decap cells.",
        f"* Left out, as they carry no logic: {fill} fill cells and {taps} tap cells.",
        "* Each net carries its extracted total capacitance to vss, coupling included.",
        f"* Kit transistors get drain and source areas for a {DIFFUSION_UM} um diffusion extent.",
        "* Pins follow sequencer_cosim: en1_* are en_phi1[0:5] and en2_* are en_phi2[0:10].",
        "",
    ]
    pins = ["vdd", "vss"] + [pin for _, pin in pin_names()]
    groups = [pins[start:start + 10] for start in range(0, len(pins), 10)]
    body = [f".subckt {SUBCIRCUIT} {' '.join(groups[0])}"] + [f"+ {' '.join(group)}" for group in groups[1:]]
    body += ["", "* Cells"] + lines + ["", "* Wiring"] + wiring + [f".ends {SUBCIRCUIT}", ""]

    library = ["* Kit cells, from sky130_fd_sc_hd.spice (Apache-2.0), with junction areas", ""]
    for cell in used:
        library += [with_junctions(line) for line in cells[cell][1]] + [""]
    output.write_text("\n".join(header + body + library))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("results", type=Path, help="the flow's results folder")
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args()
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    sources = [arguments.results / name for name in ("6_final.v", "6_final.spef", "6_final.def")] + [kit]
    for source in sources:
        if not source.is_file():
            sys.exit(f"cells_netlist: no {source}")

    print(f"cells_netlist: reading {arguments.results}")
    try:
        built = build(*(source.read_text() for source in sources))
    except ValueError as error:
        sys.exit(f"cells_netlist: {error}")
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    write(arguments.output, *built)
    print(f"cells_netlist: wrote {arguments.output} with {built[6]} cells")


if __name__ == "__main__":
    main()
