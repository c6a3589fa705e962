v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 -40 -20 40 {}
L 4 -20 -40 0 -40 {}
L 4 -20 40 0 40 {}
P 4 13 2.44929e-15 -40 10.3528 -38.637 20 -34.641 28.2843 -28.2843 34.641 -20 38.637 -10.3528 40 0 38.637 10.3528 34.641 20 28.2843 28.2843 20 34.641 10.3528 38.637 2.44929e-15 40 {}
A 4 45 0 5 0 360 {}
L 4 50 0 70 0 {}
L 4 -40 -30 -20 -30 {}
T {a} -17 -36 0 0 0.12 0.12 {}
L 4 -40 -10 -20 -10 {}
T {b} -17 -16 0 0 0.12 0.12 {}
L 4 -40 10 -20 10 {}
T {c} -17 4 0 0 0.12 0.12 {}
L 4 -40 30 -20 30 {}
T {d} -17 24 0 0 0.12 0.12 {}
L 4 0 -60 0 -40 {}
L 4 0 60 0 40 {}
T {@name} -5 -60 0 1 0.2 0.2 {}
B 5 -42.5 -32.5 -37.5 -27.5 {name=a dir=in}
B 5 -42.5 -12.5 -37.5 -7.5 {name=b dir=in}
B 5 -42.5 7.5 -37.5 12.5 {name=c dir=in}
B 5 -42.5 27.5 -37.5 32.5 {name=d dir=in}
B 5 67.5 -2.5 72.5 2.5 {name=y dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
