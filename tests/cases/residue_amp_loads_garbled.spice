* Extracted-style netlist with a broken C line
.subckt case sump vss
C0 sump vss ten
.ends
