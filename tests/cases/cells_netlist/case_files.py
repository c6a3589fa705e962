"""Routed-sequencer test files for the cell netlist generator"""

# Net, total wiring capacitance in pF (None: named but given no D_NET)
NETS = [
    ("hi", 0.002),
    ("period\\[0\\]", 0.0035),
    ("dout[0]", 0.001),
    ("rst_n", 0.004),
    ("clk", 0.005),
    ("_393_", None),
    ("lo", 0.0015),
    ("en_phi2[3]", 0.0012),
]

# Instance, cell, placement
COMPONENTS = [
    ("_398_", "sky130_fd_sc_hd__inv_1", "+ PLACED ( 1000 2720 ) N"),
    ("_399_", "sky130_fd_sc_hd__inv_1", "+ PLACED ( 3000 2720 ) N"),
    ("valid$_DFF_PN0_", "sky130_fd_sc_hd__dfrtp_1", "+ PLACED ( 5000 2720 ) N"),
    ("_787__1", "sky130_fd_sc_hd__conb_1", "+ PLACED ( 9000 2720 ) N"),
    ("TAP_1", "sky130_fd_sc_hd__tapvpwrvgnd_1", "+ SOURCE DIST + FIXED ( 0 2720 ) N"),
    ("FILLER_0_1", "sky130_fd_sc_hd__fill_2", "+ SOURCE DIST + PLACED ( 500 2720 ) N"),
    ("DECAP_1", "sky130_fd_sc_hd__decap_3", "+ SOURCE DIST + PLACED ( 700 5440 ) FS"),
]


def spef_text():
    """Return a small SPEF of the nets above, written as the flow's extraction writes it."""
    lines = ['*SPEF "ieee 1481-1999"', '*DESIGN "sequencer"', "*T_UNIT 1 NS", "*C_UNIT 1 PF",
             "*R_UNIT 1 OHM", "", "*NAME_MAP"]
    lines += [f"*{index} {name}" for index, (name, _) in enumerate(NETS, start=1)]
    lines += ["", "*PORTS", "hi I", ""]
    for index, (_, capacitance) in enumerate(NETS, start=1):
        if capacitance is not None:
            lines += [f"*D_NET *{index} {capacitance:g}", "*CONN", "*END", ""]
    return "\n".join(lines[:-1]) + "\n"


def def_text():
    """Return a small DEF of the components above."""
    lines = ["VERSION 5.8 ;", "DESIGN sequencer ;", "UNITS DISTANCE MICRONS 1000 ;",
             f"COMPONENTS {len(COMPONENTS)} ;"]
    lines += [f"    - {name} {cell} {place} ;" for name, cell, place in COMPONENTS]
    lines += ["END COMPONENTS", "END DESIGN"]
    return "\n".join(lines) + "\n"
