v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 -30 -20 30 {}
L 4 -20 -30 0 -30 {}
L 4 -20 30 0 30 {}
P 4 13 1.83697e-15 -30 7.76457 -28.9778 15 -25.9808 21.2132 -21.2132 25.9808 -15 28.9778 -7.76457 30 0 28.9778 7.76457 25.9808 15 21.2132 21.2132 15 25.9808 7.76457 28.9778 1.83697e-15 30 {}
A 4 35 0 5 0 360 {}
L 4 40 0 60 0 {}
L 4 -40 -20 -20 -20 {}
T {a} -17 -26 0 0 0.12 0.12 {}
L 4 -40 0 -20 0 {}
T {b} -17 -6 0 0 0.12 0.12 {}
L 4 -40 20 -20 20 {}
T {c} -17 14 0 0 0.12 0.12 {}
L 4 0 -50 0 -30 {}
L 4 0 50 0 30 {}
T {@name} -5 -50 0 1 0.2 0.2 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=a dir=in}
B 5 -42.5 -2.5 -37.5 2.5 {name=b dir=in}
B 5 -42.5 17.5 -37.5 22.5 {name=c dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=y dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
