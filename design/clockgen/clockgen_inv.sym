v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 0 -20 0 {}
P 4 4 -20 -20 10 0 -20 20 -20 -20 {}
A 4 15 0 5 0 360 {}
L 4 20 0 40 0 {}
L 4 0 -40 0 -7 {}
L 4 0 40 0 7 {}
T {@name} -5 -40 0 1 0.2 0.2 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=a dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
