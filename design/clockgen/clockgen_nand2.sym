v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 -20 -20 20 {}
L 4 -20 -20 0 -20 {}
L 4 -20 20 0 20 {}
P 4 13 1.22465e-15 -20 5.17638 -19.3185 10 -17.3205 14.1421 -14.1421 17.3205 -10 19.3185 -5.17638 20 0 19.3185 5.17638 17.3205 10 14.1421 14.1421 10 17.3205 5.17638 19.3185 1.22465e-15 20 {}
A 4 25 0 5 0 360 {}
L 4 30 0 60 0 {}
L 4 -40 -10 -20 -10 {}
T {a} -17 -16 0 0 0.12 0.12 {}
L 4 -40 10 -20 10 {}
T {b} -17 4 0 0 0.12 0.12 {}
L 4 0 -40 0 -20 {}
L 4 0 40 0 20 {}
T {@name} -5 -40 0 1 0.2 0.2 {}
B 5 -42.5 -12.5 -37.5 -7.5 {name=a dir=in}
B 5 -42.5 7.5 -37.5 12.5 {name=b dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
