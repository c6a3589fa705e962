v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -50 -50 50 -50 50 50 -50 50 -50 -50 {}
L 4 -70 -30 -50 -30 {}
T {d} -46 -36 0 0 0.15 0.15 {}
L 4 -70 10 -50 10 {}
T {gate} -46 4 0 0 0.15 0.15 {}
L 4 -70 30 -50 30 {}
T {gate_b} -46 24 0 0 0.15 0.15 {}
L 4 50 -30 70 -30 {}
T {q} 46 -36 0 1 0.15 0.15 {}
L 4 0 -70 0 -50 {}
L 4 0 70 0 50 {}
T {latch} -46 -46 0 0 0.2 0.2 {}
T {@name} -5 -72 0 1 0.2 0.2 {}
B 5 -72.5 -32.5 -67.5 -27.5 {name=d dir=in}
B 5 -72.5 7.5 -67.5 12.5 {name=gate dir=in}
B 5 -72.5 27.5 -67.5 32.5 {name=gate_b dir=in}
B 5 67.5 -32.5 72.5 -27.5 {name=q dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
