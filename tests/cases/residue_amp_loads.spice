* Extracted-style netlist with known wiring loads
.subckt case sump sumn vss
X0 sump bfp sky130_fd_pr__cap_mim_m3_1 l=2 w=2
C0 sump vss 10f
C1 sumn vss 1e-14
C2 sump sumn 2.5e-15
C3 vss sump 5f
.ends
